ARMOR-RAIL trim by the tester task through d_cosim, 1 mA at 27 C
.include ip/armor_rail.spice
.param iload=1m esr=10m vref_offset=0

* SUPPLY AND PINS
Vin vin 0 dc {vdd}
Ren vin en 1k
* A reference offset moves the die far from code 16, so the task must solve a far code and read it
* settled.
Vref vrefsrc 0 dc {0.8 + vref_offset}
Rref vrefsrc vref 10k

* MACRO AND LOAD
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 dc {iload}

* TESTER IN ICARUS
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_cosim.vvp"]
atester [comp] [d_t4 d_t3 d_t2 d_t1 d_t0 d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_finished d_verdict] tester

* TRIM PIN DRIVE
.model pin_drive dac_bridge out_low=0 out_high={vdd} t_rise=100n t_fall=100n
atrim [d_t0 d_t1 d_t2 d_t3 d_t4] [s0 s1 s2 s3 s4] pin_drive
Rt0 s0 t0 1k
Rt1 s1 t1 1k
Rt2 s2 t2 1k
Rt3 s3 t3 1k
Rt4 s4 t4 1k

* VOLTMETER
* The DAC sits half an LSB low, so the successive approximation rounds VOUT to the nearest 100 uV.
.model meter_bit dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n
ameter [d_m0 d_m1 d_m2 d_m3 d_m4 d_m5 d_m6 d_m7 d_m8 d_m9 d_m10 d_m11 d_m12 d_m13 d_m14 d_m15] [m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15] meter_bit
Bdac vdac 0 v = 100u * (v(m0) + 2*v(m1) + 4*v(m2) + 8*v(m3) + 16*v(m4) + 32*v(m5) + 64*v(m6) + 128*v(m7) + 256*v(m8) + 512*v(m9) + 1024*v(m10) + 2048*v(m11) + 4096*v(m12) + 8192*v(m13) + 16384*v(m14) + 32768*v(m15) - 0.5)
.model comparator adc_bridge in_low=0 in_high=0
acomp [%vd(vout vdac)] [comp] comparator

* TASK FLAGS
.model flag dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n
aflags [d_finished d_verdict] [finished verdict] flag

.control
set num_threads=1
save v(vout) v(vin) v(x1.pg) v(x1.xcore.iba) v(x1.fb) v(vref) v(t0) v(t1) v(t2) v(t3) v(t4) v(vdac) v(finished) v(verdict)
* The task returns by 1.43 ms: six settles of 80 us and 9 us for each code stepped, the first as 31 codes,
* six readings of 18 us and the solve.
tran 2u 1.5m

* TASK FINISHED
* The figures are averaged from 2 to 12 us after the task returns, so it must return by 1.486 ms.
meas tran returned find v(finished) at=1.486m
if returned < 0.5
  echo "Error: the tester task had not returned by 1.486 ms"
else
  meas tran tdone when v(finished)=0.5 rise=1
  let tfrom = tdone + 2e-6
  let tto = tdone + 12e-6

  * TRIMMED DIE
  meas tran vo avg v(vout) from=$&tfrom to=$&tto
  meas tran vi avg v(vin) from=$&tfrom to=$&tto
  meas tran pg avg v(x1.pg) from=$&tfrom to=$&tto
  meas tran ib avg v(x1.xcore.iba) from=$&tfrom to=$&tto
  meas tran fb avg v(x1.fb) from=$&tfrom to=$&tto
  meas tran vr avg v(vref) from=$&tfrom to=$&tto
  meas tran vt0 avg v(t0) from=$&tfrom to=$&tto
  meas tran vt1 avg v(t1) from=$&tfrom to=$&tto
  meas tran vt2 avg v(t2) from=$&tfrom to=$&tto
  meas tran vt3 avg v(t3) from=$&tfrom to=$&tto
  meas tran vt4 avg v(t4) from=$&tfrom to=$&tto
  meas tran meter avg v(vdac) from=$&tfrom to=$&tto
  meas tran vpass avg v(verdict) from=$&tfrom to=$&tto
  let code = (vt0 gt vi / 2) + 2 * (vt1 gt vi / 2) + 4 * (vt2 gt vi / 2) + 8 * (vt3 gt vi / 2) + 16 * (vt4 gt vi / 2)
  let pass = vpass gt 0.5
  let meter_error = (meter + 50e-6 - vo) * 1000
  echo "code = $&code"
  echo "pass = $&pass"
  echo "meter_error_mv = $&meter_error"

  * OPERATING-POINT GUARD
  let balance = abs(fb - vr)
  let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
  set guard = "$&ok"
  set trimmed = "$&pass"
  set vout = "$&vo"
  echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

  * An untrimmed die can already sit inside the window, so VOUT counts only after the task passed.
  if $guard > 0
    if $trimmed > 0
      echo "vout_v = $vout"
    else
      echo "trim: the tester task did not pass, no figure"
    end
  else
    echo "guard: operating point out of range, no figure"
  end
end
.endc
.end
