ARMOR-RAIL brown-out, VIN sags to {vsag} for 1 ms and returns in 10 us, EN tied to VIN, 1 mA
.include ip/armor_rail.spice
.param esr=10m vsag=1.0

* SUPPLY AND PINS
Vin vin 0 pwl(0 {vdd} 50u {vdd} 60u {vsag} 1.06m {vsag} 1.07m {vdd})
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
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref) i(vin) i(vmeter)
op
tran 0.5u 1.6m
let inet = -i(vin) - i(vmeter)
meas tran inet_max max inet from=1.06m to=1.6m

* OPERATING-POINT GUARD
* The macro regulates before the sag and again after the return.
meas tran vreg avg v(vout) from=40u to=50u
meas tran vo avg v(vout) from=1.58m to=1.6m
meas tran pg avg v(x1.pg) from=1.58m to=1.6m
meas tran ib avg v(x1.xcore.iba) from=1.58m to=1.6m
meas tran fb avg v(x1.fb) from=1.58m to=1.6m
let balance = abs(fb - 0.8)
meas tran vi avg v(vin) from=1.58m to=1.6m
let ok = (vreg gt 2.375) and (vreg lt 2.625) and (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
set guard = "$&ok"
echo "op point: VOUT $&vreg V before, $&vo V after; PG $&pg V, bias node $&ib V, FB less REF $&balance V"

meas tran vsagged min v(vout) from=50u to=1.07m
let inrush_ma = 1000 * inet_max
if $guard > 0
  echo "inrush_ma = $&inrush_ma"
  echo "vout_sag_v = $&vsagged"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
