ARMOR-RAIL line drop from 3.6 to 2.75 V in 1 us at 50 mA, code 16
.include ip/armor_rail.spice
.param esr=10m

* SUPPLY AND PINS
Vin vin 0 pwl(0 3.6 20u 3.6 21u 2.75)
Ren vin en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 vin t4 1k

* MACRO AND LOAD
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 dc 50m

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref) v(x1.well)
op
tran 10n 100u

* OPERATING-POINT GUARD
meas tran vo avg v(vout) from=10u to=20u
meas tran pg avg v(x1.pg) from=10u to=20u
meas tran ib avg v(x1.xcore.iba) from=10u to=20u
meas tran fb avg v(x1.fb) from=10u to=20u
let balance = abs(fb - 0.8)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt 3.3) and (ib gt 0.4) and (balance lt 0.01)
set guard = "$&ok"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

let gap = abs(v(vin) - v(x1.well))
meas tran gap_max max gap from=0 to=100u
meas tran vlate find v(vout) at=71u
meas tran vmin min v(vout) from=20u to=100u
let well_gap_mv = 1000 * gap_max
if $guard > 0
  echo "well_gap_mv = $&well_gap_mv"
  echo "vout_50us_v = $&vlate"
  echo "vout_min_v = $&vmin"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
