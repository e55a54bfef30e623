hayloft-lna whole circuit with its sequencer: wake-up, bias settling and two-tone gain

.include $ROOT/cells/lna_analog.spice
.include $ROOT/build/rtl/lna_wake_seq.spice

* EN at 100 ns, final bias currents over 3.2 to 3.4 us, tones from 3.4 us
.param ten=100n
.param tfinal=3.2u
.param ttone=3.4u
.param tstop=3.43u
* -45 dBm available from 50 ohm is 1.778 mV peak across a matched load, so 3.556 mV of EMF
.param tone=3.556m

* SUPPLIES
vdda vdda 0 {vdd}
vsense1 vdda vdd1 0
vsense2 vdda vdd2 0
vsense3 vdda vdd3 0
vddd vddd 0 {vddd}

* ENABLE AND CLOCK
ven en_source 0 pwl(0 0 {ten} 0 {ten+0.2n} {vddd})
ren en_source en 100
vclk clock_source 0 pulse(0 {vddd} 5n 0.5n 0.5n 15.125n 31.25n)
rclk clock_source clk 50

* RF SOURCE AND LOAD
* The 22 pF series block is the largest DC block that the radio may place ahead of RFIN.
vtone1 rf_emf rf_mid 0 sin(0 {tone} 0.9G {ttone})
vtone2 rf_mid 0 0 sin(0 {tone} 2.4G {ttone})
rsource rf_emf rf_block 50
cblock rf_block rfin 22p
rload rfout 0 50

* DEVICE UNDER TEST
xlna rfin rfout en mute_req ena bias_ok vdda vddd vdd1 vdd2 vdd3 0 lna_analog
xseq clk ena bias_ok mute_req ready vddd 0 lna_wake_seq
cready ready 0 5f

.tran 0.1n {tstop} 0 1n
.save v(en) v(ready) i(vsense1) i(vsense2) i(vsense3) v(rf_emf) v(rfout) v(mute_req) v(xlna.mute)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata system_wave.txt v(en) v(ready) i(vsense1) i(vsense2) i(vsense3) v(rf_emf) v(rfout) v(mute_req) v(xlna.mute)
.endc
.end
