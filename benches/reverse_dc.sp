ARMOR-RAIL output held at 2.55 V with VIN at 0 V or left open, EN low
.include ip/armor_rail.spice
.param rvin=1

* SUPPLY AND PINS
* VIN is held at 0 V through {rvin}: 1 ohm holds it, 1 Mohm leaves it open.
Vin vinsrc 0 dc 0
Rvin vinsrc vin {rvin}
Ren 0 en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 vin t4 1k

* MACRO
* VOUT comes up to 2.55 V in 100 us, so the well switches to the output from a real start.
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Vhold vout 0 pwl(0 0 100u 2.55)

.control
set num_threads=1
save v(vin) v(vout) v(x1.well) i(vin) i(vhold)
tran 1u 2m
meas tran ivin avg i(vin) from=1.9m to=2m
meas tran vvin avg v(vin) from=1.9m to=2m
meas tran vwell avg v(x1.well) from=1.9m to=2m
meas tran ihold avg i(vhold) from=1.9m to=2m
let ileak_ua = 1e6 * ivin
let iout_ua = -1e6 * ihold
echo "ileak_ua = $&ileak_ua"
echo "vin_v = $&vvin"
echo "well_v = $&vwell"
echo "iout_ua = $&iout_ua"
.endc
.end
