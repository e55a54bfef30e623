hayloft-lna two-tone intermodulation at 2.4 GHz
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
* Two tones 5 MHz apart in series behind 50 ohm, so that every product repeats in 200 ns.
vtone1 port1 tone2 dc 0 sin(0 0 2.400e9)
vtone2 tone2 0 dc 0 sin(0 0 2.405e9)
rport1 port1 RFIN 50
rport2 0 RFOUT 50

xlna RFIN RFOUT EN MUTE_REQ ENA BIAS_OK VDDA VDDD VDD1 VDD2 VDD3 0 lna_analog

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-5
* Tone amplitudes for -45, -40 and -35 dBm available from the source, each tone.
foreach amplitude 3.5566e-3 6.3246e-3 11.247e-3
  alter @vtone1[sin] = [ 0 $amplitude 2.400e9 ]
  alter @vtone2[sin] = [ 0 $amplitude 2.405e9 ]
  tran 10p 220n 0 10p
  wrdata two_tone_$amplitude v(rfin) v(rfout)
end
.endc
.end
