ARMOR-RAIL EN glitch and EN filter, 50 ohm load, code 16
.include ip/armor_rail.spice
.param esr=10m

* SUPPLY AND PINS
* EN is low for 1 us from 50 us with 100 ns edges, which the filter must ignore. From 300 us it is
* low for good until 400 us, so the filter's delay is read on both edges.
Vin vin 0 dc {vdd}
Ven ensrc 0 pwl(0 {vdd} 50u {vdd} 50.1u 0 51.1u 0 51.2u {vdd} 300u {vdd} 300.1u 0 400u 0 400.1u {vdd})
Ren ensrc en 1k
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
Rload vout 0 50

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref) v(en) v(x1.sse)
op
tran 20n 450u

* OPERATING-POINT GUARD
meas tran vo avg v(vout) from=40u to=50u
meas tran pg avg v(x1.pg) from=40u to=50u
meas tran ib avg v(x1.xcore.iba) from=40u to=50u
meas tran fb avg v(x1.fb) from=40u to=50u
let balance = abs(fb - 0.8)
meas tran vi avg v(vin) from=40u to=50u
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
set guard = "$&ok"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

meas tran vmin min v(vout) from=50u to=300u
meas tran sse_min min v(x1.sse) from=50u to=300u
let half = vi / 2
meas tran t_en_fall when v(en)=$&half fall=1 from=299u
meas tran t_sse_fall when v(x1.sse)=$&half fall=1 from=299u
meas tran t_en_rise when v(en)=$&half rise=1 from=399u
meas tran t_sse_rise when v(x1.sse)=$&half rise=1 from=399u
let filter_fall_us = 1e6 * (t_sse_fall - t_en_fall)
let filter_rise_us = 1e6 * (t_sse_rise - t_en_rise)
if $guard > 0
  echo "vout_min_v = $&vmin"
  echo "sse_min_v = $&sse_min"
  echo "filter_fall_us = $&filter_fall_us"
  echo "filter_rise_us = $&filter_rise_us"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
