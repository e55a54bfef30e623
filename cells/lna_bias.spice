.subckt lna_bias VDDA VSS PD PDB VBN1 VBN2 VBN3 BIAS_OK

* CONSTANT-GM CORE
* The resistor sits in the PMOS source so that the tight branch at 1.62 V holds one
* PMOS VSG and one NMOS VDSAT only, not the resistor drop as well.
xmn1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode, 10 uA, long L for matching to xmn2
xmn2 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 with xmn1
xmp1 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=20.32 ps=30.48 ; diode, 10 uA, wide to hold VSG to 1.22 V at ss_cold
xmp2 NB PB SP VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=73.28 ps=82.44 ; K = 4, IR = VSG1 - VSG2 sets 10 uA
xrs VDDA SP VSS sky130_fd_pr__res_high_po w=1 l=22 ; 7.4 kohm, 10 uA at tt

* REFERENCE MIRRORS
xmnt M NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=2.9 as=3.48 pd=22.9 ps=27.48 ; 5 x xmn1, 50 uA against the sense PMOS
xmnl VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; 2 x xmn1, 20 uA load of the driver

* STAGE REPLICA
xmpr T GR VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; stage PMOS copy, 12.5 uA/um
xrgr GR T VSS sky130_fd_pr__res_high_po_0p35 l=2 ; self-bias as in the stages
xmnr T VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.18 pd=4.6 ps=9.18 ; stage NMOS copy, 25 uA/um

* SENSE AND DRIVER
xmpm M GR VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of xmpr
xmcs VB M VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=3 ad=1.74 as=2.32 pd=13.16 ps=17.48 ; sits M at the level of T
xcm M VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; dominant pole
xrv1 VB VBN1 VSS sky130_fd_pr__res_high_po_0p35 l=2 ; keeps the stages apart at RF
xrv2 VB VBN2 VSS sky130_fd_pr__res_high_po_0p35 l=2
xrv3 VB VBN3 VSS sky130_fd_pr__res_high_po_0p35 l=2

* START-UP
xms PB ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, so it only injects current and cannot clamp PB while the loop regenerates
xmsp ST PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 1.1 uA pull-up at tt, off in power-down
xmsn ST NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xmn1, sinks 10 uA against 1.1 uA once started
xmsd ST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds xms off in power-down

* POWER-DOWN SWITCHES
xpdp PB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; turns every PMOS mirror off
xpdn NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns every NMOS mirror off
xpdv VB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VB to VSS
xpdm M PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; driver off
xpdg GR PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica off

* STARTED FLAG
* A fixed pull-up works against a copy of the reference, so OKB falls once the reference
* has passed 30 to 42% of its final current (2.1 uA of 6.9 uA at ss_cold, 5.9 of 14 at ff_hot).
xokp OKB VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; fixed pull-up, 3.8 uA at tt
xokn OKB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xmn1
xokip BIAS_OK OKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one standard-cell input, L = 0.25 cuts its ff_hot leakage in power-down from 0.1 uA to 10 pA
xokin BIAS_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives one standard-cell input

.ends lna_bias
