ARMOR-RAIL undervoltage lock-out, VIN 0 to 3.6 V and back at 1 V/ms, EN tied to VIN, 1 mA
.include ip/armor_rail.spice
.param esr=10m

* SUPPLY AND PINS
Vin vin 0 pwl(0 0 3.6m 3.6 4m 3.6 6.1m 1.5)
Ren vin en 1k
Vref vrefsrc 0 dc 0.8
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
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref) v(x1.sse) v(x1.well)
tran 1u 6.1m

* OPERATING-POINT GUARD
* The macro regulates at the top of the ramp.
meas tran vo avg v(vout) from=3.9m to=4m
meas tran pg avg v(x1.pg) from=3.9m to=4m
meas tran ib avg v(x1.xcore.iba) from=3.9m to=4m
meas tran fb avg v(x1.fb) from=3.9m to=4m
let balance = abs(fb - 0.8)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt 3.3) and (ib gt 0.4) and (balance lt 0.01)
set guard = "$&ok"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

* SSE swings to WELL, which is VIN here, so each edge is read at 1 V.
meas tran t_rise when v(x1.sse)=1.0 rise=1
meas tran t_fall when v(x1.sse)=1.0 fall=1 from=4m
meas tran vin_rise find v(vin) at=t_rise
meas tran vin_fall find v(vin) at=t_fall
meas tran t_band when v(vin)=2.75 fall=1 from=4m
let uvlo_hysteresis_mv = 1000 * (vin_rise - vin_fall)
if $guard > 0
  wrdata uvlo.dat v(vin) v(vout) v(x1.sse)
  echo "uvlo_rising_v = $&vin_rise"
  echo "uvlo_falling_v = $&vin_fall"
  echo "uvlo_hysteresis_mv = $&uvlo_hysteresis_mv"
  echo "band_start_s = $&t_band"
  echo "band_end_s = $&t_fall"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
