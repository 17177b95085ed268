ARMOR-RAIL loop gain, Tian probe in the FB to FBA wire
* ar_core, ar_limit and ar_pass wired as in armor_rail, with the loop broken between FB and FBA
.include ip/ar_guard.spice
.include ip/ar_core.spice
.include ip/ar_limit.spice
.include ip/ar_pass.spice
.param iload=10m esr=10m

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
xguard vin vout 0 en vref well eni enb sse ar_guard
xcore vin well 0 eni enb vref fba fb pg vout ibl t0 t1 t2 t3 t4 ar_core
xlimit vin well 0 sse ibl pg vout isns ar_limit
xpass vin well pg vout isns ar_pass
Vprobe fba fb dc 0 ac 1
Iprobe 0 fba dc 0 ac 0

* LOAD
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 dc {iload}

.control
set num_threads=1
save v(vout) v(vin) v(pg) v(xcore.iba) v(fb) v(fba) i(vprobe) v(vref)
op

* OPERATING-POINT GUARD
let vo = v(vout)
let vi = v(vin)
let pg = v(pg)
let ib = v(xcore.iba)
let balance = abs(v(fb) - v(vref))
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
let headroom = vi - pg
set guard = "$&ok"
set vout = "$&vo"
set headroom = "$&headroom"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

ac dec 40 1 100meg
let tv = -v(fb) / v(fba)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 100meg
let ti = i(vprobe) / (1 - i(vprobe))
let tv = ac1.tv
if $guard > 0
  wrdata loop.dat tv ti
  echo "vout_v = $vout"
  echo "headroom_v = $headroom"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
