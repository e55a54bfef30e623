hayloft-lna active power from VDDA

.include $ROOT/cells/lna_analog.spice

* SUPPLIES
vdda vdda 0 {vdd}
vsense1 vdda vdd1 0
vsense2 vdda vdd2 0
vsense3 vdda vdd3 0
vddd vddd 0 {vddd}

* CONTROL
* The sequencer's released mute stands behind a resistor; its own supply is VDDD, which this row leaves out.
ven en_source 0 pwl(0 0 50n 0 50.2n {vddd})
ren en_source en 100
rmute mute_req 0 1k

* RF PORTS, QUIET
rsource rfin_source rfin 50
vquiet rfin_source 0 0
rload rfout 0 50

xlna rfin rfout en mute_req ena bias_ok vdda vddd vdd1 vdd2 vdd3 0 lna_analog
cena ena 0 5f

.tran 1n 2u
.csparam supply={vdd}
.save i(vdda)

.control
set num_threads=1
run
meas tran idda avg i(vdda) from=1.5u to=2u
let active = -idda * supply * 1e3
let supply_current = -idda * 1e3
echo "active_mw = $&active"
echo "idd_ma = $&supply_current"
.endc
.end
