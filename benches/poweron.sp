hayloft-lna power-on with EN tied to VDDD and both supplies ramping over 1 ms

.include $ROOT/cells/lna_analog.spice
.include $ROOT/build/rtl/lna_wake_seq.spice

* SUPPLIES
vdda vdda 0 pwl(0 0 1m {vdd})
vsense1 vdda vdd1 0
vsense2 vdda vdd2 0
vsense3 vdda vdd3 0
vddd vddd 0 pwl(0 0 1m {vddd})

* ENABLE AND CLOCK
* The clock starts once VDDD is up, as a crystal oscillator's would, so the sequencer
* cannot count during the ramp and its state at ready shows whether it was reset.
ren vddd en 100
vclk clock_source 0 pulse(0 {vddd} 1.0001m 0.5n 0.5n 15.125n 31.25n)
rclk clock_source clk 50

* RF PORTS, QUIET
rsource rfin_source rfin 50
vquiet rfin_source 0 0
rload rfout 0 50

xlna rfin rfout en mute_req ena bias_ok vdda vddd vdd1 vdd2 vdd3 0 lna_analog
xseq clk ena bias_ok mute_req ready vddd 0 lna_wake_seq
cready ready 0 5f

* The ramp needs a large maximum step, under which the default truncation tolerance lets
* the flip-flops miscount once the clock runs. A tolerance of 1 keeps the count exact.
.option trtol=1
.tran 0.1n 1.0025m 0 1u
.save v(clk) v(ready) i(vsense1) i(vsense2) i(vsense3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata poweron_wave.txt v(clk) v(ready) i(vsense1) i(vsense2) i(vsense3)
.endc
.end
