ARMOR-RAIL limit loop gain, Tian probe between the limiter's PG output and the pass gate
.include ip/ar_guard.spice
.include ip/ar_core.spice
.include ip/ar_limit.spice
.include ip/ar_pass.spice
.param rload=1 esr=10m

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

* MACRO WITH PROBE
* The probe's positive side is the pass gate, where the loop starts, and its negative side the
* limiter's pull-up, where it returns. A rise of PG lowers the sensed current and so the pull-up's
* current into pgl, which makes -v(pgl)/v(pg) positive for the negative feedback, as loopgain.py
* expects. Reversed, the probe would read the loop as positive feedback and give no figure.
xguard vin vout 0 en vref well eni enb sse ar_guard
xcore vin well 0 eni enb vref fb fb pg vout ibl t0 t1 t2 t3 t4 ar_core
xlimit vin well 0 sse ibl pgl vout isns ar_limit
xpass vin well pg vout isns ar_pass
Vprobe pg pgl dc 0 ac 1
Iprobe 0 pg dc 0 ac 0

* LOAD
Cout vout vesr 1u
Resr vesr 0 {esr}
Rload vout 0 {rload}

.control
set num_threads=1
save v(vout) v(vin) v(pg) v(pgl) v(xcore.iba) i(vprobe) i(vin)
op

* OPERATING-POINT GUARD
* Limiting means the VIN current inside the current_limit window, VOUT below the 2.45 V floor of
* regulation, and the limiter's pull-up, not the follower, holding PG against the buffer's sink.
* At fast, 125 C the 15 ohm point sits near 2.40 V, so the VOUT bound is kept at 2.44 V.
let vo = v(vout)
let vi = v(vin)
let pg = v(pg)
let ib = v(xcore.iba)
let ivin_ma = -1000 * i(vin)
let ipu_ua = -1e6 * i(vprobe)
let ok = (ivin_ma gt 75) and (ivin_ma lt 250) and (vo lt 2.44) and (ib gt 0.4) and (ipu_ua gt 5) and (pg lt vi)
set guard = "$&ok"
set ivin = "$&ivin_ma"
set vout = "$&vo"
echo "op point: VOUT $&vo V, VIN current $&ivin_ma mA, PG $&pg V, pull-up $&ipu_ua uA, bias node $&ib V"

ac dec 40 10 1g
let tv = -v(pgl) / v(pg)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let ti = i(vprobe) / (1 - i(vprobe))
let tv = ac1.tv
if $guard > 0
  wrdata loop.dat tv ti
  echo "ilimit_ma = $ivin"
  echo "vout_v = $vout"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
