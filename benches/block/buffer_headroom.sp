ar_buffer PG swing with the pass gate
.include ip/ar_buffer.spice
.include ip/ar_pass.spice
.param ibias=5u

* SUPPLY AND BIAS
VSUP VIN 0 {vdd}
VBUF VIN VINB 0
VEN EN 0 {vdd}
VENB ENB 0 0
IBB VIN IBB {ibias}

* DRIVE
VEAO EAO 0 {vdd}

XBUF VINB VINB 0 EN ENB IBB EAO PG ar_buffer

* PASS
Xpass VIN VIN PG VOUT VOUT ar_pass
VOUT VOUT 0 2.5

.control
set num_threads=1
save all

op
let iq_buf = i(VBUF)*1e6
echo "iq_buf_ua = $&iq_buf"

let vsup = v(VIN)
dc VEAO 0 $&vsup 0.005
let npts = length(v(PG))
let pg_max = v(PG)[npts-1]
let pg_min = v(PG)[0]
let headroom = v(VIN)[npts-1]-pg_max
let ipass_max = i(VOUT)[npts-1]*1e6
echo "pg_max_v = $&pg_max"
echo "headroom_v = $&headroom"
echo "pg_min_v = $&pg_min"
echo "ipass_at_pg_max_ua = $&ipass_max"
.endc
.end
