.subckt lna_bias VDDA VSS PD PDB VBN1 VBN2 VBN3 BIAS_OK

* CONSTANT-GM CORE
* The resistor sits in the PMOS source so that the tight branch at 1.62 V holds one
* PMOS VSG and one NMOS VDSAT only, not the resistor drop as well.
xmn1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; diode, 10 uA, long and large for matching to the mirrors
xmn2 NC NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 1:1 with xmn1
xmn2c PB VC NC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode, holds the drain of xmn2 at 0.23 to 0.45 V whatever VDDA
xmp1 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; diode, VSG of 1.22 V at ss_cold
xmp2 NB PB SP VDDA sky130_fd_pr__pfet_01v8 w=128 l=2 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 ; K = 4, IR = VSG1 - VSG2 sets 10 uA
xrs VDDA SP VSS sky130_fd_pr__res_high_po w=1 l=21.5 ; 10.1 uA at tt, 7.0 at ss_cold, 14.3 at ff_hot

* CASCODE BIAS
xmpc VC PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a quarter of xmp1, 2.5 uA
xmcb VC VC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; dense diode, VC sits 0.33 to 0.59 V above NB

* REFERENCE MIRRORS
xmnt MC NB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 ; 10 x xmn1, 100 uA that the sensed replica current must match
xmntc M VC MC VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 ; cascode, M follows VDDA and MC must not
xmnl VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 2 x xmn1, load of the driver

* STAGE REPLICA
* A 1/4.5 copy of the matching stage, sized so that its mismatch keeps the sigma of S21
* under 0.6 dB over the ss_cold samples. Its drain T sits where the stage drains sit at every
* supply, and the loop holds its NMOS at the mirrored reference current.
xmpr T GR VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; stage PMOS copy, 12.5 uA/um at tt
xrgr GR T VSS sky130_fd_pr__res_high_po_0p35 l=2 ; self-bias to its own drain, as in the stages
xmnr T VB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; stage NMOS copy, 25 uA/um at tt

* LOOP
* M rises when the sensed replica current exceeds the mirror, and xmcs then lowers VB.
xmpm M GR VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; senses a quarter of the replica current
xmcs VB M VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; VSG close to that of xmpr, so xmpm sees the VSD of xmpr
xcm M VDDA sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; 6.3 pF, dominant pole
xrv1 VB VBN1 VSS sky130_fd_pr__res_high_po_0p35 l=2 ; keeps the stage gates apart at RF
xrv2 VB VBN2 VSS sky130_fd_pr__res_high_po_0p35 l=2
xrv3 VB VBN3 VSS sky130_fd_pr__res_high_po_0p35 l=2

* START-UP
xms PB ST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, so it only injects current and cannot clamp PB while the loop regenerates
xmsp ST PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 4.1 uA pull-up at tt, off in power-down, since 1.1 uA delayed ready by 0.25 us at ss_cold
xmsn ST NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; copy of xmn1, pulls ST down against xmsp once started
xmsd ST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds xms off in power-down

* POWER-DOWN SWITCHES
xpdp PB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; turns every PMOS mirror off
xpdn NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns every NMOS mirror off
xpdv VB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VB and every stage NMOS gate to VSS
xpdm M PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the driver off against xpdv
xpdg GR PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica and sense PMOS off

* STARTED FLAG
* A fixed pull-up works against a copy of the reference, so OKB falls once the reference
* has passed 30 to 42% of its final current.
xokp OKB VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; fixed pull-up, 3.8 uA at tt
xokn OKB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; copy of xmn1
xokip BIAS_OK OKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one standard-cell input, L = 0.25 cuts its ff_hot leakage in power-down from 0.1 uA to 10 pA
xokin BIAS_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives one standard-cell input

.ends lna_bias
