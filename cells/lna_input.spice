.subckt lna_input X MUTE VDDA VSS

* GATE BUFFER
* The shunt gate has its own buffer so that RF on MUTE, which the output shunt's
* gate-drain capacitance couples in from RFOUT, cannot reach X through this gate.
xbfp1 MUTEB MUTE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in power-down, so L = 0.25
xbfn1 MUTEB MUTE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbfp2 MUTEG MUTEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbfn2 MUTEG MUTEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* INPUT MUTE SHUNT
* X sits at 0 V behind the coupling capacitors, so the shunt takes the full VDDA as VGS
* and moves no bias when it opens or closes.
* The gate is fed through rgx so that it floats at RF. When the shunt is open its gate then
* follows X by about half, and a 0 dBm blocker does not turn it on at the negative peaks
* and pump X, which a gate held at AC ground did at ss_hot.
xrgx MUTEG MUTEX VSS sky130_fd_pr__res_high_po_0p35 l=100 ; 100 k, far above the 0.2 pF gate down to 0.1 GHz, about 20 ns to switch
xmmutex X MUTEX VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 ; 7.6 ohm at tt and 11 ohm at ss_hot against the 50 ohm source and L1

* ESTIMATED WIRE LOADS
cwire_x X VSS 10f
cwire_muteg MUTEG VSS 5f
cwire_muteb MUTEB VSS 5f

.ends lna_input
