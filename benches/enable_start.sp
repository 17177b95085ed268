ARMOR-RAIL start-up on EN rising with VIN present, code 16, 1 mA
.include ip/ar_core.spice
.include ip/ar_pass.spice
.param esr=10m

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
* ar_core and ar_pass are wired as in armor_rail, so that the inner nets of the drawn core are one
* level down and keep their names on its extracted netlist.
xcore vin 0 en vref fb fb pg vout t0 t1 t2 t3 t4 ar_core
xpass vin pg vout ar_pass
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 dc 1m

* BIAS CURRENT REPLICA
* A copy of the beta multiplier's resistor with the same voltage across it carries the same current,
* which reads the bias without a device probe.
Brep rtop 0 v = v(xcore.xbias.degen)
XRREP rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=59

.control
set num_threads=1
save v(vout) v(vin) v(pg) v(xcore.iba) v(fb) v(vref) i(vin) i(brep)
tran 0.1u 400u
meas tran ibias avg i(brep) from=380u to=400u
meas tran isupply_min min i(vin) from=20u to=400u

* OPERATING-POINT GUARD
meas tran vo avg v(vout) from=380u to=400u
meas tran vi avg v(vin) from=380u to=400u
meas tran pg avg v(pg) from=380u to=400u
meas tran ib avg v(xcore.iba) from=380u to=400u
meas tran fb avg v(fb) from=380u to=400u
meas tran vr avg v(vref) from=380u to=400u
let balance = abs(fb - vr)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
set guard = "$&ok"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

let ibias_ua = -1e6 * ibias
let inrush_a = -isupply_min
if $guard > 0
  echo "ibias_ua = $&ibias_ua"
  echo "vout_v = $&vo"
  echo "inrush_a = $&inrush_a"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
