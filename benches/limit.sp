ARMOR-RAIL current limit, VOUT pulled to 2.0 V through the load, code 16
.include ip/armor_rail.spice
.param esr=10m

* SUPPLY AND PINS
* The supply steps to 2.75 V at 400 us, so one run gives the limit at both supplies.
Vin vin 0 pwl(0 {vdd} 400u {vdd} 401u 2.75)
Ren vin en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 vin t4 1k

* MACRO AND LOAD
* The load sinks whatever holds VOUT at its target through 0.1 ohm. The target falls from above
* VOUT to 2.0 V in 10 us, so the macro regulates at 1 mA first and then limits.
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Cout vout vesr 1u
Resr vesr 0 {esr}
Vtarget target 0 pwl(0 3 100u 3 110u 2.0)
Iload vout 0 dc 1m
Bhold vout 0 i = max(0, (v(vout) - v(target)) / 0.1)

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref) i(vin) v(target)
op
tran 0.1u 700u

* OPERATING-POINT GUARD
* Before the overload the macro regulates; while limiting VOUT sits at the target, PG below VIN
* and the bias runs, so a dead macro (no current at all) gives no figure.
meas tran vreg avg v(vout) from=80u to=100u
meas tran fbreg avg v(x1.fb) from=80u to=100u
meas tran vo avg v(vout) from=360u to=400u
meas tran vi avg v(vin) from=360u to=400u
meas tran pg avg v(x1.pg) from=360u to=400u
meas tran ib avg v(x1.xcore.iba) from=360u to=400u
meas tran vo_low avg v(vout) from=660u to=700u
meas tran pg_low avg v(x1.pg) from=660u to=700u
meas tran ilim avg i(vin) from=360u to=400u
meas tran ilim_low avg i(vin) from=660u to=700u
let balance = abs(fbreg - 0.8)
let ok = (vreg gt 2.375) and (vreg lt 2.625) and (balance lt 0.01) and (vo gt 1.95) and (vo lt 2.05) and (vo_low gt 1.95) and (vo_low lt 2.05) and (pg lt vi - 0.3) and (pg_low lt 2.45) and (ib gt 0.4)
set guard = "$&ok"
echo "op point: VOUT $&vreg V before, $&vo V and $&vo_low V limiting; PG $&pg V and $&pg_low V"
let ilim_ma = -1000 * ilim
let ilim_low_ma = -1000 * ilim_low
if $guard > 0
  echo "ilim_ma = $&ilim_ma"
  echo "ilim_ma = $&ilim_low_ma"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
