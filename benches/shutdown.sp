ARMOR-RAIL shutdown, EN low, VOUT held at 0 V
.include ip/armor_rail.spice

* SUPPLY AND PINS
Vin vin 0 dc {vdd}
Ren 0 en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 vin t4 1k

* MACRO
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Vhold vout 0 dc 0

.control
set num_threads=1
save i(vhold) i(vin) v(vin) v(x1.pg)
op
let leak = i(vhold) * 1e6
let ishdn = -i(vin) * 1e6
let pg = v(x1.pg)
let vi = v(vin)
echo "leak_ua = $&leak"
echo "ishdn_ua = $&ishdn"
let pull = vi - pg
echo "pg_below_vin_v = $&pull"
.endc
.end
