ARMOR-RAIL DC load regulation, code 16, 0.1 to 50 mA
.include ip/armor_rail.spice
.param esr=10m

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
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 dc 0.1m

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref)

* 0.1mA
alter iload dc = 0.1m
op
let vo = v(vout)
let vi = v(vin)
let pg = v(x1.pg)
let ib = v(x1.xcore.iba)
let fb = v(x1.fb)
let vr = v(vref)
let balance = abs(fb - vr)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
let headroom = vi - pg
set guard = "$&ok"
set vout = "$&vo"
set headroom = "$&headroom"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"
set guard_0p1ma = "$guard"
set vout_0p1ma = "$vout"

* 1mA
alter iload dc = 1m
op
let vo = v(vout)
let vi = v(vin)
let pg = v(x1.pg)
let ib = v(x1.xcore.iba)
let fb = v(x1.fb)
let vr = v(vref)
let balance = abs(fb - vr)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
let headroom = vi - pg
set guard = "$&ok"
set vout = "$&vo"
set headroom = "$&headroom"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"
set guard_1ma = "$guard"
set vout_1ma = "$vout"

* 10mA
alter iload dc = 10m
op
let vo = v(vout)
let vi = v(vin)
let pg = v(x1.pg)
let ib = v(x1.xcore.iba)
let fb = v(x1.fb)
let vr = v(vref)
let balance = abs(fb - vr)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
let headroom = vi - pg
set guard = "$&ok"
set vout = "$&vo"
set headroom = "$&headroom"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"
set guard_10ma = "$guard"
set vout_10ma = "$vout"

* 50mA
alter iload dc = 50m
op
let vo = v(vout)
let vi = v(vin)
let pg = v(x1.pg)
let ib = v(x1.xcore.iba)
let fb = v(x1.fb)
let vr = v(vref)
let balance = abs(fb - vr)
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
let headroom = vi - pg
set guard = "$&ok"
set vout = "$&vo"
set headroom = "$&headroom"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"
set guard_50ma = "$guard"
set vout_50ma = "$vout"

if $guard_0p1ma > 0 & $guard_1ma > 0 & $guard_10ma > 0 & $guard_50ma > 0
  echo "vout_0p1ma_v = $vout_0p1ma"
  echo "vout_1ma_v = $vout_1ma"
  echo "vout_10ma_v = $vout_10ma"
  echo "vout_50ma_v = $vout_50ma"
  let regulation = ($vout_0p1ma - $vout_50ma) * 1000
  echo "regulation_mv = $&regulation"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
