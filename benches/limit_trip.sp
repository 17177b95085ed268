ARMOR-RAIL current limiter alone, sense current at which it lifts PG, VOUTS held at 2.0 V
.include ip/ar_limit.spice

* SUPPLY AND PINS
* EN and the bias current come up at 20 us. The sense current ramps from 0 to 200 uA between 1 and
* 2 ms, after the soft-start ramp has settled.
Vin vin 0 dc {vdd}
Ven en 0 pwl(0 0 20u 0 21u {vdd})
Iibl vin ibl pwl(0 0 20u 0 21u 5u)
Vouts voutsrc 0 dc 2.0
Routs voutsrc vouts 10
Isns vin isns pwl(0 0 1m 0 2m 200u)

* LIMITER AND ITS NEIGHBOURS
* WELL is tied to VIN and en drives SSE, as ar_guard sets them in regulation. The capacitor stands
* in for the pass gate, the mirror for the buffer's 50 uA sink.
x1 vin vin 0 en ibl pg vouts isns ar_limit
Cpg pg 0 20p
Isink vin nsink dc 50u
XMK1 nsink nsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2 pg nsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(pg) v(ibl) v(vin) v(x1.ramp) v(isns) v(vouts)
tran 1u 2m 0 2u

* OPERATING-POINT GUARD
* The bias diode carries IBL and the ramp has reached VIN before the sense current starts; a dead
* limiter, or one that never lifts PG, gives no figure.
meas tran vibl avg v(ibl) from=0.95m to=1m
meas tran vi avg v(vin) from=0.95m to=1m
meas tran ramp avg v(x1.ramp) from=0.95m to=1m
meas tran pg_start avg v(pg) from=0.95m to=1m
meas tran pg_top max v(pg) from=1m to=2m
let headroom = vi - ramp
let lift = pg_top - pg_start
let ok = (vibl gt 0.4) and (headroom lt 0.2) and (lift gt 0.5)
set guard = "$&ok"
echo "op point: IBL node $&vibl V, ramp $&ramp V, PG $&pg_start V rising by $&lift V"

if $guard > 0
  let target = pg_start + 0.5
  meas tran t_trip when v(pg)=$&target rise=1 from=1m
  meas tran isns_trip find v(isns) at=t_trip
  echo "ISNS $&isns_trip V at the trip"
  let trip_ua = (t_trip - 1m) * 200u / 1m * 1e6
  echo "trip_ua = $&trip_ua"
else
  echo "guard: limiter not biased, ramp still moving or PG never lifted, no figure"
end
.endc
.end
