hayloft-lna stage currents under supply ripple and a 180 mV supply step

.include $ROOT/cells/lna_analog.spice

* EN at 100 ns, idle currents over 1.8 to 2 us, then 10 mV of ripple at 1, 10 and 100 MHz
* in turn from 2 us to 6 us, then VDDA steps up by 180 mV at 6.5 us and back at 8 us
.param ten=100n
.param ripple=10m
.param t1m=2u
.param t10m=5u
.param t100m=5.6u
.param t100m_end=6u
.param tup=6.5u
.param tdown=8u
.param tstop=9.5u
.param step=0.18
.param edge=1n

* SUPPLIES
* Each ripple burst is a sine cancelled by its negative a whole number of periods later.
vstep vdda_step 0 pwl(0 {vdd} {tup} {vdd} {tup+edge} {vdd+step} {tdown} {vdd+step} {tdown+edge} {vdd})
vripple1_on vdda_1 vdda_step 0 sin(0 {ripple} 1meg {t1m})
vripple1_off vdda_2 vdda_1 0 sin(0 {-ripple} 1meg {t10m})
vripple10_on vdda_3 vdda_2 0 sin(0 {ripple} 10meg {t10m})
vripple10_off vdda_4 vdda_3 0 sin(0 {-ripple} 10meg {t100m})
vripple100_on vdda_5 vdda_4 0 sin(0 {ripple} 100meg {t100m})
vripple100_off vdda vdda_5 0 sin(0 {-ripple} 100meg {t100m_end})
vsense1 vdda vdd1 0
vsense2 vdda vdd2 0
vsense3 vdda vdd3 0
vddd vddd 0 {vddd}

* CONTROL
ven en_source 0 pwl(0 0 {ten} 0 {ten+0.2n} {vddd})
ren en_source en 100
rmute mute_req 0 1k

* RF PORTS, QUIET
rsource rfin_source rfin 50
vquiet rfin_source 0 0
rload rfout 0 50

xlna rfin rfout en mute_req ena bias_ok vdda vddd vdd1 vdd2 vdd3 0 lna_analog
cena ena 0 5f

.tran 0.1n {tstop} 0 0.2n
.save v(vdda) i(vsense1) i(vsense2) i(vsense3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ripple_wave.txt v(vdda) i(vsense1) i(vsense2) i(vsense3)
.endc
.end
