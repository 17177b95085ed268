bias_start: ar_bias into its receiving diodes after a 10 ms VIN ramp
.include ip/ar_bias.spice

* SUPPLY AND ENABLE
VIN vin 0 PWL(0 0 10m {vdd})
REN vin en 1k

* BIAS INTO THE AMPLIFIER TAIL AND BUFFER SINK DIODES
XBIAS vin 0 en iba ibb ar_bias
VAMPA iba tail 0
XTAIL tail tail 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VAMPB ibb sink 0
XSINK sink sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vampa) i(vampb) i(vin) @m.xbias.xm11.msky130_fd_pr__pfet_g5v0d10v5[id]

* The operating point is taken at VIN = 0, so the core leaves its zero state only through the start-up.
tran 10u 12m

meas tran ia avg i(vampa) from=11.5m to=12m
meas tran ib avg i(vampb) from=11.5m to=12m
meas tran isup avg i(vin) from=11.5m to=12m
meas tran istart avg @m.xbias.xm11.msky130_fd_pr__pfet_g5v0d10v5[id] from=11.5m to=12m
let ibias_ua = 1e6 * ia
let ibias_b_ua = 1e6 * ib
let istart_ua = 1e6 * abs(istart)
let isupply_ua = -1e6 * isup
echo "ibias_ua = $&ibias_ua"
echo "ibias_b_ua = $&ibias_b_ua"
echo "istart_ua = $&istart_ua"
echo "isupply_ua = $&isupply_ua"
.endc
.end
