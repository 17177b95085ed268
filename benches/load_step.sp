ARMOR-RAIL load step, 1 to 50 mA and back in 1 us, code 16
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
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 pwl(0 1m 20u 1m 21u 50m 120u 50m 121u 1m 300u 1m)

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref)
op

* OPERATING-POINT GUARD
let vo = v(vout)
let vi = v(vin)
let pg = v(x1.pg)
let ib = v(x1.xcore.iba)
let fb = v(x1.fb)
let vr = v(vref)
let balance = abs(fb - vr)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
let headroom = vi - pg
set guard = "$&ok"
set vout = "$&vo"
set headroom = "$&headroom"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"
tran 20n 300u
meas tran vbefore avg v(vout) from=10u to=20u
meas tran vlow min v(vout) from=20u to=120u
meas tran vhigh max v(vout) from=120u to=300u
let under = (vbefore - vlow) * 1000
let over = (vhigh - vbefore) * 1000
if $guard > 0
  wrdata step.dat v(vout)
  echo "undershoot_mv = $&under"
  echo "overshoot_mv = $&over"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
