hayloft-lna two-tone intermodulation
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
* Two tones in series behind 50 ohm, each of EMF $AMPLITUDE.
vtone1 port1 tone2 dc 0 sin(0 $AMPLITUDE $FIRST)
vtone2 tone2 0 dc 0 sin(0 $AMPLITUDE $SECOND)
rport1 port1 RFIN 50
rport2 0 RFOUT 50

xlna RFIN RFOUT EN MUTE_REQ ENA BIAS_OK VDDA VDDD VDD1 VDD2 VDD3 0 lna_analog

.control
set wr_singlescale
set wr_vecnames
* A reltol of 1e-4 on a fixed largest step reads IM3 at -45 dBm closer to a run at 1e-6
* than 1e-5 does, whose own step control adds a floor of about 0.1 dB.
option reltol=1e-4 klu
save v(rfout)
tran $STEP $STOP 0 $STEP
wrdata $OUTPUT v(rfout)
.endc
.end
