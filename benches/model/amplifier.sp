hayloft-lna S21, S11 and noise figure at 2.4 GHz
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
vport1 port1 0 dc 0 ac 1
rport1 port1 RFIN 50 noisy=0
rport2 0 RFOUT 50 noisy=0

xlna RFIN RFOUT EN MUTE_REQ ENA BIAS_OK VDDA VDDD VDD1 VDD2 VDD3 0 lna_analog

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
ac lin 3 2.3e9 2.5e9
wrdata amplifier v(rfin) v(rfout)
noise v(rfout) vport1 lin 3 2.3e9 2.5e9
setplot previous
wrdata amplifier_noise inoise_spectrum
.endc
.end
