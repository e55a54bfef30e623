Design review
=============

The plan was reviewed before design work started, by reviewers who had the requirements and the plan and nothing else. They worked concrete cases by hand and with small nodal models, and no circuit was simulated. A second reading of the plan added three cases (S1 to S3). Each case below is one that held against the plan as it then stood, with the change that was made and the run that now covers it.

Status says what has been run in the project so far. "Open" means that the covering run does not exist yet, and the case is listed in signoff/pending.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - A transconductance of 113 mS into 25 ohm gives 9.02 dB at ss_hot on the schematic, the bare limit, with nothing left for extraction, the inductor's loss or mismatch.
     - major
     - S21 of 11 dB at ss_hot on the schematic, from G of 120 mS with R_out of 75 ohm and the coupling dividers counted.
     - sparam at ss_hot, s21_min_db of 11 dB or more before layout starts
     - Run. 14.59 dB at ss_hot and 13.97 dB at ss_cold on the schematic.
   * - R2
     - The noise sum had no RF2 term, and 2.0 mA in the cancelling pair left F_M3M4 at 1.0 to 1.2, so NF reached 4.9 to 5.8 dB after extraction.
     - major
     - Current split of 1.3, 3.0, 1.2 and 0.3 mA. F_M3M4 of 0.6 or less at ss_hot, F_RF2 budgeted, R_out allowed 60 to 90 ohm.
     - sparam printing each stage's noise share at 0.8, 1.6 and 2.5 GHz
     - Run. At ss_hot the cancelling pair's F is 0.87 at 0.8 GHz against 0.6, and NF is 3.68 dB against the schematic budget of 3.5 dB (listed).
   * - R3
     - The cancellation condition used the loaded gain to W (2.5 to 3) instead of the short-circuit gain (about 9), so gm5 came out 2.2 to 2.7 times too small and half the matching pair's noise remained.
     - major
     - A_Wsc is taken with OUT at AC ground, and cancellation is judged on the short-circuit output current.
     - sparam .noise printing the matching pair's share of output noise
     - Run. The matching pair's share of output noise at tt is 0.15, 0.24 and 0.38 at 0.8, 1.6 and 2.5 GHz, so its noise is only partly cancelled (listed).
   * - R4
     - With a complex source admittance at 2.5 GHz and the pole of Y near 2 GHz, path A lagged path B by 20 to 36 degrees and S21 drooped 1.5 to 4 dB.
     - major
     - Poles at Y and W of 2.5 GHz or more at ss_hot, with the two paths within 10 degrees at 2.5 GHz.
     - sparam printing the phases of v(Y)/v(X) and v(W)/v(X) at 2.5 GHz
     - Run. The paths are 22 degrees apart at tt and 18 degrees at ss_hot against 10 (listed).
   * - R5
     - C_X had no budget. At 1.7 to 2.0 pF, S11 sat about 0.1 dB inside the -7 dB limit after extraction.
     - major
     - C_X of 1.3 pF or less at ss_hot, PMOS halves at lower gm/ID, L1 tuning out C_X.
     - sparam s11_max_db at ss_hot and ff_cold
     - Run on the extracted core. S11 is -9.40 dB at ss_hot and -12.43 dB at ff_cold against the -7 dB limit, with 162 fF of wiring from X to VSS. The -10 dB budget is missed at ss_hot (listed).
   * - R6
     - A source resistor set to 290 K by its instance temperature reads 317 K in ngspice, and one left at the circuit temperature reads a true 5.8 dB as 5.0 dB at 105 C.
     - major
     - Noiseless source and load resistors, and F = 1 + S_in/(4 k T0 Rs) with T0 = 290 K.
     - attenuator known-answer test at 27, -40 and 105 C (tests/test_rf.py)
     - Run. Passes at all three temperatures.
   * - R7
     - The power-down bench read VDDA only, while a clocked sequencer draws about 8 uA from VDDD at ff_hot.
     - major
     - Clock gate enabled by ENA, the sequencer simulated as kit cells on transistors, and VDDA plus VDDD summed with CLK running.
     - powerdown at ff_hot with CLK toggling
     - Run. 0.42 uA at ff_hot with CLK at 32 MHz, VDDD and VDDA summed.
   * - R8
     - Gate-bias time constants were unbounded. With 15 kohm and 15 pF the current was still 3.6% off at ready at ss_cold.
     - major
     - Rb (Cc + Cgate) of 100 ns or less at nominal values for every gate.
     - system at ss_cold and ss_hot (settle_error_pct), and the table of gate time constants in the design notes
     - Run. 0.71% at ss_cold and 0.40% at ss_hot. Every gate's tau is 39 to 76 ns (Design notes, Gate bias time constants).
   * - R9
     - With VDDA ramping over 10 us, ready rose at 1.56 us with every stage current near zero, because the count used clock edges alone.
     - minor
     - The bias cell raises BIAS_OK once started, and the sequencer counts only after ENA and BIAS_OK are both synchronised.
     - system at ss_cold with VDDA ramping over 2 us from the EN edge
     - Run as the ramp bench at every corner, with the power-on reset holding ENA low. Worst error at ready 0.0025%.
   * - R10
     - Final bias currents read during a -30 dBm tone were raised 6 to 10% by rectification.
     - minor
     - Final currents are read before the tones, and each tone is -45 dBm.
     - settling known-answer test on an RC step with and without an added sine (tests/test_transient.py)
     - Run. Passes.
   * - R11
     - A 0.3 ns low pulse on EN after ready disturbed every gate bias by 40 to 80 mV but was too short to reset the sequencer, so ready stayed high.
     - minor
     - EN is filtered once in lna_ctrl, and the filtered ENA drives both the power-down buffers and the sequencer's reset.
     - system cases with 0.3 ns and 5 ns EN low pulses after ready
     - Run as the glitch bench at every corner. Ready never falls and no stage current moves by 0.0001%.
   * - R12
     - Bias references of about 67 uA gave sigma(I)/I of 7.4% and sigma(S21) of about 0.43 dB at ss_cold, against a budget of 0.2 dB.
     - minor
     - sigma(S21) of 0.45 dB or less, with a mean of 10 dB or more at ss_cold.
     - mismatch_s21 with 50 samples, printing each stage's current per sample
     - Run on the extracted core. Worst of 50 is 9.54 dB against the 8 dB limit, with sigma of 0.74 dB against 0.45 dB (listed under E3).
   * - R13
     - The two supplies were said to differ by less than 0.3 V, but each spans 1.62 to 1.98 V on its own.
     - minor
     - Wording corrected. The buffers must take VDDD levels 0.36 V apart in either direction.
     - crossing run outside CI, VDDD at 1.62 V with VDDA at 1.98 V and the reverse
     - Run on lna_ctrl alone at tt, ff_hot and ss_cold, both directions. Correct levels and nA-level static current. The run with the sequencer is listed under crossings.
   * - S1
     - EN tied to VDDD with both supplies rising together in 1 ms: the filtered ENA follows the ramp, so the sequencer is never reset and can start with ready high.
     - major
     - A power-on reset in lna_ctrl holds ENA low until both supplies can run the logic.
     - poweron bench, EN tied to VDDD and both supplies ramping over 1 ms, at every corner
     - Run. Ready comes 41 clock cycles after the clock starts, with the bias settled. An earlier reset flag with a PMOS pull-up let ENA follow VDDA between 0.4 and 0.9 V during this ramp (Design failures, Bias cell and control).
   * - S2
     - The phase budget of R4 compares signal paths. For the matching pair's noise, v(Y)/v(X) is 1 + RF1 Y_S, which does not hold Y's pole, so the budget can pass with no cancellation at 2.4 GHz.
     - major
     - Cancellation is budgeted and measured as a residual: the output due to a current injected at Y, over the same with W held at AC ground.
     - sparam printing the cancellation residual at 0.8, 1.6 and 2.5 GHz
     - Run. 0.30, 0.51 and 0.79 at tt, about 0.1 wanted (listed).
   * - S3
     - With a DC block ahead of RFIN, only the X resistor discharges the step that CF1 couples from Y at wake-up, and X still moves at ready.
     - minor
     - The X resistor times every capacitance at X, with a 22 pF block, is 200 ns or less.
     - system bench with a 22 pF block in series with the source
     - Run. With a 41 kohm X resistor the stage 2 current was 2.34% off at ready at tt. With 4.9 kohm (180 ns) it is 0.12%.

