hayloft-lna power-on reset release with EN tied to VDDD and both supplies ramping over 200 us

.include $ROOT/cells/lna_ctrl.spice
.include $ROOT/cells/lna_bias.spice

* SUPPLIES
vdda vdda_source 0 pwl(0 0 200u {vdd} 220u {vdd})
rdda vdda_source vdda 1
vddd vddd_source 0 pwl(0 0 200u {vddd} 220u {vddd})
rddd vddd_source vddd 1

* ENABLE TIED HIGH
ren vddd en 100
rmute_req mute_req 0 10k

xctrl vdda vddd 0 en mute_req ena pd pdb mute lna_ctrl
xbias vdda 0 pd pdb vbn1 vbn2 vbn3 bias_ok lna_bias

* NEXT-STAGE LOADS
cena ena 0 38f ; ten RESET_B pins and the clock gate's GATE pin
cpd pd 0 3f ; three 0.42/0.15 stage switch gates
cpdb pdb 0 6f ; three 0.84/0.15 stage switch gates
cmute mute 0 80f ; mute shunt gate
cbias_ok bias_ok 0 2f ; one flip-flop D pin

.tran 10n 220u 0 0.1u
.save v(vdda) v(vddd) v(ena)

.control
set num_threads=1
run

* ENA may follow a tiny VDDA near time zero, so the release is the last rising edge.
let half_vdda = v(vdda) / 2
meas tran t_release when v(ena)=half_vdda rise=last
meas tran vdda_release_v find v(vdda) at=t_release
meas tran vddd_release_v find v(vddd) at=t_release
let t_early = t_release - 2u
meas tran ena_early_max_v max v(ena) from=0 to=t_early

* With the supplies apart, the lower one sets the release and the other is only read there.
let lower_supply_release_v = vdda_release_v
if vddd_release_v < vdda_release_v
  let lower_supply_release_v = vddd_release_v
end

echo "ena_early_max_v = $&ena_early_max_v"
echo "vdda_release_v = $&vdda_release_v"
echo "vddd_release_v = $&vddd_release_v"
echo "lower_supply_release_v = $&lower_supply_release_v"
.endc
.end
