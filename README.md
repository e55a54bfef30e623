# hayloft-lna

hayloft-lna is a wideband noise-cancelling low-noise amplifier hard macro on SKY130 for a multi-band industrial sensor radio. One single-ended 50 ohm input covers 0.8 to 2.5 GHz, which holds the 868/915 MHz and 2.4 GHz bands. Three current-reuse stages with dual resistive feedback cancel the input stage's noise at the output. A constant-gm bias cell, a power-down with output mute and a SystemVerilog wake-up sequencer let the radio duty-cycle the amplifier.

```
 RFIN --L1--+-- X --[matching pair M1P/M2N]-- Y --------> M5P --+
            |    \___RF1, CF1 (Y to X)___/                       |
mute shunt -+                                                    +-- OUT --CO--+-- RFOUT
            +-- X --[cancelling pair M3P/M4N]-- W ---------> M6N --+            |
                                                \___RF2, CF2 (OUT to W)___/  mute shunt
 EN --> lna_ctrl (power-on reset, EN filter) --> ENA, PD, PDB, MUTE
 lna_bias (constant-gm reference, stage replica loop) --> VBN1..3, BIAS_OK
 CLK --> lna_wake_seq (clock gate, synchronisers, counter) --> MUTE_REQ, READY
```

## Signal interface

| Pin | Direction | Domain | Level | Function |
|---|---|---|---|---|
| RFIN | input | VDDA | AC coupled, 0 V DC | RF input, 50 ohm, 0.8 to 2.5 GHz, through the off-core input inductor, shunted to VSS while muted |
| RFOUT | output | VDDA | AC coupled, 0 V DC | RF output into 50 ohm, shunted to VSS while muted, which holds S21 at -5.06 dB or less (ss_hot) |
| EN | input | VDDD | CMOS, VDDD levels | high enables the amplifier, low powers it down, mutes RFOUT and resets the sequencer; pulses shorter than about 20 ns are filtered |
| CLK | input | VDDD | CMOS, 32 MHz | sequencer clock, gated off in power-down |
| READY | output | VDDD | CMOS | high once the bias has settled and the mute is released, 40 clock cycles after the bias cell has started |
| VDDA | supply | | 1.62 to 1.98 V | amplifier, bias cell and control |
| VDDD | supply | | 1.62 to 1.98 V | sequencer and EN levels, independent of VDDA |
| VSS | ground | | 0 V | common ground and substrate |

The mute holds from enable until the sequencer's 32nd count and after any loss of BIAS_OK. Its figure is the worst point of S21 from 0.8 to 2.5 GHz with EN and MUTE_REQ high and both drawn cells extracted, at the worst of the five corners (`signoff sim signoff/hayloft.toml mute --samples 0` at commit fafff74; -10.23 dB at tt).

## Key parameters

| Parameter | Value |
|---|---|
| Band | 0.8 to 2.5 GHz, one single-ended input |
| Source and load | 50 ohm |
| Supplies | VDDA and VDDD, each 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Input inductor | 3.3 nH, Q of 10 at 2.4 GHz, off the drawn core |
| Bias | constant-gm reference with start-up and power-down, and a loop around a replica of the matching stage that holds the stage currents against VDDA |
| Wake-up clock | 32 MHz, ready 40 cycles after the bias has started |

## Results

The noise-cancelling core (lna_core) and the bias cell (lna_bias) are drawn, and every amplifier figure below is from both extracted cells (capacitance only) with the other blocks on their schematics, unless the table says otherwise. All come from one run, `signoff run signoff/hayloft.toml` at commit 3015af2, as `.ci/run` runs it on a clean clone, at the five corners of the specification (tt; ss at 1.62 V, -40 and 105 C; ff at 1.98 V, 105 and -40 C). The worst corner is named. The datasheet (doc/datasheet.rst) gives the least, typical and greatest figure of each row.

