hayloft-lna time from EN low to the power-down current

.include $ROOT/cells/lna_analog.spice
.include $ROOT/build/rtl/lna_wake_seq.spice

* EN high at 100 ns, low at 2 us once ready has risen at every corner
.param ten=100n
.param toff=2u
.param tstop=3.5u

* SUPPLIES
vdda vdda 0 {vdd}
vsense1 vdda vdd1 0
vsense2 vdda vdd2 0
vsense3 vdda vdd3 0
vddd vddd 0 {vddd}

* ENABLE AND CLOCK
ven en_source 0 pwl(0 0 {ten} 0 {ten+0.2n} {vddd} {toff} {vddd} {toff+0.2n} 0)
ren en_source en 100
vclk clock_source 0 pulse(0 {vddd} 5n 0.5n 0.5n 15.125n 31.25n)
rclk clock_source clk 50

* RF PORTS, QUIET
rsource rfin_source rfin 50
vquiet rfin_source 0 0
rload rfout 0 50

xlna rfin rfout en mute_req ena bias_ok vdda vddd vdd1 vdd2 vdd3 0 lna_analog
xseq clk ena bias_ok mute_req ready vddd 0 lna_wake_seq
cready ready 0 5f

.tran 0.1n {tstop} 0 1n
.save v(en) i(vdda) i(vddd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata shutdown_wave.txt v(en) i(vdda) i(vddd)
.endc
.end
