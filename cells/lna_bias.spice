.subckt lna_bias VDDA VSS PD PDB VBN1 VBN2 VBN3 BIAS_OK

* CONSTANT-GM CORE
* The resistor sits in the PMOS source so that the tight branch at 1.62 V holds one
* PMOS VSG and one NMOS VDSAT only, not the resistor drop as well.
xmn1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode, 10 uA, long L for matching to xmn2
xmn2 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 with xmn1
xmp1 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=20.32 ps=30.48 ; diode, 10 uA, wide to hold VSG to 1.22 V at ss_cold
xmp2 NB PB SP VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=73.28 ps=82.44 ; K = 4, IR = VSG1 - VSG2 sets 10 uA
xrs VDDA SP VSS sky130_fd_pr__res_high_po w=1 l=22 ; 7.4 kohm, 10 uA at tt

* MIRROR OUTPUTS
xmo1 VBN1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=183.2 ps=192.36 ; 10 x xmp1, 100 uA
xmo2 VBN2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=183.2 ps=192.36 ; 10 x xmp1, 100 uA
xmo3 VBN3 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=183.2 ps=192.36 ; 10 x xmp1, 100 uA
xd1 VBN1 VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.18 pd=4.6 ps=9.18 ; 25 uA/um, the stage L and finger width, 0.6 um2 of gate
xd2 VBN2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.18 pd=4.6 ps=9.18 ; 25 uA/um, the stage L and finger width, 0.6 um2 of gate
xd3 VBN3 VBN3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.18 pd=4.6 ps=9.18 ; 25 uA/um, the stage L and finger width, 0.6 um2 of gate

* START-UP
xms PB ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, so it only injects current and cannot clamp PB while the loop regenerates
xmsp ST PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 1.1 uA pull-up at tt, off in power-down
xmsn ST NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xmn1, sinks 10 uA against 1.1 uA once started
xmsd ST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds xms off in power-down

* POWER-DOWN SWITCHES
xpdp PB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; turns every PMOS mirror off
xpdn NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns every NMOS mirror off
xpd1 VBN1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VBN1 to VSS
xpd2 VBN2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VBN2 to VSS
xpd3 VBN3 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VBN3 to VSS

* STARTED FLAG
* A fixed pull-up works against a copy of the reference, so OKB falls once the reference
* has passed 30 to 42% of its final current (2.1 uA of 6.9 uA at ss_cold, 5.9 of 14 at ff_hot).
xokp OKB VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; fixed pull-up, 3.8 uA at tt
xokn OKB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xmn1
xokip BIAS_OK OKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one standard-cell input, L = 0.25 cuts its ff_hot leakage in power-down from 0.1 uA to 10 pA
xokin BIAS_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives one standard-cell input

* ESTIMATED WIRE LOADS
cwire_pb PB VSS 20f
cwire_nb NB VSS 10f
cwire_vbn1 VBN1 VSS 10f
cwire_vbn2 VBN2 VSS 10f
cwire_vbn3 VBN3 VSS 10f
cwire_bias_ok BIAS_OK VSS 20f

.ends lna_bias