| Row | Limit | Worst figure | Corner | Netlist |
|---|---|---|---|---|
| S21, 0.8 to 2.5 GHz | 9 dB or more | 12.04 dB (13.01 dB at tt) | ff_cold | extracted core and bias |
| NF, 0.8 to 2.5 GHz | 5.0 dB or less | 4.62 dB | ff_hot | extracted core and bias |
| S11, 0.8 to 2.5 GHz | -7 dB or less | -9.56 dB | ss_hot | extracted core and bias |
| mu, 0.1 to 10 GHz | above 1 | 2.19 | ss_hot | extracted core and bias |
| S21 at 2.4 GHz, worst of 50 mismatch samples | 8 dB or more | 11.44 dB | ss_cold | extracted core and bias |
| Two-tone gain after ready, whole circuit | 9 dB or more | 11.86 dB (12.82 dB at tt) | ff_cold | extracted core and bias |
| Wake-up, enable to ready | 2 us or less | 1.59 us | ss_cold | extracted core and bias |
| Stage bias error at ready | 2% or less | 0.31% | ss_cold | extracted core and bias |
| Bias start-up, current ratio, whole bias and control | 0.98 to 1.02 | 1.0000 | every corner | extracted bias |
| Bias start-up, current ratio, bias cell alone | 0.98 to 1.02 | 0.99999 to 1.00001 | every corner | extracted bias (signoff/bias.toml) |
| Power-down current, VDDA and VDDD | 5 uA or less | 0.438 uA | ff_hot | extracted core and bias |
| Active power at 1.8 V | 12 mW or less | 11.63 mW | tt | extracted core and bias |
| Model S21 at 2.4 GHz against the transistors | 0.5 dB or less | 0.129 dB | ss_hot | model and extracted |
| Stage current spread, 50 samples | 8% or less | 8.45, 7.76 and 8.14%, stages 1 and 3 out of reach | ss_cold | extracted core and bias |
| Sigma of S21 at 2.4 GHz, 50 samples | 0.6 dB or less | 0.603 dB, missed (listed) | ss_cold | extracted core and bias |
| Sequencer testbench failures, reset unknowns | 0 | 0 and 0 | RTL and gates | Icarus |
| Sequencer setup and hold slack, 5% derate | 0 ns or more | 2.162 and 0.103 ns | slow and fast Liberty | routed |
| Sequencer routing and antenna violations | 0 | 0 | routed | routed |
| IIP3 at 2.4 GHz, least over tones 1 to 50 MHz apart (stretch) | -8 dBm or more | -16.14 dBm, missed | ff_cold | model |
| NF at tt (stretch) | 3.5 dB or less | 3.83 dB, missed | tt | extracted core and bias |

The large-signal rows are the project's own, from the budgets of the architecture (Revision 4, Large signals), in the same run.

| Row | Limit | Figure | Corner | Netlist |
|---|---|---|---|---|
| IIP3 at 2.4 GHz, tones 5 MHz apart | -8 dBm or more | -7.06 dBm | tt | extracted core and bias |
| IIP3 at 2.4 GHz, tones 20 and 50 MHz apart | -8 dBm or more | -10.22 and -10.51 dBm, out of reach | tt | extracted core and bias |
| IIP3 at 0.915 GHz, tones 20 MHz apart | -11 dBm or more | -12.79 dBm, out of reach | tt | extracted core and bias |
| Stage currents within 2% after a 0 dBm, 1 us blocker | 200 ns or less | 457 ns, out of reach (60 ns at tt) | ss_cold | extracted core and bias |
| Supply ripple at 10 MHz over the larger of 1 and 100 MHz, stages 1, 2 and 3 | 1 or less | 0.70, 0.67 and 1.86, stage 3 out of reach | tt | extracted core and bias |

`signoff run signoff/core.toml` and `signoff run signoff/bias.toml` each end SIGNOFF PASS: DRC, LVS, extraction and the cell's own row (the core's stability, the bias cell's start-up) at every corner. The core measures 136 by 337 um (45838 um2) and the bias cell 88.2 by 315.3 um (27809 um2).

The bias cell holds the stage currents against the supply. A replica of the matching stage, in a loop with 90 to 96 degrees of phase margin, sets VB, so each stage current moves by 1.4 to 3.2% for VDDA from 1.98 to 1.62 V at every corner (budget 5%). M6N's gate is held to VBN3, which carries 40 pF, through 2 kohm up to about 40 MHz, so that the ripple of the cancelling pair at W no longer drives stage 3 near 10 MHz. S21 at ss_cold is 12.27 dB (budget 12 dB) since the mute shunts were added (`signoff run signoff/hayloft.toml` at commit 8c8ff8a). The project's own rows on S22, the mute, the power-on reset, short EN pulses after ready, a VDDA ramp over 2 us and a 1 ms power-on ramp with EN tied to VDDD are met at every corner. `signoff run signoff/hayloft.toml` ends SIGNOFF OPEN, and every open item is in signoff/pending:

- rows recorded as out of reach, each with three attempts in doc/attempts: the stage 1 and 3 spreads, the power budget of 11.4 mW at tt (11.63 mW), the NF budget of 4.1 dB at every corner (4.62 dB at ff_hot), the cancellation residual at tt (0.29, 0.67 and 1.00 against 0.25, 0.25 and 0.45), the blocker recovery, the stage 3 ripple and three of the four IIP3 rows;
- two crossings outside CI, where S22 misses the -10 dB budget that is set at tt (-9.37 and -9.53 dB), the model's IIP3, which reads 2.2 to 8.1 dB below the transistors at 2.4 GHz since the VBN3 change against the 1 dB budget, and the whole macro, which is not drawn yet.

