Divider with a fully-on trim switch
.subckt tap top fb g
XR1 top fb 0 sky130_fd_pr__res_high_po w=1.41 l=50
XR2 fb sw 0 sky130_fd_pr__res_high_po w=1.41 l=20
XM1 sw g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=42 ps=42
.ends
V1 top 0 dc 2.5 ac 0
Vg g 0 3.3
X1 top fb g tap
Iinj x1.sw 0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
op
listing expand
noise v(fb) v1 dec 20 10 100k 1
setplot noise1
write noise.raw
alter iinj acmag=1
ac dec 20 10 100k
let transfer = v(fb)
let local = -v(x1.sw)
wrdata inject_sw.dat transfer local
echo "noise_candidate iinj inject_sw.dat"
.endc
.end
