ar_amp input-referred noise
.include ip/ar_amp.spice
.include ip/ar_buffer.spice
.include ip/ar_pass.spice
.param ibias=5u

* SUPPLY AND BIAS
VSUP VIN 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
IBA VIN IBA {ibias}
IBB VIN IBB {ibias}

* INPUTS
* REF is driven without its 10 kohm so that the figure is the amplifier alone.
VREF REF 0 0.8
VOFF FB REF dc 0 ac 1

XAMP VIN VIN 0 EN ENB IBA REF FB EAO ar_amp
XBUF VIN VIN 0 EN ENB IBB EAO PG ar_buffer

* PASS
Xpass VIN VIN PG VOUT VOUT ar_pass
VOUT VOUT 0 2.5

.control
set num_threads=1
save all

op
let eao = v(EAO)
echo "eao_v = $&eao"

noise v(EAO) VOFF dec 50 10 100k
setplot noise1
let vn = inoise_spectrum
* points fall on exact frequencies at 50 a decade from 10 Hz
let vn_10k = vn[150]*1e9
let vn_100 = vn[50]*1e9
let vn_100k = vn[200]*1e9
echo "noise_10k_nv = $&vn_10k"
echo "noise_100_nv = $&vn_100"
echo "noise_100k_nv = $&vn_100k"
setplot noise2
let vn_int = inoise_total*1e6
echo "noise_int_uv = $&vn_int"
.endc
.end
