lna_bias alone, start-up after supply ramps and an enable edge, against a started copy
.include $ROOT/cells/lna_bias.spice

* The bias cell with the stages' gate networks, as in the startup bench. Each stage gate
* is its bias resistor (50 kohm) into 2 pF of coupling and gate capacitance, and a 2 um
* stage NMOS on that gate, whose drain current is read as the delivered bias. PD and PDB
* come from ideal CMOS levels on VDDA through 1 kohm, the output resistance of the
* lna_ctrl buffers, into the 1 pF of the stage switches.
.subckt bias_copy VDDA VSS PD_SRC PDB_SRC IREF BIAS_OK
xbias VDDA VSS PD PDB VBN1 VBN2 VBN3 BIAS_OK lna_bias
rpd PD_SRC PD 1k
rpdb PDB_SRC PDB 1k
cpd PD VSS 1p
cpdb PDB VSS 1p
xrb1 VBN1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb2 VBN2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3 VBN3 G3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xcg1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcg2 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcg3 G3 VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xs1 IREF G1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs2 IREF G2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs3 IREF G3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cok BIAS_OK VSS 5f
.ends bias_copy

* FAST RAMP, 1 US
* Enabled throughout, so PDB follows VDDA up and PD stays low.
vfa fa_src 0 pwl(0 0 1u {vdd})
rfa fa_src fa 1
vfi fa fi 0
bfpdb fpdb 0 v=v(fa)
vfpd fpd 0 0
xfast fa 0 fpd fpdb fi fok bias_copy

* SLOW RAMP, 1 MS
vsa sa_src 0 pwl(0 0 1m {vdd})
rsa sa_src sa 1
vsi sa si 0
bspdb spdb 0 v=v(sa)
vspd spd 0 0
xslow sa 0 spd spdb si sok bias_copy

* ENABLE EDGE, SUPPLY UP
* Power-down until 20 us, then PD falls and PDB rises in 2 ns.
vea ea_src 0 {vdd}
rea ea_src ea 1
vei ea ei 0
ven en 0 pwl(0 0 20u 0 20.002u 1)
bepd epd 0 v=v(ea)*(1-v(en))
bepdb epdb 0 v=v(ea)*v(en)
xedge ea 0 epd epdb ei eok bias_copy

* STARTED COPY
vra ra_src 0 {vdd}
rra ra_src ra 1
vri ra ri 0
vrpd rpd 0 0
brpdb rpdb 0 v=v(ra)
xref ra 0 rpd rpdb ri rok bias_copy
.ic v(xref.xbias.NB)=0.75 v(xref.xbias.PB)={vdd-1.15} v(xref.xbias.ST)=0

.control
save i(vfi) i(vsi) i(vei) i(vri)
* A largest step of 2 us left a slow false tail in the replica loop after the enable
* edge (0.9916 at tt, against 1.0000 at 0.1 us and 0.9998 at 0.2 us).
tran 10n 1.3m 0 0.1u

* A measure that fails leaves its zero in place, so the figure fails too.
let i_fast = 0
let i_edge = 0
let i_slow = 0
let i_ref_early = 0
let i_ref_late = 0
meas tran i_fast avg i(vfi) from=95u to=100u
meas tran i_edge avg i(vei) from=95u to=100u
meas tran i_ref_early avg i(vri) from=95u to=100u
meas tran i_slow avg i(vsi) from=1.295m to=1.3m
meas tran i_ref_late avg i(vri) from=1.295m to=1.3m

let ratio_fast = 0
let ratio_edge = 0
let ratio_slow = 0
if i_ref_early > 0
  let ratio_fast = i_fast / i_ref_early
  let ratio_edge = i_edge / i_ref_early
end
if i_ref_late > 0
  let ratio_slow = i_slow / i_ref_late
end
echo "ratio_fast $&ratio_fast ratio_slow $&ratio_slow ratio_edge $&ratio_edge"

* farthest from 1 in either direction
let worst = ratio_fast
if abs(ratio_slow - 1) > abs(worst - 1)
  let worst = ratio_slow
end
if abs(ratio_edge - 1) > abs(worst - 1)
  let worst = ratio_edge
end
echo "current_ratio = $&worst"
.endc

.end
