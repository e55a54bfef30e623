.subckt lna_analog RFIN RFOUT EN MUTE_REQ ENA BIAS_OK VDDA VDDD VDD1 VDD2 VDD3 VSS

* CONTROL AND BIAS
xctrl VDDA VDDD VSS EN MUTE_REQ ENA PD PDB MUTE lna_ctrl
xbias VDDA VSS PD PDB VBN1 VBN2 VBN3 BIAS_OK lna_bias

* SIGNAL PATH
xl1 RFIN X lna_l1
xinput VDD1 VSS X Y VBN1 PD PDB lna_input
xcancel VDD2 VSS X W VBN2 PD PDB lna_cancel
xcombine VDD3 VSS Y W OUT VBN3 PD PDB lna_combine
xoutput OUT RFOUT VSS MUTE lna_output

.ends lna_analog