Review of the first cut
-----------------------

The first cut was read again with its netlists, benches, the sparam and system runs at tt and a whole CI run on a clean clone. Figures under Status are from ``signoff sim signoff/hayloft.toml BENCH --corner CORNER``, one bench at one corner, on the drawn and extracted core unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - E1
     - The matching pair's noise was hardly cancelled in the 2.4 GHz band (residual 0.30, 0.51 and 0.79 at 0.8, 1.6 and 2.5 GHz at tt on the schematic).
     - major
     - On the schematic, a 0.1 pF capacitor across RF1 gave path A the lag of the pole at W and met the budget, but NF at ss_hot rose to 4.23 dB. On the extracted core path B lags path A by 20 to 70 degrees, from the pole at W (1.5 to 1.6 GHz at tt, Design notes, Node W).
     - sparam residual at 0.8, 1.6 and 2.5 GHz at every corner, budget 0.25, 0.25 and 0.45 at tt
     - Open. 0.37, 0.73 and 1.05 at tt, extracted, after three recorded attempts and a capacitor across RF1 that broke the S21 row at ss_cold (listed).
   * - E2
     - S22 of -3.8 dB at tt, since RF2 alone leaves R_out near 150 ohm.
     - major
     - A 128 ohm shunt at RFOUT, behind CO, where it draws no current. Lowering RF2 to 380 or 550 ohm reached only -4.4 to -5.7 dB.
     - rows s22_typical (-10 dB at tt) and s22_band (-8 dB at every corner)
     - Met. -11.51 dB at tt, -8.24 dB at ss_hot (worst), with S21 of 12.40 dB at ss_hot and 11.64 mW at tt.
   * - E3
     - The 2 by 0.15 um VBN diodes spread the stage currents by 15 to 16% over the 50 ss_cold samples, and the VBN1 diode's L differed from M2N's.
     - minor
     - Every diode and stage NMOS at L = 0.15 with 2 um fingers, 4 um diodes at 100 uA.
     - rows stage1_spread to stage3_spread (8%) and s21_spread (0.6 dB) over the 50 ss_cold samples
     - Open. 10.8, 12.1 and 11.2% and 0.74 dB after three recorded attempts each (listed, out of reach).
   * - E4
     - The power-on reset released within 82 mV of the lowest supply at ss_cold.
     - major
     - Detector diodes and the upper stack at 40 um, below threshold.
     - por bench, rows por_release_slow (50 samples at ss_cold, 1.42 V) and por_release_fast (ff_hot, 0.75 V)
     - Met. Worst of 50 is 1.379 V at ss_cold, and VDDD is 0.861 V at release at ff_hot against the 0.64 V at which the sequencer still counts.
   * - E5
     - S11 of -8.65 dB at ss_hot on the schematic left too little for the layout.
     - major
     - The core was drawn with the wiring kept off Y and W, and re-sized on the extracted netlist.
     - sparam at every corner, schematic and extracted
     - Partly met. Extracted S11 is -9.40 dB at ss_hot (-7 dB row), mu is 2.16 or more and S21 is 12.40 dB at ss_hot. The schematic of the final sizes gives -9.59 dB at ss_hot against the -10 dB budget (listed).
   * - E6
     - ``make sim`` failed on a fresh machine, because only .ci/run installed the Python packages.
     - minor
     - requirements.txt, installed by ``make setup``, which ``make sim``, ``make test`` and .ci/run all run first.
     - .ci/run on a clean clone with an empty HOME
     - Met.
   * - E7
     - The README had no signal interface.
     - minor
     - Ports and key-parameter tables in the README.
     - reading the README
     - Met.
   * - E8
     - The noise-figure known answer never ran ngspice.
     - minor
     - A 6 dB tee attenuator deck run by pytest through ngspice under signoff's init settings and the bench's own post-processing.
     - tests/test_noise_ngspice.py
     - Met. NF equals the loss at 16.85 C and 10 log10(1 + (L - 1) T / T0) at 105 C and -40 C within 0.01 dB.

