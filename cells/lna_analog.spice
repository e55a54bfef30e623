.subckt lna_analog RFIN RFOUT EN MUTE_REQ ENA BIAS_OK VDDA VDDD VDD1 VDD2 VDD3 VSS

* CONTROL AND BIAS
xctrl VDDA VDDD VSS EN MUTE_REQ ENA PD PDB MUTE lna_ctrl
xbias VDDA VSS PD PDB VBN1 VBN2 VBN3 BIAS_OK lna_bias

* SIGNAL PATH
xl1 RFIN X lna_l1
xinput X MUTE VDDA VSS lna_input
xcore VDD1 VDD2 VDD3 VSS X Y W OUT VBN1 VBN2 VBN3 PD PDB lna_core
xoutput OUT RFOUT VSS MUTE lna_output

.ends lna_analog
