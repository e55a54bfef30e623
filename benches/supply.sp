hayloft-lna stage currents at both ends of the VDDA range
.include $ROOT/cells/lna_analog.spice

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vdd1 VDDA VDD1 0
vdd2 VDDA VDD2 0
vdd3 VDDA VDD3 0

* CONTROL INPUTS
ven en_drive 0 dc {vddd}
ren en_drive EN 1k
rmute_req MUTE_REQ 0 10k

* PORTS
rport1 RFIN 0 50
rport2 RFOUT 0 50

xlna RFIN RFOUT EN MUTE_REQ ENA BIAS_OK VDDA VDDD VDD1 VDD2 VDD3 0 lna_analog

.control
* LOW END OF THE RANGE
alter vdda dc = 1.62
op
* Each op writes a new plot, so the low-end currents are carried over as variables.
let low1 = i(vdd1)
let low2 = i(vdd2)
let low3 = i(vdd3)
set low1 = $&low1
set low2 = $&low2
set low3 = $&low3

* HIGH END OF THE RANGE
alter vdda dc = 1.98
op
let low1 = $low1
let low2 = $low2
let low3 = $low3
let high1 = i(vdd1)
let high2 = i(vdd2)
let high3 = i(vdd3)

* Each change is read against the current at 1.98 V, whichever way it goes.
let change1 = 100 * abs(high1 - low1) / high1
let change2 = 100 * abs(high2 - low2) / high2
let change3 = 100 * abs(high3 - low3) / high3
let low1_ma = low1 * 1e3
let low2_ma = low2 * 1e3
let low3_ma = low3 * 1e3
let high1_ma = high1 * 1e3
let high2_ma = high2 * 1e3
let high3_ma = high3 * 1e3
echo "stage1_low_ma = $&low1_ma"
echo "stage2_low_ma = $&low2_ma"
echo "stage3_low_ma = $&low3_ma"
echo "stage1_high_ma = $&high1_ma"
echo "stage2_high_ma = $&high2_ma"
echo "stage3_high_ma = $&high3_ma"
echo "stage1_change_pct = $&change1"
echo "stage2_change_pct = $&change2"
echo "stage3_change_pct = $&change3"
.endc
.end
