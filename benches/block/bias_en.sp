bias_en: ar_bias supply current with EN pulled low at full VIN
.include ip/ar_bias.spice

* SUPPLY AND ENABLE
VIN vin 0 PWL(0 0 100u {vdd})
VEN en 0 PWL(0 0 100u {vdd} 1m {vdd} 1.001m 0)

* BIAS INTO THE AMPLIFIER TAIL, BUFFER SINK AND LIMITER DIODES
XBIAS vin 0 en iba ibb ibl ar_bias
VAMPA iba tail 0
XTAIL tail tail 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VAMPB ibb sink 0
XSINK sink sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLIM ibl ibl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vampa) i(vampb) i(vin) @m.xbias.xm11.msky130_fd_pr__pfet_g5v0d10v5[id]

* EN is high until 1 ms so that the shutdown starts from a running core.
tran 1u 2m

meas tran ion avg i(vampa) from=0.9m to=1m
meas tran istart avg @m.xbias.xm11.msky130_fd_pr__pfet_g5v0d10v5[id] from=0.9m to=1m
meas tran ioff avg i(vin) from=1.9m to=2m
meas tran iaoff avg i(vampa) from=1.9m to=2m
meas tran iboff avg i(vampb) from=1.9m to=2m
let ion_ua = 1e6 * ion
let istart_ua = 1e6 * abs(istart)
let ioff_ua = -1e6 * ioff
let ibias_off_ua = 1e6 * max(abs(iaoff), abs(iboff))
echo "ion_ua = $&ion_ua"
echo "istart_ua = $&istart_ua"
echo "ioff_ua = $&ioff_ua"
echo "ibias_off_ua = $&ibias_off_ua"
.endc
.end