Review of the plan for supply-held bias
---------------------------------------

The plan to hold the stage currents against the supply was reviewed before it was built, by reading and by hand calculation. Status gives ``signoff run signoff/hayloft.toml`` at commit 27bde22 with both drawn cells extracted, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - V1
     - A bias that holds gm draws current in proportion to absolute temperature, so 16 mW at ff_hot cannot hold with the gain kept at ss_cold.
     - major
     - No power budget at ff_hot. Power at every corner goes into the datasheet.
     - power bench at the five corners (``make datasheet-runs datasheet-power``)
     - Run. The datasheet's supply current table gives 7.17 mW at ss_cold to 18.26 mW at ff_hot, where the bias that followed the supply gave 5.49 to 21.38 mW.
   * - V2
     - The excess noise factor at the hot corners follows absolute temperature, so 3.5 dB at tt and 4.0 dB at every corner disagree.
     - major
     - NF budgets of 3.5 dB at tt and 4.1 dB at every corner.
     - rows nf_typical (stretch) and nf_budget, sparam at every corner
     - Open. 3.89 dB at tt and 4.67 dB at ff_hot, out of reach after three attempts (gate area on M4N, more current in stage 2, current moved into stage 2), listed.
   * - V3
     - A constant-gm pair made of stage fingers has four times the threshold mismatch of the present reference.
     - major
     - The reference stays long and large. The replica is sized so that its mismatch adds nothing to the spread.
     - rows stage1_spread to stage3_spread, s21_spread and mismatch_s21_budget, 50 samples at ss_cold
     - Partly met. The reference is now 8/4 um. The stage spread is 8.2, 8.3 and 8.1% against 8% (out of reach, three attempts), sigma(S21) is 0.56 dB against 0.6 dB, and the worst sample is 11.46 dB against the 10 dB budget.
   * - V4
     - The ss_cold gain loss comes from drain voltages that follow the supply, which a gm-holding reference would not see.
     - major
     - VBN from a loop that holds a scaled replica of a whole stage, with its self-biased PMOS, at the mirrored reference current.
     - supply bench (rows supply_stage1 to supply_stage3, every corner), row s21_cold
     - Met. Each stage current moves 1.4 to 3.2% for VDDA from 1.98 to 1.62 V (5% budget), against 12% before for 1.8 to 1.62 V at tt. The loop keeps 74 to 78 degrees of phase margin (row bias_loop_margin).
   * - V5
     - The capacitor across RF1 alone reached a residual of 0.64 at 2.5 GHz, against 0.45.
     - minor
     - Raise the pole at W as well.
     - rows cancel_residual_0p8g to cancel_residual_2p5g at tt
     - Open. The capacitor across RF1, a lower RF2 and more current in stage 2 were tried on the new bias (Design failures, Signal path). 0.37, 0.73 and 1.04 at tt, out of reach after these three attempts (listed).

