hayloft-lna S-parameters with the output muted while enabled
.include $ROOT/cells/lna_analog.spice

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vdd1 VDDA VDD1 0
vdd2 VDDA VDD2 0
vdd3 VDDA VDD3 0

* CONTROL INPUTS
* EN high and MUTE_REQ high is the state that the sequencer holds from enable to its
* 32nd count. MUTE_REQ is dropped later in the deck for the unmuted reference run.
ven en_drive 0 dc {vddd}
ren en_drive EN 1k
vmute_req mute_drive 0 dc {vddd}
rmute_req mute_drive MUTE_REQ 1k

* PORTS
vport1 port1 0 dc 0 ac 0
rport1 port1 RFIN 50 noisy=0
vport2 port2 0 dc 0 ac 0
rport2 port2 RFOUT 50 noisy=0

xlna RFIN RFOUT EN MUTE_REQ ENA BIAS_OK VDDA VDDD VDD1 VDD2 VDD3 0 lna_analog

.control
set wr_singlescale
set wr_vecnames

* MUTED
op
let mute_v = v(xlna.mute)
let vdda_v = v(vdda)
echo "mute_v $&mute_v vdda_v $&vdda_v" > muted_state.txt
alter vport1 acmag = 1
ac lin 69 0.8e9 2.5e9
wrdata muted_port1.txt v(rfin) v(rfout)
alter vport1 acmag = 0
alter vport2 acmag = 1
ac lin 69 0.8e9 2.5e9
wrdata muted_port2.txt v(rfin) v(rfout)

* UNMUTED REFERENCE
alter vmute_req dc = 0
op
let mute_v = v(xlna.mute)
let vdda_v = v(vdda)
echo "mute_v $&mute_v vdda_v $&vdda_v" > open_state.txt
alter vport2 acmag = 0
alter vport1 acmag = 1
ac lin 69 0.8e9 2.5e9
wrdata open_port1.txt v(rfin) v(rfout)
alter vport1 acmag = 0
alter vport2 acmag = 1
ac lin 69 0.8e9 2.5e9
wrdata open_port2.txt v(rfin) v(rfout)
.endc
.end
