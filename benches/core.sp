hayloft-lna core alone, two-port stability between X and OUT
.include $ROOT/cells/lna_bias.spice

* SUPPLIES
vdda VDDA 0 {vdd}
vdd1 VDDA VDD1 0
vdd2 VDDA VDD2 0
vdd3 VDDA VDD3 0

* CONTROL INPUTS
vpd PD 0 0
vpdb PDB 0 {vdd}

xbias VDDA 0 PD PDB VBN1 VBN2 VBN3 BIAS_OK lna_bias
xcore VDD1 VDD2 VDD3 0 X Y W OUT VBN1 VBN2 VBN3 PD PDB lna_core

* PORTS
* The 1 uF blocks keep the 50 ohm ports off the bias at X and OUT.
vport1 port1 0 dc 0 ac 0
rport1 port1 RFIN 50 noisy=0
cblock1 RFIN X 1u
vport2 port2 0 dc 0 ac 0
rport2 port2 RFOUT 50 noisy=0
cblock2 RFOUT OUT 1u

.control
set wr_singlescale
set wr_vecnames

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
wrdata port1.txt v(rfin) v(rfout)

* PORT 2 DRIVEN
alter vport1 acmag = 0
alter vport2 acmag = 1
ac dec 100 1e8 1e10
wrdata port2.txt v(rfin) v(rfout)
.endc
.end
