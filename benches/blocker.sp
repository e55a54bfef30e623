hayloft-lna recovery after a 1 us, 0 dBm blocker at 2.45 GHz

.include $ROOT/cells/lna_analog.spice

* EN at 100 ns, idle currents over 1.7 to 1.9 us, blocker over 2 to 3 us, gain tones after
.param ten=100n
.param tblock=2u
.param tblock_end=3u
.param ttone_before=1.9u
.param ttone_before_end=1.95u
.param ttone_after=4.5u
.param tstop=4.55u
* 0 dBm available from 50 ohm is 0.6325 V peak of EMF, and -45 dBm is 3.556 mV
.param blocker=0.6325
.param tone=3.556m

* SUPPLIES
vdda vdda 0 {vdd}
vsense1 vdda vdd1 0
vsense2 vdda vdd2 0
vsense3 vdda vdd3 0
vddd vddd 0 {vddd}

* CONTROL
ven en_source 0 pwl(0 0 {ten} 0 {ten+0.2n} {vddd})
ren en_source en 100
rmute mute_req 0 1k

* RF SOURCE AND LOAD
* Each burst is a sine cancelled by its negative a whole number of periods later.
vblock_on rf_emf rf_1 0 sin(0 {blocker} 2.45G {tblock})
vblock_off rf_1 rf_2 0 sin(0 {-blocker} 2.45G {tblock_end})
vtone_on rf_2 rf_3 0 sin(0 {tone} 2.4G {ttone_before})
vtone_off rf_3 rf_4 0 sin(0 {-tone} 2.4G {ttone_before_end})
vtone_after rf_4 0 0 sin(0 {tone} 2.4G {ttone_after})
rsource rf_emf rf_block 50
cblock rf_block rfin 22p
rload rfout 0 50

xlna rfin rfout en mute_req ena bias_ok vdda vddd vdd1 vdd2 vdd3 0 lna_analog
cena ena 0 5f

* Plain trapezoidal steps carry the last RF current on after the blocker as a point-to-point
* swing of up to 4 mA in the sense currents, which a mean over a few nanoseconds does not
* remove. A little damping clears it within about 20 ns. It reads the gain about 0.8 dB low,
* the same before and after the blocker.
.options xmu=0.45
.tran 0.1n {tstop} 0 1n
.save i(vsense1) i(vsense2) i(vsense3) v(rf_emf) v(rfout) v(bias_ok)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata blocker_wave.txt i(vsense1) i(vsense2) i(vsense3) v(rf_emf) v(rfout) v(bias_ok)
.endc
.end
