* bias cell start-up after supply ramps and an enable edge, against a started copy
.include ../cells/lna_ctrl.spice
.include ../cells/lna_bias.spice

* Bias and control with the stages' gate networks. Each stage gate is modelled as its
* bias resistor (50 kohm) into 2 pF of coupling and gate capacitance, tau = 100 ns, and
* a 2 um stage NMOS on that gate, whose drain current is read as the delivered bias.
.subckt startup_copy VDDA VDDD VSS EN IREF BIAS_OK
xctrl VDDA VDDD VSS EN VSS ENA PD PDB MUTE lna_ctrl
xbias VDDA VSS PD PDB VBN1 VBN2 VBN3 BIAS_OK lna_bias
xrb1 VBN1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb2 VBN2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3 VBN3 G3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xcg1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcg2 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcg3 G3 VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xs1 IREF G1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs2 IREF G2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs3 IREF G3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cpd PD VSS 1p
cpdb PDB VSS 1p
cmute MUTE VSS 80f
cena ENA VSS 5f
cok BIAS_OK VSS 5f
.ends startup_copy

* FAST RAMP, 1 US
* In both ramps EN is tied to VDDD, so only the power-on reset holds ENA low.
vfa fa_src 0 pwl(0 0 1u {vdd})
rfa fa_src fa 1
vfd fd_src 0 pwl(0 0 1u {vddd})
rfd fd_src fd 1
rfen fd fen 1k
vfi fa fi 0
xfast fa fd 0 fen fi fok startup_copy

* SLOW RAMP, 1 MS
vsa sa_src 0 pwl(0 0 1m {vdd})
rsa sa_src sa 1
vsd sd_src 0 pwl(0 0 1m {vddd})
rsd sd_src sd 1
rsen sd sen 1k
vsi sa si 0
xslow sa sd 0 sen si sok startup_copy

* ENABLE EDGE, SUPPLIES UP
vea ea_src 0 {vdd}
rea ea_src ea 1
ved ed_src 0 {vddd}
red ed_src ed 1
ven en_src 0 pwl(0 0 20u 0 20.001u {vddd})
reen en_src een 1k
vei ea ei 0
xedge ea ed 0 een ei eok startup_copy

* STARTED COPY
vra ra_src 0 {vdd}
rra ra_src ra 1
vrd rd_src 0 {vddd}
rrd rd_src rd 1
rren rd ren 1k
vri ra ri 0
xref ra rd 0 ren ri rok startup_copy
.ic v(xref.xbias.NB)=0.75 v(xref.xbias.PB)={vdd-1.15} v(xref.xbias.ST)=0

.control
save i(vfi) i(vsi) i(vei) i(vri)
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
