ar_pass on-resistance, weak inversion, leakage, gate capacitance and sense ratio
.include ip/ar_pass.spice

* SUPPLY AND DRIVE
Vin vin 0 {vdd}
Vpg pg 0 dc {vdd-2.3} ac 1
Vout vout 0 {vdd-0.05}
Visns vout isns 0
Xpass vin vin pg vout isns ar_pass

.control
set num_threads=1

* ON-RESISTANCE, VSG = 2.3 V, VOUT 50 mV BELOW VIN
op
let vsupply = v(vin)
set vsupply = "$&vsupply"
let ron_ohm = 0.05/i(vout)
echo "ron_ohm = $&ron_ohm"

* WEAK INVERSION, VOUT = 2.5 V
alter vout dc = 2.5
let level = $vsupply - 0.5
alter vpg dc = $&level
op
let i_vsg05_ua = i(vout)*1e6
echo "i_vsg05_ua = $&i_vsg05_ua"
let level = $vsupply - 0.6
alter vpg dc = $&level
op
let i_vsg06_ua = i(vout)*1e6
echo "i_vsg06_ua = $&i_vsg06_ua"
let level = $vsupply - 0.7
alter vpg dc = $&level
op
let i_vsg07_ua = i(vout)*1e6
echo "i_vsg07_ua = $&i_vsg07_ua"

* OFF LEAKAGE, PG = VIN, VOUT = 0
alter vout dc = 0
alter vpg dc = $vsupply
op
let leak_ua = i(vout)*1e6
echo "leak_ua = $&leak_ua"

* SENSE RATIO, VSG = 1.3 V, VOUT = 2.5 V
alter vout dc = 2.5
let level = $vsupply - 1.3
alter vpg dc = $&level
op
let sense_ratio = -i(vout) / i(visns) - 1
echo "sense_ratio = $&sense_ratio"

* GATE CAPACITANCE, VSG = 1.3 V, VOUT = 2.5 V
ac lin 1 100k 100k
let cgate_pf = -imag(i(vpg))/(2*pi*100e3)*1e12
echo "cgate_pf = $&cgate_pf"

* GATE CAPACITANCE IN TRIODE, VSG = 2.3 V, VOUT 50 mV BELOW VIN
let level = $vsupply - 0.05
alter vout dc = $&level
let level = $vsupply - 2.3
alter vpg dc = $&level
ac lin 1 100k 100k
let cgate_triode_pf = -imag(i(vpg))/(2*pi*100e3)*1e12
echo "cgate_triode_pf = $&cgate_triode_pf"
.endc
.end
