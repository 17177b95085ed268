ARMOR-RAIL quiescent current, EN high, no load, from VIN = 0
.include ip/armor_rail.spice
.param esr=10m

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
* VIN current less the charge current of the output capacitor, so the divider counts even while
* VOUT settles; the GND port cannot carry an ammeter because ngspice ties every GND node to 0
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Vcap vout vcap dc 0
Cout vcap vesr 1u
Resr vesr 0 {esr}

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) i(vin) i(vcap) v(x1.fb) v(vref)
tran 0.5u 800u
let iground = -i(vin) - i(vcap)
meas tran ignd avg iground from=700u to=800u

* OPERATING-POINT GUARD
meas tran vo avg v(vout) from=780u to=800u
meas tran vi avg v(vin) from=780u to=800u
meas tran pg avg v(x1.pg) from=780u to=800u
meas tran ib avg v(x1.xcore.iba) from=780u to=800u
meas tran fb avg v(x1.fb) from=780u to=800u
meas tran vr avg v(vref) from=780u to=800u
let balance = abs(fb - vr)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
let headroom = vi - pg
set guard = "$&ok"
set vout = "$&vo"
set headroom = "$&headroom"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

let iq = ignd * 1e6
if $guard > 0
  echo "iq_ua = $&iq"
  echo "vout_v = $vout"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
