ARMOR-RAIL bias start-up after a 10 ms VIN ramp from 0 V, EN tied to VIN, code 16, 1 mA
.include ip/ar_guard.spice
.include ip/ar_core.spice
.include ip/ar_limit.spice
.include ip/ar_pass.spice
.param esr=10m

* SUPPLY AND PINS
Vin vin 0 pwl(0 0 10m {vdd})
Ren vin en 1k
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
* the load eases off below 0.5 V so the ramp does not pull VOUT negative
Bload vout 0 i = 1m * min(1, max(v(vout), 0) / 0.5)

* BIAS CURRENT REPLICA
* A copy of the beta multiplier's resistor with the same voltage across it carries the same current,
* which reads the bias without a device probe.
Brep rtop 0 v = v(xcore.xbias.degen)
XRREP rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=59

.control
set num_threads=1
save v(vout) v(vin) v(pg) v(xcore.iba) v(fb) v(vref) i(vin) i(brep)

* The operating point is taken at VIN = 0, so the core leaves its zero state only through the start-up.
tran 10u 12m
meas tran ibias avg i(brep) from=11.5m to=12m
meas tran isupply avg i(vin) from=11.5m to=12m

* OPERATING-POINT GUARD
meas tran vo avg v(vout) from=11.5m to=12m
meas tran vi avg v(vin) from=11.5m to=12m
meas tran pg avg v(pg) from=11.5m to=12m
meas tran ib avg v(xcore.iba) from=11.5m to=12m
meas tran fb avg v(fb) from=11.5m to=12m
meas tran vr avg v(vref) from=11.5m to=12m
let balance = abs(fb - vr)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
set guard = "$&ok"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

let ibias_ua = -1e6 * ibias
let isupply_ua = -1e6 * isupply
if $guard > 0
  echo "ibias_ua = $&ibias_ua"
  echo "isupply_ua = $&isupply_ua"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