The transistors' IIP3 falls as the tones move apart, because above the 2 to 4 MHz corners of the gate-bias networks each drain is a current-source node at the tone difference. The datasheet's Linearity section gives IIP3 at every spacing at 2.4 and 0.915 GHz, IIP2, P1dB and the second harmonic at tt and ss_hot (``make iip3``), and its section on blockers and supply gives the recovery at every corner, the supply ripple that each stage allows and the time from EN low to the power-down current. The design notes give the noise by device, where the power goes, the pole at W, the mute and the options tried for large signals, and the design failures the attempts. The plots are in doc/figures: the S-parameters at tt (`make sim`), at the five corners and the wake-up (`make datasheet-runs datasheet-figures`), and both layouts (`make layout-plot`).

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the sequencer and both layouts, runs the sparam, system and power benches at tt on the extracted cells and prints their figures, then plots doc/figures/sparam_tt.png |
| `make test` | what CI runs: the pytest suite, then `signoff run` on each configuration in signoff/ (hayloft.toml for the whole amplifier with its small-signal, mute, wake-up, linearity, blocker and ripple benches, core.toml and bias.toml for the drawn cells) |
| `make layout` | draws the noise-cancelling core and the bias cell into build/layout/lna_core.gds and lna_bias.gds; `make layout-plot` redraws their plots in doc/figures |
| `make crossings` | outside CI: the shortest bench of each block at the crossings of the supply, temperature and process ranges, collected in build/crossings/table.md |
| `make flow` | the sequencer through the stock OpenROAD flow (sky130hd) into build/flow, printing its slack and violations |
| `make datasheet-runs`, `make datasheet-figures` | outside CI: the sparam, power and shutdown benches at the five corners and the system bench at tt on the extracted cells, then the datasheet's plots in doc/figures |
| `make shutdown` | outside CI: the time from EN low until the supply current stays under 5 uA, at the five corners on the extracted cells, into build/datasheet/shutdown |
| `make datasheet-power` | the datasheet's supply current table (doc/datasheet_power.rst) from the power runs of `make datasheet-runs` |
| `make iip3` | outside CI: the model bench at tt, ss_hot and ss_cold, then on its netlists two-tone runs 1, 5, 20 and 50 MHz apart at 2.4 GHz and 20 MHz apart at 0.915 GHz (IIP3, and IIP2 from the 20 MHz run at 2.4 GHz) at tt and ss_hot, and single-tone sweeps at 2.4 and 0.915 GHz (input P1dB, second harmonic) at all three, each beside the model, into the datasheet's table doc/datasheet_linearity.rst |
| `make noise-table` | outside CI: the sparam bench at tt on the extracted cells, split by device at 0.9 and 2.4 GHz into doc/noise_by_device.rst |
| `make datasheet-tables` | the datasheet's characteristics tables, from the values of the last whole `signoff run signoff/hayloft.toml` |
| `make touchstone` | one Touchstone file a corner (build/touchstone/hayloft_lna_CORNER.s2p) from the extracted sparam runs at the five corners (`make sparam-corners`, which `make datasheet-runs` also runs) |

`signoff` is the project's sign-off tool and must be on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. The other tools are ngspice 45, Magic and Netgen (through signoff), Yosys with read_slang, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow, with OpenROAD and KLayout) for the sequencer's flow, KLayout's Python module under `$PYTHON_EXE` for the layout, and Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest. `make sim` and `make test` first install the pinned Python packages of requirements.txt (`make setup`), and `.ci/run` runs the same step before the whole check. The kit is sky130A under `$PDK_ROOT`.

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (lna_core holds the three stages), and lna_analog, which ties them together |
| layout/ | the layout scripts of lna_core and lna_bias, each with its size tables, their shared drawing code and the plot script |
| crossings/ | the configuration and collector of the crossing runs |
| rtl/ | the wake-up sequencer and its synthesis to kit standard cells (build/rtl) |
| flow/ | the stock OpenROAD flow's configuration, SDC and scripts for the sequencer |
| scripts/ | the plot, datasheet-table and Touchstone scripts |
| benches/ | ngspice testbenches and their post scripts, and the sequencer's SystemVerilog testbench with its reference model |
| hayloft/ | measurement code (S-parameters, mu, noise figure, flicker share, loop margins, settling, tones, noise by stage), the model, and the gm/ID tables with their generator (`make gmid`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suite, test inputs (cases) and planted faults |
| doc/ | datasheet, design notes, design review, failures and plots |
