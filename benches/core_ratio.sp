ARMOR-RAIL core divider ratio at code 16, VOUTS held at 2.5 V, core enabled
.include ip/ar_core.spice

* SUPPLY AND PINS
Vin vin 0 pwl(0 0 20u {vdd})
Ren vin en 1k
Vref vrefsrc 0 dc 0.8
Rref vrefsrc vref 10k
Vouts vouts 0 dc 2.5
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 vin t4 1k

* CORE
* FBA takes FB, as in the macro; VOUTS is held, so the loop is open. The capacitor on PG stands
* in for the pass device's gate, and the diode on IBL for the limiter's input.
* WELL is VIN and ENB the complement of EN, as ar_guard sets them with VIN above VOUTS.
Renb enb 0 1k
xdut vin vin 0 en enb vref fb fb pg vouts ibl t0 t1 t2 t3 t4 ar_core
Cpg pg 0 20p
XLD ibl ibl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(vouts) v(fb) v(vin) v(xdut.iba) v(xdut.ibb)
tran 0.2u 200u
meas tran vo avg v(vouts) from=180u to=200u
meas tran vf avg v(fb) from=180u to=200u

* OPERATING-POINT GUARD
meas tran vi avg v(vin) from=180u to=200u
meas tran ia avg v(xdut.iba) from=180u to=200u
meas tran ib avg v(xdut.ibb) from=180u to=200u
let ok = (vi gt 2.7) and (ia gt 0.4) and (ib gt 0.4) and (vf gt 0.5) and (vf lt 1.1)
set guard = "$&ok"
echo "op point: VIN $&vi V, bias nodes $&ia V and $&ib V, FB $&vf V"

let vout = 0.8 * vo / vf
if $guard > 0
  echo "vout_v = $&vout"
else
  echo "guard: core not biased or FB out of range, no figure"
end
.endc
.end
