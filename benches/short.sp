ARMOR-RAIL output short for 1 ms and its release, code 16, 1 mA
.include ip/armor_rail.spice
.param esr=10m rshort=50m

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
* The short closes at 100 us and opens at 1.1 ms through a switch of {rshort}.
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 dc 1m
Vshort close 0 pwl(0 0 100u 0 100.1u 1 1.1m 1 1.1001m 0)
Sshort vout 0 close 0 shortsw
.model shortsw sw vt=0.5 vh=0.1 ron={rshort} roff=1e9

* STEP OVER THE RIPPLE WINDOW
* The corners of this pulse of zero current are breakpoints every 50 ns from 900 us to 1.1 ms,
* which hold the step under 27 ns there, so an oscillation of the limit loop at a few MHz is
* resolved where the ripple is measured while the rest of the run keeps 0.1 us. A current source
* adds nothing to the matrix, so the operating point is found exactly as without it. A triangle
* pulse, with neither width nor low time, sets no breakpoints after its first period.
Istep vout 0 pulse(0 0 900u 50n 50n 50n 200n 1000)

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref) i(vin)
op
tran 0.1u 1.7m

* OPERATING-POINT GUARD
* The macro regulates before the short and again 500 us after it, and the bias runs throughout.
meas tran vreg avg v(vout) from=80u to=100u
meas tran fbreg avg v(x1.fb) from=80u to=100u
meas tran vi avg v(vin) from=80u to=100u
meas tran pg avg v(x1.pg) from=80u to=100u
meas tran ib avg v(x1.xcore.iba) from=900u to=1.1m
meas tran iin avg i(vin) from=900u to=1.1m
meas tran vshort avg v(vout) from=900u to=1.1m
meas tran vpk max v(vout) from=1.1m to=1.7m
meas tran vafter avg v(vout) from=1.59m to=1.61m
meas tran vtop max v(vout) from=900u to=1.1m
meas tran vbottom min v(vout) from=900u to=1.1m
meas tran iintop max i(vin) from=900u to=1.1m
meas tran iinbottom min i(vin) from=900u to=1.1m
let balance = abs(fbreg - 0.8)
let ok = (vreg gt 2.375) and (vreg lt 2.625) and (balance lt 0.01) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4)
set guard = "$&ok"
echo "op point: VOUT $&vreg V, PG $&pg V before the short; bias node $&ib V during it"

let ishort_ma = -1000 * iin
let pdiss_w = -iin * (vi - vshort)
let ripple_mv = 1000 * (vtop - vbottom)
let ivin_pp_ma = 1000 * (iintop - iinbottom)
* A macro that stops conducting in the short shows no ripple either, so the VIN ripple is given
* only while the current stays above the 60 mA floor of the fold-back.
let limiting = ishort_ma gt 60
set limiting = "$&limiting"
if $guard > 0
  wrdata short.dat v(vout) i(vin) v(x1.pg)
  echo "ishort_ma = $&ishort_ma"
  echo "pdiss_w = $&pdiss_w"
  echo "vout_short_v = $&vshort"
  echo "ripple_mv = $&ripple_mv"
  if $limiting > 0
    echo "ivin_pp_ma = $&ivin_pp_ma"
  else
    echo "guard: VIN current under the fold-back floor, no ivin_pp_ma"
  end
  echo "vpeak_v = $&vpk"
  echo "vout_after_v = $&vafter"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
