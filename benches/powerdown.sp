hayloft-lna power-down current with the clock running

.include $ROOT/cells/lna_analog.spice
.include $ROOT/build/rtl/lna_wake_seq.spice

* SUPPLIES
vdda vdda 0 {vdd}
vsense1 vdda vdd1 0
vsense2 vdda vdd2 0
vsense3 vdda vdd3 0
vddd vddd 0 {vddd}

* ENABLE LOW, CLOCK RUNNING
ven en_source 0 0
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

* Averaged over 16 whole clock periods after 0.25 us. The operating point is already the
* power-down state. A step above 0.05 ns under-integrates the clock gate's charge spikes and
* reads about 20% low.
.tran 0.04n 0.75u 0 0.04n
.save i(vdda) i(vddd)

.control
set num_threads=1
run
meas tran idda avg i(vdda) from=0.25u to=0.75u
meas tran iddd avg i(vddd) from=0.25u to=0.75u
let total = -(idda + iddd) * 1e6
echo "idd_ua = $&total"
.endc
.end
