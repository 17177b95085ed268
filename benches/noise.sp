ARMOR-RAIL output noise, 10 Hz to 100 kHz, code 16, 10 mA
.include ip/ar_guard.spice
.include ip/ar_core.spice
.include ip/ar_limit.spice
.include ip/ar_pass.spice
.param iload=10m esr=10m

* SUPPLY AND PINS
Vin vin 0 dc {vdd}
Ren vin en 1k
Vref vrefsrc 0 dc 0.8 ac 1
Rref vrefsrc vref 10k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 vin t4 1k

* MACRO AND LOAD
* ar_core, ar_limit and ar_pass are wired as in armor_rail, so that the inner nets of the drawn
* blocks are one level down and keep their names on their extracted netlists.
xguard vin vout 0 en vref well eni enb sse ar_guard
xcore vin well 0 eni enb vref fb fb pg vout ibl t0 t1 t2 t3 t4 ar_core
xlimit vin well 0 sse ibl pg vout isns ar_limit
xpass vin well pg vout isns ar_pass
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 dc {iload}

* CHANNEL-NOISE INJECTIONS
* A fully-on nfet_g5v0d10v5 or native device (trim and EN switches, the limiter's fold-back switch
* and ramp device, the supervisor's logic) has no usable channel noise in the kit. Each such switch gets a unit current
* across its two nets, and the post script takes its conductance and its transfer to VOUT from the
* response.
Iseg16 xcore.xdiv.seg16 xcore.xdiv.seg8 dc 0 ac 0
Iseg8 xcore.xdiv.seg8 xcore.xdiv.seg4 dc 0 ac 0
Iseg4 xcore.xdiv.seg4 xcore.xdiv.seg2 dc 0 ac 0
Iseg2 xcore.xdiv.seg2 xcore.xdiv.seg1 dc 0 ac 0
Iseg1 xcore.xdiv.seg1 0 dc 0 ac 0
Ikick xcore.xbias.kick 0 dc 0 ac 0
Ifold xlimit.refs xlimit.foldr dc 0 ac 0
Iramp xlimit.rdiode xlimit.join dc 0 ac 0
* The supervisor's logic and lock-out switches, each fully on in regulation
Ischmitt1 xguard.snl 0 dc 0 ac 0
Ischmitt2 xguard.enfb xguard.snl dc 0 ac 0
Iuvbottom xguard.uvb 0 dc 0 ac 0
Iuvhyst xguard.uvh xguard.uvt dc 0 ac 0
Iuvinv xguard.uvn 0 dc 0 ac 0
Iprinv xguard.prn 0 dc 0 ac 0
Irevinv xguard.rev 0 dc 0 ac 0
Inand1 xguard.ssb xguard.sa1 dc 0 ac 0
Inand2 xguard.sa1 xguard.sa2 dc 0 ac 0
Inand3 xguard.sa2 0 dc 0 ac 0
Inand4 enb xguard.sb1 dc 0 ac 0
Inand5 xguard.sb1 0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
op

* OPERATING-POINT GUARD
let vo = v(vout)
let vi = v(vin)
let pg = v(pg)
let ib = v(xcore.iba)
let balance = abs(v(fb) - v(vref))
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (balance lt 0.01)
set guard = "$&ok"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, FB less REF $&balance V"

* The expanded listing gives the post script each device's drain and source nets.
if $guard > 0
  listing expand
  noise v(vout) vref dec 20 10 100k 1
  setplot noise1
  write noise.raw
  alter vref acmag=0
  alter iseg16 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xcore.xdiv.seg8) - v(xcore.xdiv.seg16)
  wrdata inject_seg16.dat transfer local
  echo "noise_candidate iseg16 inject_seg16.dat"
  alter iseg16 acmag=0
  alter iseg8 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xcore.xdiv.seg4) - v(xcore.xdiv.seg8)
  wrdata inject_seg8.dat transfer local
  echo "noise_candidate iseg8 inject_seg8.dat"
  alter iseg8 acmag=0
  alter iseg4 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xcore.xdiv.seg2) - v(xcore.xdiv.seg4)
  wrdata inject_seg4.dat transfer local
  echo "noise_candidate iseg4 inject_seg4.dat"
  alter iseg4 acmag=0
  alter iseg2 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xcore.xdiv.seg1) - v(xcore.xdiv.seg2)
  wrdata inject_seg2.dat transfer local
  echo "noise_candidate iseg2 inject_seg2.dat"
  alter iseg2 acmag=0
  alter iseg1 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = -v(xcore.xdiv.seg1)
  wrdata inject_seg1.dat transfer local
  echo "noise_candidate iseg1 inject_seg1.dat"
  alter iseg1 acmag=0
  alter ikick acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = -v(xcore.xbias.kick)
  wrdata inject_kick.dat transfer local
  echo "noise_candidate ikick inject_kick.dat"
  alter ikick acmag=0
  alter ifold acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xlimit.foldr) - v(xlimit.refs)
  wrdata inject_fold.dat transfer local
  echo "noise_candidate ifold inject_fold.dat"
  alter ifold acmag=0
  alter iramp acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xlimit.join) - v(xlimit.rdiode)
  wrdata inject_ramp.dat transfer local
  echo "noise_candidate iramp inject_ramp.dat"
  alter iramp acmag=0
  alter ischmitt1 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = -v(xguard.snl)
  wrdata inject_schmitt1.dat transfer local
  echo "noise_candidate ischmitt1 inject_schmitt1.dat"
  alter ischmitt1 acmag=0
  alter ischmitt2 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xguard.snl) - v(xguard.enfb)
  wrdata inject_schmitt2.dat transfer local
  echo "noise_candidate ischmitt2 inject_schmitt2.dat"
  alter ischmitt2 acmag=0
  alter iuvbottom acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = -v(xguard.uvb)
  wrdata inject_uvbottom.dat transfer local
  echo "noise_candidate iuvbottom inject_uvbottom.dat"
  alter iuvbottom acmag=0
  alter iuvhyst acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xguard.uvt) - v(xguard.uvh)
  wrdata inject_uvhyst.dat transfer local
  echo "noise_candidate iuvhyst inject_uvhyst.dat"
  alter iuvhyst acmag=0
  alter iuvinv acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = -v(xguard.uvn)
  wrdata inject_uvinv.dat transfer local
  echo "noise_candidate iuvinv inject_uvinv.dat"
  alter iuvinv acmag=0
  alter iprinv acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = -v(xguard.prn)
  wrdata inject_prinv.dat transfer local
  echo "noise_candidate iprinv inject_prinv.dat"
  alter iprinv acmag=0
  alter irevinv acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = -v(xguard.rev)
  wrdata inject_revinv.dat transfer local
  echo "noise_candidate irevinv inject_revinv.dat"
  alter irevinv acmag=0
  alter inand1 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xguard.sa1) - v(xguard.ssb)
  wrdata inject_nand1.dat transfer local
  echo "noise_candidate inand1 inject_nand1.dat"
  alter inand1 acmag=0
  alter inand2 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xguard.sa2) - v(xguard.sa1)
  wrdata inject_nand2.dat transfer local
  echo "noise_candidate inand2 inject_nand2.dat"
  alter inand2 acmag=0
  alter inand3 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = -v(xguard.sa2)
  wrdata inject_nand3.dat transfer local
  echo "noise_candidate inand3 inject_nand3.dat"
  alter inand3 acmag=0
  alter inand4 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = v(xguard.sb1) - v(enb)
  wrdata inject_nand4.dat transfer local
  echo "noise_candidate inand4 inject_nand4.dat"
  alter inand4 acmag=0
  alter inand5 acmag=1
  ac dec 20 10 100k
  let transfer = v(vout)
  let local = -v(xguard.sb1)
  wrdata inject_nand5.dat transfer local
  echo "noise_candidate inand5 inject_nand5.dat"
  alter inand5 acmag=0
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
