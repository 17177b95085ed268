ARMOR-RAIL reference arriving 2 ms after VIN and EN, code 16, 1 mA
.include ip/armor_rail.spice
.param esr=10m vref_final=0.8

* SUPPLY AND PINS
* VIN and EN are up from the start; VREF steps from 0 to {vref_final} in 1 us at 2 ms.
Vin vin 0 dc {vdd}
Ren vin en 1k
Vref vrefsrc 0 pwl(0 0 2m 0 2.001m {vref_final})
Rref vrefsrc vref 10k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 vin t4 1k

* MACRO AND LOAD
* The load eases off below 0.1 V, as a real sink runs out of compliance.
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Cout vout vesr 1u
Resr vesr 0 {esr}
Vmeter vout vload 0
Bload vload 0 i = 1m * min(1, max(v(vload), 0) / 0.1)

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref) v(x1.sse) i(vin) i(vmeter)
op
tran 0.5u 3m
let inet = -i(vin) - i(vmeter)
meas tran inet_max max inet from=2m to=3m
meas tran sse_peak max v(x1.sse) from=0 to=3m
meas tran sse_before max v(x1.sse) from=0 to=2m
let inrush_ma = 1000 * inet_max
echo "sse_peak_v = $&sse_peak"
echo "sse_before_v = $&sse_before"

* OPERATING-POINT GUARD
* With the full reference the macro regulates at the end.
meas tran vref_end avg v(vref) from=2.98m to=3m
if vref_end > 0.7
  meas tran vi avg v(vin) from=2.98m to=3m
  meas tran vo avg v(vout) from=2.98m to=3m
  meas tran pg avg v(x1.pg) from=2.98m to=3m
  meas tran ib avg v(x1.xcore.iba) from=2.98m to=3m
  meas tran fb avg v(x1.fb) from=2.98m to=3m
  let balance = abs(fb - vref_end)
  let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
  set guard = "$&ok"
  echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"
  if $guard > 0
    echo "inrush_ma = $&inrush_ma"
  else
    echo "guard: operating point out of range, no figure"
  end
end
.endc
.end