Review of the drawn core
------------------------

The drawn core was read again with its netlists, layout script, extraction, benches and a CI run on a clean clone. Status gives ``signoff run signoff/hayloft.toml`` at commit 27bde22 with both drawn cells extracted, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - D1
     - The stage currents follow the supply: S21 at ss, -40 C was 10.73 dB at 1.62 V and 13.26 dB at 1.98 V, and a droop from 1.8 to 1.62 V at tt cut every stage current by 12%.
     - major
     - A replica of the matching stage in a loop sets VB, and VBN1 to VBN3 through 2 kohm each. The NMOS mirrors of the reference are cascoded, since the loop's sense node follows VDDA.
     - supply bench, rows supply_stage1 to supply_stage3, bias_loop_margin, s21_cold, bias_start and the bias cell's own bias_cell_start
     - Met. 1.4 to 3.2% at every corner, S21 at ss_cold 12.5 dB (budget 12 dB), phase margin 74 to 78 degrees, and the start-up ratio 1.0000 at every corner.
   * - D2
     - The datasheet gave the active power at tt only, while the power at the other corners ranges from 5.5 to 21.4 mW.
     - minor
     - Supply current and power at every corner in the datasheet, from a named run. 11.4 mW or less at tt.
     - ``make datasheet-runs datasheet-power``, row power_budget
     - Partly met. The datasheet's table gives 7.17 to 18.26 mW over the corners (``make datasheet-runs datasheet-power`` at commit 7c57f8f). 11.63 mW at tt against the 11.4 mW budget, out of reach after three attempts (listed), since the replica that meets s21_spread draws 0.5 mA.
   * - D3
     - The noise cancellation fails at the top of the band: residual 0.37, 0.73 and 1.05 at 0.8, 1.6 and 2.5 GHz at tt.
     - major
     - Spend the recovered gain on the lag of path A and raise the pole at W.
     - rows cancel_residual_0p8g to cancel_residual_2p5g at tt, printed at every corner
     - Open. A capacitor across RF1 of 50 to 100 fF reached 0.15 to 0.24 at 0.8 GHz but no better than 0.37 at 1.6 GHz, for 1.2 to 2.2 dB of S21 at ss_cold, and it did not lower NF. A lower RF2 and more current in stage 2 did not help either, so the rows are out of reach after three attempts (listed).
   * - D4
     - NF is 3.82 dB at tt and 4.47 dB at ff_hot, and flicker noise is 16% of the output noise at 0.9 GHz.
     - major
     - NF budgets of 3.5 dB at tt and 4.1 dB at every corner. The noise split shows flicker apart, and its device gets gate area where that pays.
     - sparam noise split (noise_share_flicker_*), row nf_budget
     - Partly met. Flicker is 17% of the output noise at 0.8 GHz, nearly all from M4N. M2N and M4N at L = 0.18 um cut it to 13% but raised NF at tt from 3.89 to 3.98 dB, so they stay at 0.15 um (listed).
   * - D5
     - The model's IIP3 was 4.3 dB above the two-tone transistor run, and the compression is abrupt.
     - major
     - Each stage's third-order term takes its real load, and ``make iip3`` runs at tt and ss_hot with tones 1 and 5 MHz apart and a single-tone sweep.
     - ``make iip3`` (outside CI), model bench in CI
     - Open. With the bias that followed the supply the model was within 1 dB at 1 MHz. With the supply-held bias it reads 1.6 to 2.4 dB above the transistors at 1 MHz and 2.8 to 4.5 dB at 5 MHz (``make iip3`` at commit 27bde22). A run with the gate-bias resistors cut to a tenth shows the cause of the 5 MHz gap, and the 1 MHz gap is listed.
   * - D6
     - The output is matched by a 128 ohm shunt that costs 2.3 dB of S21, while the technique matches through RF2.
     - minor
     - Try the match through RF2 once with the new bias, and keep the shunt only where the numbers say so.
     - sparam at tt, ss_cold and ss_hot without the shunt
     - Run. RF2 of 700 and 500 ohm without the shunt gave S22 of -4.3 and -5.2 dB at tt against the -8 dB row, so the shunt stays (Design failures, Signal path).
   * - D7
     - The corner names stood in three scripts, and the sequencer test kept its own copies of the bench's helpers.
     - minor
     - One place for each.
     - tests/test_corners.py and tests/test_sequencer_rtl.py
     - Met. hayloft/corners.py reads the corners from the limits file.

