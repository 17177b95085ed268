ARMOR-RAIL output voltage against load current through the limit and fold-back, code 16
.include ip/armor_rail.spice
.param esr=10m

* SUPPLY AND PINS
Vin vin 0 dc {vdd}
Ren vin en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 vin t4 1k

* MACRO AND LOAD
* The load resistance falls from 250 ohm to 10 mohm over 25 ms on a logarithmic scale, slowly
* enough that the output capacitor carries under 1 mA of the current while the limit holds.
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Cout vout vesr 1u
Resr vesr 0 {esr}
Bload vout 0 i = v(vout) / (250 * exp(-time / 25m * ln(25000)))

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref) i(vin)
op

* OPERATING-POINT GUARD
let vo = v(vout)
let vi = v(vin)
let pg = v(x1.pg)
let ib = v(x1.xcore.iba)
let balance = abs(v(x1.fb) - v(vref))
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
set guard = "$&ok"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"
tran 2u 25m
let iout = v(vout) / (250 * exp(-time / 25m * ln(25000)))
meas tran ipeak max iout
meas tran vend avg v(vout) from=24.9m to=25m
meas tran iend avg iout from=24.9m to=25m
let ipeak_ma = 1000 * ipeak
let iend_ma = 1000 * iend
if $guard > 0
  wrdata foldback.dat v(vout) iout
  echo "ipeak_ma = $&ipeak_ma"
  echo "ishort_ma = $&iend_ma"
  echo "vout_end_v = $&vend"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
