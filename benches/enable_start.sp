ARMOR-RAIL start-up on EN rising with VIN present, code 16, 1 mA unless the row sets the load
.include ip/ar_guard.spice
.include ip/ar_core.spice
.include ip/ar_limit.spice
.include ip/ar_pass.spice
.param esr=10m iload=1m

* SUPPLY AND PINS
* VIN is steady from the start and EN rises at 20 us with a 1 us edge, so the bias must leave its
* zero state through the start-up branch alone.
Vin vin 0 dc {vdd}
Ven ensrc 0 pwl(0 0 20u 0 21u {vdd})
Ren ensrc en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 vin t4 1k

* MACRO AND LOAD
* ar_core, ar_limit and ar_pass are wired as in armor_rail, so that the inner nets of the drawn
* blocks are one level down and keep their names on their extracted netlists.
xguard vin vout 0 en vref well eni enb sse ar_guard
xcore vin well 0 eni enb vref fb fb pg vout ibl t0 t1 t2 t3 t4 ar_core
xlimit vin well 0 sse ibl pg vout isns ar_limit
xpass vin well pg vout isns ar_pass
Cout vout vesr 1u
Resr vesr 0 {esr}
* The load eases off below 0.1 V, as a real sink runs out of compliance, so a macro that is still
* off does not have its output pulled below ground.
Vmeter vout vload 0
Bload vload 0 i = {iload} * min(1, max(v(vload), 0) / 0.1)

* BIAS CURRENT REPLICA
* A copy of the beta multiplier's resistor with the same voltage across it carries the same current,
* which reads the bias without a device probe.
Brep rtop 0 v = v(xcore.xbias.degen)
XRREP rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=59

.control
set num_threads=1
save v(vout) v(vin) v(pg) v(xcore.iba) v(fb) v(vref) v(en) i(vin) i(brep) i(vmeter)
* The run ends at 1.2 ms, so an enable slower than that gives no figure and fails the 2 ms row
* of the full load as unmeasured.
tran 0.5u 1.2m
meas tran ibias avg i(brep) from=1.18m to=1.2m
let inet = -i(vin) - i(vmeter)
meas tran inet_max max inet from=20u to=1.2m
meas tran ten when v(en)=1.65 rise=1
meas tran tgood when v(vout)=2.45 rise=1
meas tran vmax max v(vout) from=20u to=1.2m

* OPERATING-POINT GUARD
meas tran vo avg v(vout) from=1.18m to=1.2m
meas tran vi avg v(vin) from=1.18m to=1.2m
meas tran pg avg v(pg) from=1.18m to=1.2m
meas tran ib avg v(xcore.iba) from=1.18m to=1.2m
meas tran fb avg v(fb) from=1.18m to=1.2m
meas tran vr avg v(vref) from=1.18m to=1.2m
let balance = abs(fb - vr)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
set guard = "$&ok"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

let ibias_ua = -1e6 * ibias
let inrush_ma = 1000 * inet_max
let enable_us = 1e6 * (tgood - ten)
if $guard > 0
  wrdata enable.dat v(vout) i(vin) v(en)
  echo "ibias_ua = $&ibias_ua"
  echo "vout_v = $&vo"
  echo "inrush_ma = $&inrush_ma"
  echo "enable_us = $&enable_us"
  echo "vout_max_v = $&vmax"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