Review of the plan for large signals
------------------------------------

The plan for large signals and the whole macro was reviewed before it was built, by reading and by hand calculation. Q3 and Q4 bear on the drawn macro, which is not built yet. Status gives the runs named in each row, with both drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - Q1
     - Lifting IIP3 at 20 MHz spacing from -11.7 to -8 dBm needs the drain impedance at 50 MHz three times lower, so a loop with unity gain near 150 MHz. It keeps a loop gain of about 0.2 at 0.8 GHz, turns Y or W by about 11 degrees where the paths are already 21 degrees apart, costs about 1.1 mW where 0.37 mW is left under 12 mW, and its noise at W is not cancelled.
     - major
     - Before choosing, the design notes tabulate each option's IIP3 gain beside its noise, its turn of paths A and B at 0.8 GHz and its power.
     - the option table (Design notes, Gate networks at large signal), sparam and the linearity bench at tt
     - Run. No option meets -8 dBm at 20 and 50 MHz within the other rows. An ideal follower of 4 mS on the PMOS gates turns path A by 50 degrees at 0.8 GHz, as the review estimated, and one of 1 mS reads -8.68 and -8.10 dBm for about 0.27 mW, noiseless. None of the table's options was taken. The later change of rb6n to 2 kohm with 40 pF on VBN3, made for the supply ripple, raised IIP3 by 0.9 to 1.8 dB at tt at no cost in power, and the rows still missed are listed with three attempts each.
   * - Q2
     - Gate corners above 50 MHz take the PMOS bias resistors to 0.9 to 1.4 kohm, which join X to the drains like a second RF1 (about 10 mS at X and 0.17 more noise factor), and moving the NMOS gate zeros to 15 to 25 MHz removes what the bias loop's margin rests on.
     - major
     - The drain-tied PMOS bias resistors keep their values, and the loop bench is run again after any change to a gate network.
     - loop bench at every corner, sparam S11 and NF at every corner
     - Met. The drain-tied PMOS resistors keep their values. The one gate network changed is M6N's, whose rb6n fell from 21 to 2 kohm with 40 pF on VBN3, and the loop bench, run again with it, gives 92.5 degrees at tt and 90.2 degrees at ss_cold against 76.1 and 78.2 (row bias_loop_margin at every corner in CI). A scratch copy with all six gate resistors at a twentieth read -5.90 dBm at 20 MHz but NF of 4.43 dB at tt (3.89 dB today) and 1.9 dB less S21, which bears the finding out.
   * - Q3
     - With capacitance-only extraction and ideal pins the macro's supply drop and its agreement with the leaf cells pass by construction, and one shared VSS pin of 0.5 to 1 nH closes a loop from the output to the input with a gain near one.
     - major
     - Split ground pins, MIM decoupling, and the macro's mu, S-parameters and DC drop from an extraction with wire resistance and a pin model of 1 nH and 0.1 ohm.
     - macro bench at every corner
     - Open. The macro is not drawn yet (listed as hayloft_lna_drawn).
   * - Q4
     - With the flip-flops' clock stopped after READY, the CLK pin, its route and the clock gate's input still switch, about 0.2 uA at 2.400 GHz.
     - major
     - A budget of 0.1 uA on the logic's supply current at 2.400 GHz from the routed netlist, and the powerdown and system benches on the routed netlist.
     - a transient of the routed sequencer after READY
     - Open. The macro is not drawn yet (listed as hayloft_lna_drawn).
   * - Q5
     - A 5% ripple budget is out of reach for stages 1 and 2 by construction, since above their gate corners the gates of M1P and M3P follow X and the whole ripple appears as VSG.
     - major
     - Nothing may resonate: each stage's 10 MHz figure no higher than the larger of its 1 and 100 MHz figures. The datasheet gives every figure and the ripple that it allows.
     - ripple bench at tt, rows ripple_stage1 to ripple_stage3
     - Partly met. With rb6n at 2 kohm and 40 pF on VBN3, stages 1 and 2 meet the rule (ratios 0.70 and 0.67) and stage 3 reads 1.86 (6.09% at 10 MHz, 30.9% before), out of reach after three recorded attempts (listed). The datasheet gives the figures and the ripple that each stage allows.

