ARMOR-RAIL limiter current into PG below the trip, code 16
.include ip/ar_guard.spice
.include ip/ar_core.spice
.include ip/ar_limit.spice
.include ip/ar_pass.spice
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
* Wired as in armor_rail, with an ammeter between the limiter's PG port and the pass gate.
xguard vin vout 0 en vref well eni enb sse ar_guard
xcore vin well 0 eni enb vref fb fb pg vout ibl t0 t1 t2 t3 t4 ar_core
xlimit vin well 0 sse ibl pglimit vout isns ar_limit
Vmeter pg pglimit dc 0
xpass vin well pg vout isns ar_pass
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 dc 60m

.control
set num_threads=1
save v(vout) v(vin) v(pg) v(xcore.iba) v(fb) v(vref) i(vmeter)

* Once at the corner's supply with 60 mA, or 50 mA where that supply is the 2.75 V of dropout, and
* once in dropout at 2.75 V with the 50 mA of the dropout row. At 60 mA and 2.75 V the amplifier
* leaves balance at slow, 125 C. The run prints its two figures only if both points pass the guard.
let good = 0
let runs = 0
dowhile runs lt 2
  op
  if runs eq 0
    let vi = v(vin)
    if vi lt 3
      alter iload dc = 50m
      op
    end
  end

  * OPERATING-POINT GUARD
  let vo = v(vout)
  let vi = v(vin)
  let pg = v(pg)
  let ib = v(xcore.iba)
  let balance = abs(v(fb) - v(vref))
  let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
  let current = -1e6 * i(vmeter)
  echo "op point: VIN $&vi V, VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"
  if runs eq 0
    set first = "$&current"
  else
    set second = "$&current"
  end
  if ok
    let good = good + 1
  end
  alter vin dc = 2.75
  alter iload dc = 50m
  let runs = runs + 1
end

if good eq 2
  echo "ipg_ua = $first"
  echo "ipg_ua = $second"
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
