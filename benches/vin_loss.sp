ARMOR-RAIL supply lost under a charged output, EN tied to VIN, code 16, 1 mA
.include ip/armor_rail.spice
.param esr=10m tfall=1u

* SUPPLY AND PINS
* VIN falls from the corner's supply to 0 V in {tfall} at 50 us and stays there.
Vin vin 0 pwl(0 {vdd} 50u {vdd} {50u + tfall} 0)
Ren vin en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 vin t4 1k

* MACRO AND LOAD
* The load eases off below 0.1 V, as a real sink runs out of compliance.
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Cout vout vesr 1u
Resr vesr 0 {esr}
Vmeter vout vload 0
Bload vload 0 i = 1m * min(1, max(v(vload), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref) v(x1.well) i(vin)
op
tran 2n 100u

* OPERATING-POINT GUARD
* The macro regulates before the fall.
meas tran vo avg v(vout) from=40u to=50u
meas tran vi avg v(vin) from=40u to=50u
meas tran pg avg v(x1.pg) from=40u to=50u
meas tran ib avg v(x1.xcore.iba) from=40u to=50u
meas tran fb avg v(x1.fb) from=40u to=50u
let balance = abs(fb - 0.8)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
set guard = "$&ok"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

* The current out of the VIN pin is the source's branch current, positive into its plus terminal.
meas tran iout_max max i(vin) from=50u to=100u
meas tran vout_end avg v(vout) from=95u to=100u
meas tran well_min min v(x1.well) from=60u to=100u
let irev_ma = 1000 * iout_max
if $guard > 0
  wrdata vin_loss.dat v(vout) v(vin) i(vin) v(x1.well) v(x1.pg)
  echo "irev_ma = $&irev_ma"
  echo "vout_end_v = $&vout_end"
  echo "well_min_v = $&well_min"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
