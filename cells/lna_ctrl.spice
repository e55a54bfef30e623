.subckt lna_ctrl VDDA VDDD VSS EN MUTE_REQ ENA PD PDB MUTE

* EN DEGLITCH
* Low pulses up to about 5 ns leave RC above the lower Schmitt threshold (1.47 V at tt).
xrf EN RC VSS sky130_fd_pr__res_high_po w=0.35 l=39 ; 39 kohm, tau about 25 ns with cf and the POR gates
xcf RC VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; about 0.5 pF

* SCHMITT TRIGGER
* The input PMOS are long so that a 1.62 V EN high with VDDA at 1.98 V leaves them off.
xstp1 STP RC VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VTH above 0.9 V keeps 0.36 V crossings off
xstp2 SB RC STP VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xstp1
xstn2 SB RC STN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down stack
xstn1 STN RC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down stack
xstfp STP SB VSS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lower threshold feedback, off in power-down
xstfn STN SB VDDA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; upper threshold feedback

* POWER-ON RESET
* PORB is pulled up by a resistor, not a PMOS, so that it is already high while VDDA is
* still below the PMOS thresholds. The stack releases it once VDDA and VDDD each exceed
* an NMOS diode drop plus a stack VGS (1.15 V at tt, 1.37 V at ss_cold, 0.86 V at ff_hot).
* The diodes and the upper stack are wide so that they run below threshold. This keeps
* the release 0.25 V under the lowest supply at ss_cold, and above the 0.64 V of VDDD at
* which the sequencer still counts at ff_hot.
* The filtered enable gates every path to VSS, so the detector draws nothing in
* power-down and an EN glitch cannot reach PORB.
* The pull-downs are two L = 10 devices in series because a single L = 20 nfet fails
* its operating point at 0 V in the ss models.
xpor VDDA PORB VSS sky130_fd_pr__res_high_po w=0.35 l=300 ; 300 kohm, 6 uA once released, sets the trip with the stack width
xpada VDDA VDDA DA VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=45.8 ps=54.96 ; VDDA detector diode, 0.07 uA/um
xpana1 DA RC DAM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 2.8 uA at tt with EN high
xpana2 DAM RC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpana1
xpadd VDDD VDDD DD VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=45.8 ps=54.96 ; VDDD detector diode, 0.07 uA/um
xpand1 DD RC DDM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 2.8 uA at tt with EN high
xpand2 DDM RC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpand1
xporna PORB DA POR1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=45.8 ps=54.96 ; stack, VDDA good
xpornd POR1 DD POR2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=45.8 ps=54.96 ; stack, VDDD good
xporne POR2 RC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 ; stack, off in power-down

* ENABLE AND POWER-DOWN BUFFERS
* Every PMOS that is off in power-down has L = 0.25, because at ff_hot a 0.15 um PMOS
* leaks about 0.1 uA per um and 0.25 um leaks 10 pA.
* ENA is a NOR of the filtered enable and PORB, which holds ENA low at low VDDA even
* where the Schmitt trigger cannot yet drive.
xenp1 ENP SB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 ; ENA pin and PD inverter, about 40 fF, off in power-down
xenp2 ENA PORB ENP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 ; as xenp1
xenn1 ENA SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xenp1
xenn2 ENA PORB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xenp1
xpdp PD ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 ; 1 pF in about 2 ns
xpdn PD ENA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 ; 1 pF in about 2 ns
xpdbp PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 ; 1 pF in about 3 ns, off in power-down
xpdbn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 ; 1 pF in about 2 ns

* MUTE
xmup1 MUP MUTE_REQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, takes a VDDD-level input
xmup2 MUB PD MUP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NOR2 series PMOS, off in power-down
xmun1 MUB MUTE_REQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; NOR2
xmun2 MUB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; NOR2
xmop MUTE MUB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 ; 60 um output shunt gate and the input shunt's buffer, about 0.12 pF
xmon MUTE MUB VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08 ; as xmop, and holds the shunt gate against RFOUT

* ESTIMATED WIRE LOADS
cwire_rc RC VSS 5f
cwire_sb SB VSS 5f
cwire_ena ENA VSS 10f
cwire_pd PD VSS 50f
cwire_pdb PDB VSS 50f
cwire_mute MUTE VSS 20f

.ends lna_ctrl
