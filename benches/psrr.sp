ARMOR-RAIL PSRR, code 16, 10 mA, AC on VIN
.include ip/armor_rail.spice
.param iload=10m esr=10m

* SUPPLY AND PINS
Vin vin 0 dc {vdd} ac 1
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
Iload vout 0 dc {iload}

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref)
op

* OPERATING-POINT GUARD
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
ac dec 20 10 10meg
meas ac rej_1k find vdb(vout) at=1k
meas ac rej_100k find vdb(vout) at=100k
let psrr1k = -rej_1k
let psrr100k = -rej_100k
if $guard > 0
  wrdata psrr.dat v(vout)
  echo "psrr_1k_db = $&psrr1k"
  echo "psrr_100k_db = $&psrr100k"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
