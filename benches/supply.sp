hayloft-lna stage currents at both ends of the VDDA range

.include $ROOT/cells/lna_analog.spice

* EN at 100 ns at the corner's supply, VDDA moves to 1.62 V over 1 to 1.1 us and ramps to 1.98 V
* over 3 to 4 us
.param ten=100n
.param tlow=1u
.param tlow_end=1.1u
.param tramp=3u
.param tramp_end=4u
.param tstop=5u
.param low=1.62
.param high=1.98

* SUPPLIES
vdda VDDA 0 pwl(0 {vdd} {tlow} {vdd} {tlow_end} {low} {tramp} {low} {tramp_end} {high})
vddd VDDD 0 {vddd}
vdd1 VDDA VDD1 0
vdd2 VDDA VDD2 0
vdd3 VDDA VDD3 0

* CONTROL INPUTS
ven en_drive 0 pwl(0 0 {ten} 0 {ten+0.2n} {vddd})
ren en_drive EN 100
rmute_req MUTE_REQ 0 10k

* PORTS
rport1 RFIN 0 50
rport2 RFOUT 0 50

xlna RFIN RFOUT EN MUTE_REQ ENA BIAS_OK VDDA VDDD VDD1 VDD2 VDD3 0 lna_analog

.tran 0.1n {tstop} 0 1n
.save i(vdd1) i(vdd2) i(vdd3)

.control
set num_threads=1
run

* Each end is read over the last 200 ns before the ramp and before the stop.
meas tran low1 avg i(vdd1) from=2.8u to=3u
meas tran low2 avg i(vdd2) from=2.8u to=3u
meas tran low3 avg i(vdd3) from=2.8u to=3u
meas tran high1 avg i(vdd1) from=4.8u to=5u
meas tran high2 avg i(vdd2) from=4.8u to=5u
meas tran high3 avg i(vdd3) from=4.8u to=5u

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
