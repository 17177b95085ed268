ARMOR-RAIL power-up, code 16, 10 mA, untrimmed
.include ip/armor_rail.spice
.param iload=10m esr=10m

* SUPPLY AND PINS
Vin vin 0 pwl(0 0 100u {vdd})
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
* the load eases off below 0.5 V so the ramp does not pull VOUT negative
Bload vout 0 i = {iload} * min(1, max(v(vout), 0) / 0.5)

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref)
tran 0.2u 600u

* OPERATING-POINT GUARD
meas tran vo avg v(vout) from=580u to=600u
meas tran vi avg v(vin) from=580u to=600u
meas tran pg avg v(x1.pg) from=580u to=600u
meas tran ib avg v(x1.xcore.iba) from=580u to=600u
meas tran fb avg v(x1.fb) from=580u to=600u
meas tran vr avg v(vref) from=580u to=600u
let balance = abs(fb - vr)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
let headroom = vi - pg
set guard = "$&ok"
set vout = "$&vo"
set headroom = "$&headroom"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

if $guard > 0
  echo "vout_v = $vout"
  echo "headroom_v = $headroom"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
