ARMOR-RAIL output noise, 10 Hz to 100 kHz, code 16, 10 mA
.include ip/armor_rail.spice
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
x1 vin vout 0 vref en t0 t1 t2 t3 t4 armor_rail
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 dc {iload}

* CHANNEL-NOISE PROBES
* A fully-on nfet_g5v0d10v5 (trim and EN switches) has no usable channel noise in the kit, so each gets a unit
* current between drain and source; the post script turns its gds and this transfer into noise.
Ip_xs4 x1.xcore.xdiv.seg16 x1.xcore.xdiv.seg8 dc 0 ac 0
Ip_xs3 x1.xcore.xdiv.seg8 x1.xcore.xdiv.seg4 dc 0 ac 0
Ip_xs2 x1.xcore.xdiv.seg4 x1.xcore.xdiv.seg2 dc 0 ac 0
Ip_xs1 x1.xcore.xdiv.seg2 x1.xcore.xdiv.seg1 dc 0 ac 0
Ip_xs0 x1.xcore.xdiv.seg1 0 dc 0 ac 0
Ip_xm14 x1.xcore.xbias.kick 0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
op
let gds_xs4 = @m.x1.xcore.xdiv.xs4.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_xs3 = @m.x1.xcore.xdiv.xs3.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_xs2 = @m.x1.xcore.xdiv.xs2.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_xs1 = @m.x1.xcore.xdiv.xs1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_xs0 = @m.x1.xcore.xdiv.xs0.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_xm14 = @m.x1.xcore.xbias.xm14.msky130_fd_pr__nfet_g5v0d10v5[gds]

* OPERATING-POINT GUARD
let vo = v(vout)
let vi = v(vin)
let pg = v(x1.pg)
let ib = v(x1.xcore.iba)
let msd = @m.x1.xcore.xamp.xm4.msky130_fd_pr__pfet_g5v0d10v5[vds]
let msat = @m.x1.xcore.xamp.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let ok = (vo gt 2.375) and (vo lt 2.625) and (pg gt 0.2) and (pg lt vi - 0.3) and (ib gt 0.4) and (msd gt msat)
let headroom = vi - pg
set guard = "$&ok"
set vout = "$&vo"
set headroom = "$&headroom"
echo "op point: VOUT $&vo V, PG $&pg V, bias node $&ib V, mirror VSD $&msd V, VDSAT $&msat V"

if $guard > 0
  echo "noise_candidate m.x1.xcore.xdiv.xs4.msky130_fd_pr__nfet_g5v0d10v5 inject_xs4.dat $&gds_xs4"
  echo "noise_candidate m.x1.xcore.xdiv.xs3.msky130_fd_pr__nfet_g5v0d10v5 inject_xs3.dat $&gds_xs3"
  echo "noise_candidate m.x1.xcore.xdiv.xs2.msky130_fd_pr__nfet_g5v0d10v5 inject_xs2.dat $&gds_xs2"
  echo "noise_candidate m.x1.xcore.xdiv.xs1.msky130_fd_pr__nfet_g5v0d10v5 inject_xs1.dat $&gds_xs1"
  echo "noise_candidate m.x1.xcore.xdiv.xs0.msky130_fd_pr__nfet_g5v0d10v5 inject_xs0.dat $&gds_xs0"
  echo "noise_candidate m.x1.xcore.xbias.xm14.msky130_fd_pr__nfet_g5v0d10v5 inject_xm14.dat $&gds_xm14"
  noise v(vout) vref dec 20 10 100k 1
  setplot noise1
  write noise.raw
  alter vref acmag=0
  alter ip_xs4 acmag=1
  ac dec 20 10 100k
  let z = v(vout)
  wrdata inject_xs4.dat z
  alter ip_xs4 acmag=0
  alter ip_xs3 acmag=1
  ac dec 20 10 100k
  let z = v(vout)
  wrdata inject_xs3.dat z
  alter ip_xs3 acmag=0
  alter ip_xs2 acmag=1
  ac dec 20 10 100k
  let z = v(vout)
  wrdata inject_xs2.dat z
  alter ip_xs2 acmag=0
  alter ip_xs1 acmag=1
  ac dec 20 10 100k
  let z = v(vout)
  wrdata inject_xs1.dat z
  alter ip_xs1 acmag=0
  alter ip_xs0 acmag=1
  ac dec 20 10 100k
  let z = v(vout)
  wrdata inject_xs0.dat z
  alter ip_xs0 acmag=0
  alter ip_xm14 acmag=1
  ac dec 20 10 100k
  let z = v(vout)
  wrdata inject_xm14.dat z
  alter ip_xm14 acmag=0
else
  echo "guard: operating point out of range, no figure"
end
.endc
.end
