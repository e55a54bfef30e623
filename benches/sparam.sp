hayloft-lna two-port S-parameters, noise and cancellation
.include $ROOT/cells/lna_analog.spice

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vdd1 VDDA VDD1 0
vdd2 VDDA VDD2 0
vdd3 VDDA VDD3 0

* CONTROL INPUTS
* EN is held high by a DC level, which is all that the AC and noise runs need.
ven en_drive 0 dc {vddd}
ren en_drive EN 1k
* The sequencer is not part of this testbench, so MUTE_REQ is held low.
rmute_req MUTE_REQ 0 10k

* PORTS
vport1 port1 0 dc 0 ac 0
rport1 port1 RFIN 50 noisy=0
vport2 port2 0 dc 0 ac 0
rport2 port2 RFOUT 50 noisy=0

xlna RFIN RFOUT EN MUTE_REQ ENA BIAS_OK VDDA VDDD VDD1 VDD2 VDD3 0 lna_analog

* CANCELLATION PROBES
* Both stay idle in the S-parameter and noise runs (zero AC and 1 aF).
iinject 0 xlna.y dc 0 ac 0
cground xlna.w 0 1e-18

.control
set wr_singlescale
set wr_vecnames
set sqrnoise

* STAGE CURRENTS
op
let stage1_ma = i(vdd1) * 1e3
let stage2_ma = i(vdd2) * 1e3
let stage3_ma = i(vdd3) * 1e3
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "stage3_ma = $&stage3_ma"

* PORT 1 DRIVEN
alter vport1 acmag = 1
ac dec 100 1e8 1e10
wrdata port1.txt v(rfin) v(rfout) v(xlna.x) v(xlna.y) v(xlna.w)

* PORT 2 DRIVEN
alter vport1 acmag = 0
alter vport2 acmag = 1
ac dec 100 1e8 1e10
wrdata port2.txt v(rfin) v(rfout)

* CURRENT INJECTED AT Y
alter vport2 acmag = 0
alter iinject acmag = 1
ac lin 18 0.8e9 2.5e9
wrdata inject.txt v(xlna.out)

* SAME, W HELD AT AC GROUND
alter cground capacitance = 1e-6
ac lin 18 0.8e9 2.5e9
wrdata inject_wgnd.txt v(xlna.out)

* NOISE
alter cground capacitance = 1e-18
alter iinject acmag = 0
alter vport1 acmag = 1
* The trailing 1 keeps each device's output spectrum, and those spectra sit in the
* plot before the integrated totals that noise leaves current.
noise v(rfout) vport1 lin 35 0.8e9 2.5e9 1
setplot previous
wrdata noise.txt all

* WIDE NOISE FIGURE
noise v(rfout) vport1 dec 20 1e8 1e10
setplot previous
wrdata noise_wide.txt inoise_spectrum
.endc
.end
