.subckt lna_output OUT RFOUT VSS MUTE
xco OUT RFOUT sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; CO = 9.8 pF, 160 ohm at 0.1 GHz, large so that S22 and mu hold at the low end
xmmute RFOUT MUTE VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; 13 ohm at tt and 19 ohm at ss_hot, about 45 fF when off; wider costs S22 at ss_hot
* OUTPUT TERMINATION
* RF2 alone leaves R_out near 150 ohm, because gm6 times the resistance at W is only about 5.
* The shunt sits at RFOUT, which carries no DC behind CO, so it draws no supply current
* and also holds RFOUT at 0 V.
xrt RFOUT VSS sky130_fd_pr__res_generic_po w=1 l=2.5 ; 128 ohm, S22 below -8 dB at every corner for about 2.3 dB of S21
.ends lna_output
