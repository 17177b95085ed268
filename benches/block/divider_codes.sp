ar_divider trim codes
.include ip/ar_divider.spice

* SUPPLY AND DRIVE
Vhigh vhigh 0 {vdd}
Vout vout 0 2.5
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Rload fb 0 1e12
Xdiv vout vout fb 0 trim0 trim1 trim2 trim3 trim4 ar_divider

.control
set num_threads=1
op
let vh = v(vhigh)
set vhigh = "$&vh"

* RESISTORS FROM CODE 0
let istring = -i(vout)
let r1 = (v(vout) - v(fb))/istring
let r2fixed = (v(fb) - v(xdiv.seg16))/istring
let seg16 = (v(xdiv.seg16) - v(xdiv.seg8))/istring
let seg8 = (v(xdiv.seg8) - v(xdiv.seg4))/istring
let seg4 = (v(xdiv.seg4) - v(xdiv.seg2))/istring
let seg2 = (v(xdiv.seg2) - v(xdiv.seg1))/istring
let seg1 = v(xdiv.seg1)/istring
let ideal16 = 0.8*(1 + r1/(r2fixed + seg8 + seg4 + seg2 + seg1))
let ideal31 = 0.8*(1 + r1/r2fixed)
set ideal16 = "$&ideal16"
set ideal31 = "$&ideal31"
set seg1 = "$&seg1"
set seg2 = "$&seg2"
set seg4 = "$&seg4"
set seg8 = "$&seg8"
set seg16 = "$&seg16"
let r1_kohm = r1/1000
let r2_fixed_kohm = r2fixed/1000
echo "r1_kohm = $&r1_kohm"
echo "r2_fixed_kohm = $&r2_fixed_kohm"
echo "trim_unit_ohm = $&seg1"

* OFF SWITCHES AT CODE 0
let leak_na = (abs(@m.xdiv.xs0.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdiv.xs1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdiv.xs2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdiv.xs3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdiv.xs4.msky130_fd_pr__nfet_g5v0d10v5[id]))*1e9
let roff_sw0_mohm = v(xdiv.seg1)/@m.xdiv.xs0.msky130_fd_pr__nfet_g5v0d10v5[id]/1e6
let cdrain_off_ff = (@m.xdiv.xs0.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdiv.xs1.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdiv.xs2.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdiv.xs3.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdiv.xs4.msky130_fd_pr__nfet_g5v0d10v5[cdd])*1e15
echo "switch_off_leak_na = $&leak_na"
echo "roff_sw0_mohm = $&roff_sw0_mohm"
echo "switch_off_cdrain_ff = $&cdrain_off_ff"

* ONE SWITCH ON AT A TIME
alter vtrim0 dc = $vhigh
op
let ron = v(xdiv.seg1)/@m.xdiv.xs0.msky130_fd_pr__nfet_g5v0d10v5[id]
let frac = ron/$seg1
let cgate = @m.xdiv.xs0.msky130_fd_pr__nfet_g5v0d10v5[cgg]*1e12
echo "ron_sw0_ohm = $&ron"
echo "ron_sw0_frac = $&frac"
echo "cgate_sw0_pf = $&cgate"
alter vtrim0 dc = 0

alter vtrim1 dc = $vhigh
op
let ron = (v(xdiv.seg2) - v(xdiv.seg1))/@m.xdiv.xs1.msky130_fd_pr__nfet_g5v0d10v5[id]
let frac = ron/$seg2
echo "ron_sw1_ohm = $&ron"
echo "ron_sw1_frac = $&frac"
alter vtrim1 dc = 0

alter vtrim2 dc = $vhigh
op
let ron = (v(xdiv.seg4) - v(xdiv.seg2))/@m.xdiv.xs2.msky130_fd_pr__nfet_g5v0d10v5[id]
let frac = ron/$seg4
echo "ron_sw2_ohm = $&ron"
echo "ron_sw2_frac = $&frac"
alter vtrim2 dc = 0

alter vtrim3 dc = $vhigh
op
let ron = (v(xdiv.seg8) - v(xdiv.seg4))/@m.xdiv.xs3.msky130_fd_pr__nfet_g5v0d10v5[id]
let frac = ron/$seg8
echo "ron_sw3_ohm = $&ron"
echo "ron_sw3_frac = $&frac"
alter vtrim3 dc = 0

alter vtrim4 dc = $vhigh
op
let ron = (v(xdiv.seg16) - v(xdiv.seg8))/@m.xdiv.xs4.msky130_fd_pr__nfet_g5v0d10v5[id]
let frac = ron/$seg16
echo "ron_sw4_ohm = $&ron"
echo "ron_sw4_frac = $&frac"
alter vtrim4 dc = 0

* ALL 32 CODES
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = ($code - 2*floor($code/2))*$vhigh
  alter vtrim0 dc = $&level
  let level = (floor($code/2) - 2*floor($code/4))*$vhigh
  alter vtrim1 dc = $&level
  let level = (floor($code/4) - 2*floor($code/8))*$vhigh
  alter vtrim2 dc = $&level
  let level = (floor($code/8) - 2*floor($code/16))*$vhigh
  alter vtrim3 dc = $&level
  let level = floor($code/16)*$vhigh
  alter vtrim4 dc = $&level
  op
  let ratio = v(vout)/v(fb)
  let vcode = 0.8*ratio
  echo "vout_code$code = $&vcode"
  if $code = 0 | $code = 8 | $code = 24
    echo "ratio_code$code = $&ratio"
  end
  if $code = 16
    let error = (vcode - $ideal16)*1000
    let idiv = -i(vout)*1e6
    echo "ratio_code16 = $&ratio"
    echo "switch_err16_mv = $&error"
    echo "idiv_ua = $&idiv"
  end
  if $code = 31
    let error = (vcode - $ideal31)*1000
    echo "ratio_code31 = $&ratio"
    echo "switch_err31_mv = $&error"
  end
end
.endc
.end
