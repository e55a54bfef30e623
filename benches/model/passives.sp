hayloft-lna input network and output network two-ports

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* CONTROL
* MUTE comes from the control block, so the output network sees its active level.
ven en_drive 0 dc {vddd}
ren en_drive EN 1k
rmute_req MUTE_REQ 0 10k
xctrl VDDA VDDD 0 EN MUTE_REQ ENA PD PDB MUTE lna_ctrl

xl1 RFIN X lna_l1
xinput X MUTE VDDA 0 lna_input
xoutput OUT RFOUT 0 MUTE lna_output

* PORTS
vl1_a RFIN 0 dc 0 ac 0
vl1_b X 0 dc 0 ac 0
vout_a OUT 0 dc 0 ac 0
vout_b RFOUT 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach side a b
  alter vl1_$side acmag = 1
  alter vout_$side acmag = 1
  ac lin 14 0.2e9 2.8e9
  wrdata passive_$side i(vl1_a) i(vl1_b) i(vout_a) i(vout_b)
  alter vl1_$side acmag = 0
  alter vout_$side acmag = 0
end
.endc
.end
