ar_amp and ar_buffer open-loop gain, poles and systematic offset
.include ip/ar_amp.spice
.include ip/ar_buffer.spice
.include ip/ar_pass.spice
.param ibias=5u

* SUPPLY AND BIAS
VSUP VIN 0 {vdd}
VAMP VIN VINA 0
VBUF VIN VINB 0
VEN EN 0 {vdd}
VENB ENB 0 0
IBA VIN IBA {ibias}
IBB VIN IBB {ibias}

* INPUTS
* VOFF is the FB minus REF offset, swept to find the 10 mA point and carrying the AC drive.
VREF REFS 0 0.8
RREF REFS REF 10k
VOFF FB REFS dc 0 ac 1

XAMP VINA VINA 0 EN ENB IBA REF FB EAO ar_amp
XBUF VINB VINB 0 EN ENB IBB EAO PG ar_buffer

* PASS
Xpass VIN VIN PG VOUT VOUT ar_pass
VOUT VOUT 0 2.5

.control
set num_threads=1
save all

op
let pg_bal = v(PG)
let eao_bal = v(EAO)
let iq_amp = i(VAMP)*1e6
let iq_buf = i(VBUF)*1e6
let vtail = v(xamp.tail)
echo "pg_bal_v = $&pg_bal"
echo "eao_bal_v = $&eao_bal"
echo "iq_amp_ua = $&iq_amp"
echo "iq_buf_ua = $&iq_buf"
echo "vtail_v = $&vtail"

dc VOFF -0.03 0.03 0.0001
let ipass = i(VOUT)
meas dc vsys_v when ipass=10m
let vsys_mv = vsys_v*1000
let vsys_vout_mv = vsys_mv*3.125
echo "vsys_mv = $&vsys_mv"
echo "vsys_vout_mv = $&vsys_vout_mv"
let npts = length(v(EAO))
let eao_top = v(EAO)[npts-1]
let pg_top = v(PG)[npts-1]
let headroom_top = v(VIN)[npts-1]-pg_top
echo "eao_max_v = $&eao_top"
echo "pg_max_v = $&pg_top"
echo "headroom_v = $&headroom_top"

alter VOFF dc = $&vsys_v
op
let pg_10ma = v(PG)
let eao_10ma = v(EAO)
let vtail = v(xamp.tail)
echo "pg_10ma_v = $&pg_10ma"
echo "eao_10ma_v = $&eao_10ma"
echo "vtail_10ma_v = $&vtail"

ac dec 40 100 1g
let amp = vdb(EAO)
let buf = vdb(PG)-vdb(EAO)
meas ac dc_gain_db find amp at=1k
meas ac buf_db find buf at=1k
let amp_3db = dc_gain_db-3
let buf_3db = buf_db-3
meas ac amp_pole_hz when amp=amp_3db fall=1
meas ac gate_pole_hz when buf=buf_3db fall=1
let buf_gain = 10^(buf_db/20)
echo "buf_gain = $&buf_gain"

* EN LOW
* Bias currents are removed with EN, as ar_bias does, and ENB rises as ar_guard drives it.
op
let vsup = v(VIN)
alter VENB dc = $&vsup
alter VEN dc = 0
alter IBA dc = 0
alter IBB dc = 0
alter VOFF dc = 0
op
let iq_amp_off = i(VAMP)*1e6
let iq_buf_off = i(VBUF)*1e6
let eao_off = v(EAO)
let pg_off = v(PG)
let ipass_off = i(VOUT)*1e6
echo "iq_amp_off_ua = $&iq_amp_off"
echo "iq_buf_off_ua = $&iq_buf_off"
echo "eao_off_v = $&eao_off"
echo "pg_off_v = $&pg_off"
echo "ipass_off_ua = $&ipass_off"
.endc
.end
