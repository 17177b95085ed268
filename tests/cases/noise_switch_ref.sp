Divider with the trim switch replaced by a plain resistor of its on-resistance
.subckt tapref top fb
XR1 top fb 0 sky130_fd_pr__res_high_po w=1.41 l=50
XR2 fb sw 0 sky130_fd_pr__res_high_po w=1.41 l=20
Rsw sw 0 {ron}
.ends
V1 top 0 dc 2.5 ac 0
X1 top fb tapref

.control
set num_threads=1
set filetype=ascii
op
noise v(fb) v1 dec 20 10 100k 1
setplot noise1
write noise.raw
.endc
.end