Review of the large-signal runs
-------------------------------

The amplifier with both drawn cells extracted was read again at large signal, with the benches, notes and pending list and a CI run on a clean clone. Status gives the runs named in each row, with both drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - L1
     - IIP3 at 2.4 GHz falls with the tone spacing, from -5.3 dBm with tones 1 MHz apart to -11.7 dBm at 20 MHz, and is -14.5 dBm at 0.915 GHz with tones 20 MHz apart. Above the 2 to 4 MHz corners of the gate-bias networks each drain is a current-source node at the difference frequency.
     - major
     - A circuit change chosen after the option table of the design notes (Q1), with the drain-tied PMOS resistors kept (Q2). Budgets of -8 dBm at 2.4 GHz for every spacing from 1 to 50 MHz at tt and ss_hot, and -11 dBm at 0.915 GHz at tt.
     - linearity bench at tt (rows iip3_2g4_5mhz, iip3_2g4_20mhz, iip3_2g4_50mhz, iip3_0g915_20mhz), ``make iip3`` for 1 MHz and ss_hot
     - Partly met. No option of the design notes' table met -8 dBm at every spacing within the other rows, and no gate network was changed for IIP3. The change of rb6n to 2 kohm with 40 pF on VBN3, made for L4, raised IIP3 at tt to -7.06, -10.22 and -10.51 dBm with tones 5, 20 and 50 MHz apart and to -12.79 dBm at 0.915 GHz (linearity bench at commit 4a260ff). iip3_2g4_5mhz is met, and the three other rows are out of reach after three recorded attempts each (listed). ``make iip3`` gives -4.28 and -5.95 dBm with tones 1 MHz apart at tt and ss_hot, and at ss_hot -7.53, -9.82 and -9.67 dBm with tones 5, 20 and 50 MHz apart and -13.34 dBm at 0.915 GHz (datasheet, Linearity).
   * - L2
     - The model's IIP3 is the same at every spacing, 2.4 dB above the transistors at 1 MHz and 8 dB above at 20 MHz.
     - major
     - Each node's impedance at the difference frequency and each stage's second-order terms in the model, from the block benches. Budgets of 1 dB on IIP3 and 2 dB on the second harmonic.
     - tests/test_model.py, model bench, ``make iip3``
     - Open. The model has second-order terms with each node's measured admittance and the gates' measured voltages at the difference frequency, and each stage's gate corner, so its IIP3 follows the spacing (tests/test_model.py). On the core with the VBN3 change it reads 2.2 to 8.1 dB below the transistors at 2.4 GHz and within 0.9 dB at 0.915 GHz, and its second harmonic 6 to 7 dB above theirs, because the tone runs at 200 MHz see M6N's gate lag W by 11 degrees (``make iip3``, listed as iip3_model, datasheet Linearity).
   * - L3
     - After a 1 us, 0 dBm blocker the stage currents take 388 ns at ss_cold to come back within 2%, and stage 3 draws nearly three times its current during the blocker.
     - major
     - A budget of 200 ns at every corner.
     - blocker bench at every corner, row blocker_recovery
     - Open. After the VBN3 change stage 3 recovers within 200 ns at every corner, but stages 1 and 2 follow X, which CF1 steps by 32 mV when the blocker stops and the 2.5 kohm X resistor brings back in about 95 ns. The worst figure is 457 ns at ss_cold (stage 2). Out of reach after three recorded attempts on the X resistor and the gate resistors, the best 219 ns at ss_cold for 0.24 dB of NF (listed). The datasheet gives every corner.
   * - L4
     - A 180 mV supply step moves the stage 3 current by -99 and +179% and rings at 9 to 11 MHz, and 10 mV of ripple moves it by 12.9% at 10 MHz against 3.3% at 1 and 100 MHz.
     - major
     - Find the loop that rings and damp it, with no stage's 10 MHz figure above the larger of its 1 and 100 MHz figures (Q5). The datasheet gives each stage's figures and the ripple that they allow.
     - ripple bench at tt, rows ripple_stage1 to ripple_stage3
     - Partly met. The loop is the cancelling pair's ripple at W, passed to M6N's gate through CC6N, with M5P's active inductor and OUT's capacitance as the tank. rb6n of 2 kohm with a 40 pF NMOS capacitor on VBN3 holds G6N up to about 40 MHz: stages 1 and 2 meet the rule (0.70 and 0.67) and stage 3 falls from 8.47 to 1.86 (ripple bench at commit 4a260ff), out of reach after three recorded attempts (listed). The core's area is unchanged and signoff/core.toml ends SIGNOFF PASS. The datasheet gives each stage's figures and the ripple that moves it by 1%.
   * - L5
     - The even-order products of the single-ended path and the compression were nowhere in the datasheet.
     - minor
     - The second harmonic, IIP2 and input P1dB at both bands in the datasheet, with their runs and the model's second harmonic.
     - ``make iip3``
     - Met. The datasheet's Linearity section gives the second harmonic, IIP2 and input P1dB at 2.4 and 0.915 GHz from ``make iip3``, with the model's second harmonic beside them.
   * - L6
     - The worst NF is at 0.8 GHz, where the cancelling pair's own noise is 72% of the output noise.
     - minor
     - No corner worse after the L1 to L4 changes, and 3.5 dB at tt wanted. The design notes give the noise by device and where the 12 mW goes.
     - sparam bench at every corner, ``make noise-table``
     - Partly met. The VBN3 change lowered NF at every corner run (3.83 dB at tt, 4.62 dB at ff_hot and 4.28 dB at ss_hot, against 3.89, 4.67 and 4.35 dB). 3.5 dB at tt is still missed (stretch row nf_typical). The design notes give the noise by device at 0.9 and 2.4 GHz (``make noise-table``) and where the 12 mW goes.
   * - L7
     - The supply bench read an operating point, the device comments gave old currents, the notes put the pole at W near 1 GHz, and crossing_s22 had no attempts.
     - minor
     - A transient supply bench, the measured currents beside the devices, the measured pole, and three attempts for crossing_s22.
     - supply bench, design notes (Node W), doc/attempts (s22_*)
     - Met. The supply bench is a transient that agrees with the operating points within 0.001% on the schematic at tt. The comments give 1.74, 2.50 and 1.68 mA. The pole at W is 1.49 to 1.63 GHz from the impedance at W and v(W)/v(X) falls 3 dB at 2.00 GHz. crossing_s22 has three attempts, and the output termination at 110 ohm that meets it costs the S21 budget at ss_cold, so it stays listed.
   * - L8
     - After EN falls the supply current takes about 0.6 us at tt to fall under 5 uA, which the datasheet did not say.
     - minor
     - The time from EN low to the power-down current in the datasheet.
     - shutdown bench at the five corners (``make shutdown``)
     - Met. The datasheet gives the time from EN low to under 5 uA at the five corners, 0.52 to 0.86 us (``make shutdown`` at commit 80b2117).
   * - L9
     - ``make sim`` stopped after the sparam run on a clean clone, because ``signoff sim`` exits non-zero when a row misses at tt.
     - major
     - ``make sim`` runs every bench that it names and draws its plot whatever rows miss, lists the missed rows, and fails only when a run fails. ``.ci/run`` runs it.
     - ``make sim`` in ``.ci/run``, tests/test_sim_summary.py
     - Met. ``make sim`` runs the sparam, system and power benches whatever rows miss, lists the missed rows with scripts/sim_summary.py and draws its plot, and ``.ci/run`` runs it before ``make test``.
   * - L10
     - The review tables were missing.
     - minor
     - The tables Q1 to Q5 and L1 to L10 in this document.
     - this document
     - Met.
   * - L11
     - With EN and MUTE_REQ high, S21 reached 13.2 dB at ss_hot.
     - major
     - Mute shunts of 100 um at X and 60 um at RFOUT.
     - mute bench, row mute_s21
     - Met, -5.06 dB at ss_hot.
