Design failures
===============

Each failure met while building the amplifier, with its cause and the fix that was made. Figures name the run that showed them.

Wake-up sequencer
-----------------

- **Reset test passed on an unknown design.** The first Icarus bench reported no unknown outputs while every output was X. Its enable started at 0, so no falling edge fired the asynchronous reset, and the monitor was armed by that same missing edge. The bench now starts the enable at X, drives it low at time zero and arms the monitor 1 ns later.
- **Every compare failed in the first self-checking run.** The sequencer testbench counted 25408 failures on the clean RTL, because ``$isunknown`` of the two outputs joined in one vector returns 1 for two known bits in Icarus 13. Each output is now tested on its own, and the clean run gives 0 failures.
- **Reference model one edge ahead.** With seeds 12 and 16 the model ran one edge ahead of the RTL and the netlist (2 failures each). bias_ok rose exactly 2 ns after a rising edge, in the time step in which the model judged that edge, so the model read the new value before its change time was recorded and took the sample as a certain high. The model now also treats an input whose value differs from the last recorded one as unsure, and seeds 1 to 60 give 0 failures on the RTL and on the netlist (``python3 benches/sequencer/run.py`` with ``+seed=N``).
- **Setup repair left undone in the flow.** With a 2 ns bound on the asynchronous inputs, the stock flow ended floorplan, clock-tree and global-route repair with RSZ-0062. The path from ena to the clock gate's enable pin had 0.157 ns of slack at the slow corner against the 0.2 ns setup margin, because the nor2_1 driver gave a 1.28 ns edge at the pin into 30 fF. The synchronisers need no such tight bound, so it became 5 ns, which the routed design meets with 2.16 ns to spare (``make flow``).
- **Empty figures from a control-block measure.** A ``meas ... when v(x)={vddd/2}`` inside ``.control`` failed because a ``.param`` is not visible there. Decks now pass such values with ``.csparam``.
- **Power-down current read 20% low.** At a 0.5 ns step the transient read 0.32 uA at ff, 1.98 V, 105 C, against 0.396 uA at 0.05 ns and 0.3955 uA at 0.02 ns. The clock gate's charge spikes were under-integrated. The powerdown bench uses a maximum step of 0.05 ns.

Bias cell and control
---------------------

- **Start-up stuck at ss_cold.** A strong start-up NMOS from PB to NB tied the two nodes together, and the loop parked at about 0.1 uA with 1.62 V across one PMOS and one NMOS diode. The start-up device is now weak and long (0.42/4) and pulls PB to VSS, so it only injects current.
- **No headroom in the reference.** Long PMOS in this kit have a VSG of 1.2 to 1.35 V at ss_cold, so the first 8/2 diode left too little room at 1.62 V. The resistor moved into the PMOS source and the PMOS became wide L = 1 devices (16/1, K = 4).
- **ENA high during a slow supply ramp.** ENA followed VDDA between 0.4 and 0.9 V during a 1 ms ramp, because the reset flag's long PMOS pull-up could not conduct below its threshold. The flag is now pulled up by a 300 kohm resistor, and ENA is a NOR of the Schmitt output and the flag.
- **Operating point failed at ss.** A single L = 20 NMOS stopped the 0 V operating point with "timestep too small" at ss_cold and ss_hot. Two L = 10 devices in series replaced it.
- **Power-down current of 1.06 uA at ff_hot.** PMOS of L = 0.15 um that are off in power-down leak about 0.1 uA per um there (PDB driver, MUTE gate, BIAS_OK inverter). Every such PMOS now has L = 0.25 um (10 pA per um), and the bias and control cells draw 1.8 nA.
- **A 5 ns EN pulse disturbed ENA.** The reset stack took the raw EN as a gate, so a 5 ns low pulse raised the flag to 0.58 V and ENA dipped 65 mV. The detector and stack are now gated by the filtered enable.
- **Power-on reset released 82 mV under the lowest supply.** The detector released ENA once each supply exceeded an NMOS diode drop plus a stack VGS, with both devices near threshold (8 um diode at 2.8 uA, 8/0.15 stack at 6 uA). Over 50 mismatch samples at ss_cold it released at 1.516 to 1.538 V. The detector diodes and the upper two stack devices became 40 um wide, so both run below threshold, and the worst of 50 samples is now 1.379 V (``signoff sim signoff/hayloft.toml por --corner ss_cold``). Wider devices (60 and 80 um) brought the ff_hot release to 0.74 to 0.80 V, too close to the 0.64 V at which the sequencer still counts.
- **Power-on reset row judged the wrong supply.** With VDDA at 1.98 V and VDDD at 1.62 V, VDDA read 1.646 V at release while VDDD was the supply that tripped, so the row would have failed falsely. The por bench prints the lower of the two supplies at release, and the row judges that figure.
- **Flip-flop holding level read too low.** With VDDD held low for 3 us the count survived down to 0.03 V at ff_hot, because the latch nodes had no time to leak. A dwell of 100 us loses the state at 0.12 V and keeps it at 0.13 V.
- **A failed measure hid a start-up case.** The worst-case pick silently used the remaining cases when one measure failed. A failed measure now leaves a ratio of 0, which fails the row.

- **Stage currents that followed the supply.** The stage drains sit one PMOS VSG below VDDA, while each VBN diode saw only its own VGS, so the stages drew 0.74 to 1.19 of the mirror ratio and a droop from 1.8 to 1.62 V at tt cut every stage current by 12%. A replica of the matching stage, with its PMOS self-biased to its own drain, now sits in a loop that holds its NMOS at the mirrored reference current, and VB feeds the three VBN ports.
- **Replica loop still 9% off over the supply.** The first loop moved the stage currents by 9.6% at ss_cold for VDDA from 1.62 to 1.98 V (``signoff sim signoff/hayloft.toml supply --corner ss_cold``). Half came from the reference itself and half from the 2 um NMOS mirror into the sense node, whose drain follows VDDA. The reference and its mirrors went to L = 4 um, and the mirror xmnt and the reference's xmn2 got cascodes biased from a dense diode, which brought the change to 1.5%.
- **Driver that moved the sense node.** With a 2/0.15 um driver, M moved 55 mV against T over the supply, and the sense PMOS read the replica current 5% differently. The driver became 12/0.25 um, whose VSG stays close to the replica's.
- **Settling at ready of 2.16% at ss_cold.** With the loop, VB reached its final value within 20 ns of the reference, so the stages switched on hard, W fell to 0.02 V and CF1 kicked X by -156 mV, which the X resistor (4.9 kohm, 180 ns) let recover too slowly (system ss_cold, stage 2). A smaller compensation capacitor gave 1.71% for 12 degrees of phase margin. The X resistor became 2.5 kohm (90 ns), which gave 0.24%.
- **Wake-up 0.25 us later with the drawn bias cell.** The extracted cell made ready rise at 1.81 us at ss_cold and ss_hot against 1.59 us with its schematic, because the 0.42/10 um start-up pull-up charged ST too slowly for the larger NB and PB loads. A 0.42/4 um pull-up and a 1/4 um injector brought ready back to 1.56 us, and 1.59 us with the final replica (system ss_cold).
- **Stage spread of 14% with a small replica.** One replica at 1/18 of the matching stage set all three stage currents, so its mismatch was common to them, and the stage spread rose from about 11% to 14.2% extracted, with sigma(S21) of 0.97 dB. The replica became a quarter of the matching stage, at 0.5 mA more, and the three attempts are kept as doc/attempts/bias_spread_replica_small.txt, bias_spread_replica_half_sense.txt and bias_spread_replica_quarter_sense.txt. The attempts on the old diode bias stay in doc/attempts as well.
- **Phase margin of 51 degrees once drawn.** The larger replica's layout put more capacitance on VB and T, and with 1.9 pF on M the extracted loop kept 51 to 58 degrees (``signoff sim signoff/hayloft.toml loop``). The compensation capacitor became 6.3 pF, and the margin is 74 to 78 degrees.

Signal path
-----------

- **Scratch S21 2.3 dB above signoff's.** Scratch decks ran without ``ngbehavior=hsa``, under which a many-finger NMOS at L = 0.15 um carries 25 uA/um at VBNk instead of 34 uA/um. The gm/ID sweep and every scratch deck now use the same ``.spiceinit`` as signoff, and the NMOS were resized.
- **NF of 5.4 dB and no cancellation.** With RF1 of 200 ohm, 1 + RF1/Rs was too small and the cancelling path was over-weighted, so the residual exceeded 1. RF1 became 770 ohm and RF2 760 ohm.
- **mu of 1.13 at 0.1 GHz.** With CF2 of 2 pF and CO of 7 pF, S22 approached 0 dB at the low end. CF2 became 5 pF and CO 9.8 pF, and mu is 1.22 or more.
- **Phase trim that made cancellation worse.** A capacitor at W brought the two paths within 4 degrees but raised the residual at 0.8 GHz from 0.18 to 0.30, because the cancelling path was under-weighted there. The capacitor was removed.
- **Bias 2.34% off at ready.** The first system run at tt missed the 2% settling limit in stage 2. With the 22 pF source block, the 41 kohm X resistor and the 37 pF at X recovered with 1.5 us from the step that CF1 couples from Y at wake-up. The X resistor became 4.9 kohm (180 ns), and the error is 0.12%.

- **Gain lost at ss_hot on the extracted first cut.** With the first sizes the extracted amplifier gave 8.93 dB of S21 and 5.04 dB of NF at ss_hot, because Y and W rolled off from a pole near 1 GHz. Every core transistor moved to L = 0.15 um and the PMOS halves were narrowed (M1P 200 to 144 um, M3P 320 to 192 um), which gave 10.39 dB and 4.27 dB at ss_hot.
- **S11 of -7.17 dB at ss_hot after the PMOS were narrowed.** R_in was 104 - 45j ohm at 0.8 GHz, because the pole at Y makes v(Y)/v(X) lag by 43 degrees and the feedback conductance falls with its real part. Cutting RF1 alone did not help. A wider M2N (72 um), a narrower M5P (88 um), RF1 of 700 ohm and L1 of 3.3 nH gave -8.58 dB.
- **S21 of 9.79 dB at ss_cold.** The constant-gm reference gives about half the tt stage currents at ss_cold. RF2 went from 760 ohm to 1.1 kohm, which loads W less.
- **Mirror ratio that moved with finger width.** Once the stage fingers became 2 um wide, the 1 um fingers of the VBN diodes set a different current density, and the amplifier drew 13.7 mW at tt against the 12 mW row (power tt). The diodes now have the stages' 2 um fingers, and the power is 11.15 mW.
- **Output match through RF2 alone.** R_out is (RF2 + R_W)/(1 + gm6 R_W) and gm6 R_W is about 5. RF2 at 380 ohm gave S22 of -5.7 dB on the schematic, and at 550 ohm -4.4 dB on the extracted core with 1 dB less S21. A 128 ohm shunt at RFOUT meets the S22 budget. With the first extracted sizes it took S21 at ss_cold to 7.93 dB, and it was added only after the wider fingers had given back the gain.
- **Cancellation residual, three attempts on the extracted core (budget not met).** Path B reaches OUT with 0.85, 0.78 and 0.64 of path A's magnitude at 0.8, 1.6 and 2.5 GHz at tt, but 21, 45 and 70 degrees late, from the pole at W. RF2 at 550 ohm gave 0.40, 0.64 and 0.92. M5P at 64 um, to bring the magnitudes equal, gave 0.36, 0.73 and 1.03. L1 at 5 nH, to turn the source admittance, gave 0.30, 0.75 and 1.14, because C_X outweighs the inductive part at 2.5 GHz.
- **Capacitor across RF1 (budget not met).** A 0.1 pF capacitor across RF1 gave path A the lag of W and 0.13, 0.17 and 0.43 on the schematic, but raised NF at ss_hot from 3.79 to 4.23 dB. On the extracted core it gave 0.02, 0.25 and 0.64 with S21 of 9.0 dB at ss_cold. A sweep of 50 to 130 fF with M5P of 128 to 192 um and RF1 of 700 to 1140 ohm found no point that met 0.25 at 0.8 GHz and kept S21 at ss_cold. The best kept point (75 fF, M5P 176 um, RF1 880 ohm) gave 0.39, 0.39 and 0.54 at tt, and 8.54 dB of S21 at ss_cold with the present bias, under the 9 dB row, so it was not kept.
- **NF at ss_hot, four attempts on the schematic (budget of 3.5 dB not met).** With the capacitor across RF1, NF at ss_hot was 4.33 dB. NMOS at L = 0.25 um gave 4.69 dB, stage 2 at 28% more current 4.25 dB, and M3P at 400 and 480 um 4.36 and 4.46 dB. The cancelling pair sets most of the noise factor (0.6 to 0.8 at 1.6 GHz). The extracted core now gives 4.44 dB at ss_hot.
- **S21 margin at ss_cold.** With the output termination, S21 at ss_cold was 9.53 dB, the worst mismatch sample 8.26 dB and the system gain 9.33 dB (sparam and system ss_cold), each within 0.5 dB of its row. A 141 ohm termination took S22 at ss_hot to -7.83 dB, over the -8 dB row. M6N went from 60 to 72 um (stage 3 at 1.74 mA at tt) and RF2 from 1.1 to 1.32 kohm, which gives 10.73 dB, 9.54 dB and 10.52 dB for 0.49 mW more at tt.
- **S11 at ss_hot on the schematic, three attempts (budget of -10 dB not met).** The worst point is at 0.8 GHz, where the input impedance is 99 - 7j ohm (``signoff sim signoff/hayloft.toml sparam --corner ss_hot --schematic --samples 0``, -9.59 dB), so R_in sits high because the matching pair's gm falls at 105 C. L1 at 4.3 and 5.6 nH (with a Q of 10) gave -9.50 and -9.25 dB, because its loss adds to R_in. RF1 at 650 ohm gave -10.06 dB with NF at ss_hot rising from 4.54 to 4.68 dB, and at 600 ohm -10.58 dB with 4.84 dB. Both budgets of the row budgets pull RF1 in opposite directions, and 650 ohm would meet S11 on the schematic by 0.06 dB only, with about 0.2 dB less on the extracted core. RF1 stays at 700 ohm, which meets the locked -7 dB row by 2.4 dB on the extracted core.
- **Bias mismatch, three attempts (budget not met).** Over the 50 ss_cold samples, 8 um diodes at 200 uA spread the stage currents by 9.3% with sigma(S21) of 0.71 dB, and 16 um diodes at 400 uA by 8.2 to 8.6% but at 12.56 mW. As the diodes grow the stage currents correlate by up to 0.75, so the rest comes from the reference. A reference at four times W and L, with the mirrors at L = 2 um, gave 7.7 to 7.8% and 0.47 dB, but the larger gate load on PB delayed ready to 2.47 us at ss_cold (system ss_cold), over the 2 us row.

- **Cancellation with the supply-held bias, three more attempts (budget not met).** With S21 at ss_cold back to 12.5 dB, a capacitor across RF1 (a lumped capacitor beside the extracted core, ``signoff sim`` of the sparam bench with one added line) gave residuals at tt of 0.24, 0.50 and 0.81 at 50 fF, 0.19, 0.42 and 0.75 at 75 fF and 0.15, 0.37 and 0.73 at 100 fF, with S21 at ss_cold of 11.3, 10.8 and 10.3 dB and NF at tt of 3.91, 3.93 and 4.04 dB. Without the output shunt and with RF2 at 500 ohm, less resistance at W gave 0.32, 0.59 and 0.91. The pole at W keeps path B behind path A above 1 GHz, and the noise figure, set by the cancelling pair, did not fall at any point, so the capacitor was not added.
- **Output match through RF2, once more on the new bias (budget not met).** Without the 128 ohm shunt, RF2 of 700 ohm gave S22 of -4.3, -3.4 and -3.2 dB at tt, ss_cold and ss_hot, and 500 ohm -5.2, -4.1 and -3.8 dB, against the -8 dB row, with S21 of 14.8 and 14.1 dB at tt (``signoff sim signoff/hayloft.toml sparam``, both cells extracted). R_out stays near 170 ohm, since gm6 times the resistance at W is about 5. The shunt costs 1.0 to 1.7 dB of S21 and about 0.2 dB of NF at tt against these points, and it stays.
- **Current moved into the cancelling pair (not kept).** Stage 2 at 25% more width (3.08 mA at tt) gave NF of 3.55, 3.99 and 4.29 dB at tt, ss_hot and ff_hot, but 1 mW more, over the 12 mW row. Moving the same current out of stages 1 and 3 kept the power and gave 3.67, 4.13 and 4.42 dB, but S21 at ss_cold fell to 11.73 dB and S22 at ss_hot to -8.06 dB (``signoff sim signoff/hayloft.toml sparam``, both cells extracted, records in doc/attempts). Neither reached 4.1 dB at ff_hot, and the residual did not move (0.38, 0.77 and 1.07 at tt).
- **Gate area on the flicker device (not kept).** M4N carries nearly all the flicker noise (15.7% of the output noise at 0.8 GHz at tt). M2N and M4N at L = 0.18 um with 20% more width each cut the flicker share from 17.3 to 13.0%, and NF at ff_hot from 4.67 to 4.55 dB, but NF at tt rose from 3.89 to 3.98 dB and S21 at tt fell by 0.4 dB, because the wider gates load X and W. Both stay at L = 0.15 um.
- **Pole at W carried over from the first cut.** The design notes and the pending list put the pole at W of the present core near 1 GHz, the figure of the first extracted cut. A scratch AC run of the sparam deck at tt with a current injected at W (both cells extracted, commit ff37a1d) gives 1.5 to 1.6 GHz from the impedance at W, and a 3 dB fall of v(W)/v(X) at 2.0 GHz. Every statement now gives these figures (Design notes, Node W).
- **S22 at two crossings (budget not met).** S22 reads -9.37 dB at ss, -40 C, 1.98 V and -9.53 dB at ff, 105 C with the passives high, against the -10 dB budget of s22_typical. In scratch copies of the cells (``signoff sim`` of the sparam bench at both crossings and the five corners, both cells extracted), a 20 pF CO gave -9.40 and -9.56 dB, RF2 of 1.1 kohm -9.61 and -9.79 dB, and M6N at 80 um -9.63 and -9.84 dB for 11.94 mW at tt. The output termination at 110 ohm gave -10.72 and -10.78 dB with S21 at ss_cold of 12.17 dB against its 12 dB budget and 0.003 to 0.006 dB more NF, and every other sparam row, the mismatch and model rows and the system gain at ff_cold held. It is not in the cells yet (records in doc/attempts).
- **Gate follower that rang and turned off at ss_cold (not kept).** An OTA on each stage PMOS gate, taking the low-passed drain and gate and driving the gate, gave an IIP3 of -7.60 dBm with tones 20 MHz apart at tt against -11.70 dBm, for 0.28 mW. Its 0.5 mS a stage closes a loop with the PMOS that rings at 42 MHz, so stage 3 moved by 36.6% at that frequency under 10 mV of ripple and IIP3 with tones 50 MHz apart fell from -11.26 to -11.85 dBm. At ss_cold the drains sit at 0.50 to 0.55 V, under the NMOS pair's input range, and the OTAs draw 0.5 uA. With the OTA output directly on every gate its noise raised NF at tt from 3.89 to 4.43 dB, and an RC filter of about 110 MHz at the outputs of stages 1 and 2 brought it to 3.94 dB. These are scratch runs on a copy of the extracted netlist, and the devices, runs and figures are kept in doc/attempts (Large-signal linearity, attempts 0 and 1).

Drawn core
----------

- **Via enclosures and met3 spacing.** The first draw failed nine rule groups in the kit's KLayout deck and Magic's rules. The via1 at each end of a source or drain column sat 0.07 um from the end of its met1 strip, the met2 rails stopped 0.13 um past the outer columns, a via2 array sat on a 0.5 um met2 wire, and a source stub and a drain stub one finger pitch apart left their met3 corners 0.28 um apart. The strips, rails and pads were grown and the stubs moved apart.
- **Floating capacitor units.** LVS found 14 MIM groups against 8 in the schematic, because the met4 plates of a 2 x 2 capacitor were joined only through the first row and column. A met4 bar now runs through every row of units.
- **Latch-up spacing in tall rows.** Routing the drains out below each row made the rows about 3 um taller, and Magic's LU.3 rule (P diffusion within 15 um of an N tap) failed in the middle row of the PMOS block. Tap strips joined to the ring now run between rows.
- **Seven dB of gain lost to wiring.** The first compact floorplan, with the capacitors over the arrays, gave 8.4 dB of S21 at 2.5 GHz at tt for the whole amplifier against 15.7 dB on the schematic (``signoff sim signoff/hayloft.toml sparam --corner tt --samples 0``, with and without ``--schematic``). The wiring added about 190 fF from Y and 210 fF from W to the supplies, 160 fF from X to VSS, and 10 to 35 fF from each input gate to its own drain, which the stage gain multiplies. Removing the extracted capacitors of one net at a time gave back 2.8 dB (W), 2.2 dB (Y) and about 1 dB for each input gate. The capacitors moved off the arrays, the drains now leave each row downwards while gates and supplies leave upwards, each column's met1 covers only its own rail, and no drain column runs beside its own gate column. Y and W fell to 103 and 130 fF, the gate-to-drain couplings to 2 to 10 fF, and S21 at 2.5 GHz rose to 11.3 dB at tt with the same sizes.

Drawn bias cell
---------------

- **Dummies of long devices left floating.** The first extraction of lna_bias held 20 NMOS and 15 PMOS against 12 and 11 in the schematic (parallel ones counted as one), with nets of one gate and one column each (``signoff extract signoff/bias.toml lna_bias``). A dummy joins its gate to its columns through the met1 of the gate bar, and at the 2.3 um and 1.3 um pitch of the L = 2 and L = 1 um fingers the bar no longer reached the outer columns. A dummy's bar now spans all its columns, which leaves the core's GDS as it was.
- **A false tail after the enable edge.** With the startup bench's largest step of 2 us, the enable copy of the bias bench read 0.9916 of the started copy at tt. At 0.5 us VB was still drifting 150 us after the edge, while at 0.05 us it settled within a few us. At 0.2 us the ratio was 0.9998 and at 0.1 us 1.0000, so the bench now steps at 0.1 us (about 25 s a corner).

Testbenches
-----------

- **Timestep too small at a clock edge.** The system and powerdown benches stopped at a clock edge with "timestep too small" on the clock source, with a print step of 10 ps (system) and a maximum step of 0.05 ns (powerdown). The print step became 0.1 ns and the maximum step 0.04 ns.
- **Sequencer miscounted in the power-on bench.** With a 1 us maximum step for the 1 ms ramp, the counter skipped and repeated states once the clock ran, and ready never rose at tt. An idle pulse source meant to force breakpoints changed nothing. The bench sets ``trtol=1``, and the count is exact.
- **Slow power-on reset bench.** The first por bench ran the whole circuit and took 17 s a run, about 14 CPU-minutes for the 50 samples. It now runs lna_ctrl and lna_bias on transistors with the stages' switch gates, the sequencer's inputs and the mute gate as capacitors of their size, at 2.4 s a run. Its first 8 samples on the whole circuit read 1.370 to 1.375 V, inside the 1.370 to 1.379 V that the 50 samples of the short bench give.
- **A .param inside .control.** A ``let`` line that divided by ``{vdd}`` voided the first por run. The release is now taken from the last rising edge of ENA against VDDA/2, which needs no parameter.
- **CI over its 30-minute aim.** The extracted core has 260 transistors, one for each drawn finger, against 12 in the schematic. At a 0.1 ns largest step the glitch, ramp and powerdown benches took 520, 696 and 570 s at tt (``signoff sim signoff/hayloft.toml BENCH --corner tt --samples 0``, four at once), and a clean-clone CI took 31 to 33 minutes. The glitch, ramp and system benches now take a largest step of 1 ns, since the step control follows the clock edges and the 2.4 GHz tone on its own. The powerdown bench keeps its 0.04 ns step but averages 16 clock periods from 0.25 us, because its operating point is already the power-down state. The same runs then took 125, 164 and 213 s, and the system bench 139 s. No figure moved: glitch 0 falls and 0%, ramp 0.0001% and powerdown 0.218 uA at tt, system 13.184 dB, 1.4682 us and 0.1614% at tt and 10.518 dB, 1.5625 us and 0.894% at ss_cold, and powerdown 0.435 uA at ff_hot.

- **Start-up bench too coarse for the bias loop.** At a 2 us largest step the startup bench read 0.957 for the enable case at ss_cold, while a run at a 5 ns step settled to the started copy within 2 us of the edge. The bench now steps at 0.1 us, which reads 1.0000.
- **A circuit fault that the drawn bias cell hid.** The planted fault that cut the start-up device's drain patched cells/lna_bias.spice, which no bench simulates once the cell is drawn, and a layout patch voided the startup bench instead of failing it, because a layout fault keeps only the top cell's labels and the bench's initial conditions name inner nodes. The circuit fault is now mute_on_pdb, a mute NOR that takes PDB for PD in lna_ctrl, which row s21_band catches.
- **Recovery read from trapezoidal ringing.** The first blocker run at ss_cold read a recovery of 1489 ns for stage 1, whose current was back within 2% after about 400 ns (``signoff sim signoff/hayloft.toml blocker --corner ss_cold --samples 0``, both cells extracted). Once the blocker stopped and the step grew to 1 ns, the trapezoidal steps carried each capacitor's last RF current on as a point-to-point swing, 4 mA on the stage 1 sense current at ss_cold and 1 mA at tt, and the 4 ns mean over ten blocker periods covers only four samples of it. A PWL corner at the end of the blocker cut the swing to 0.1 mA on the schematic but did not remove it. The bench now runs with ``xmu=0.45``, which clears it within 20 ns, gives the same 101 ns at tt on the schematic and reads the gain about 0.8 dB low both before and after the blocker.
- **One-period tone window refused.** The ripple bench checks that the amplitude of each burst is steady by reading both halves of its window, and at 1 MHz each half is one period. The first run failed there, because the half held 0.9999999999999997 periods and the tone measure asked for at least one before rounding. It now rounds first.
- **Supply ripple read low at 100 MHz.** At a 1 ns largest step the ripple bench read the 10 mV on VDDA at 100 MHz as 9.68 mV (schematic, tt), because the output points were 1 ns apart and the tone was interpolated between them. The bench steps at 0.2 ns at most and fails unless VDDA's ripple reads within 1% of 10 mV at each frequency. The same interpolation reads the blocker's 2.45 GHz EMF 1.2% low, so the blocker bench allows 5% in the check of its drive.
- **A supply bench that never used the corner's supply.** The transient supply bench (commit b23df48) fed VDDA from its own ramp of 1.62 to 1.98 V and never used the corner's supply, so the first whole ``signoff run signoff/hayloft.toml`` after it (commit 80b2117, CI on a clean clone) gave no value for supply_stage1 to supply_stage3. The bench now wakes the amplifier at the corner's supply and moves VDDA to 1.62 V at 1 us before the ramp. At tt it reads 1.689, 1.768 and 2.237% against 1.690, 1.770 and 2.250% before (``signoff sim signoff/hayloft.toml supply --corner tt --samples 0``).
- **Linearity, model and blocker benches over their time-outs.** At commit fafff74 the two-tone decks ran about twice as slowly as when the bench was written (Design notes, Linearity): the 5 MHz pair took 6.7 minutes against 3 and the whole bench about 19 minutes on its two threads, so ``signoff sim signoff/hayloft.toml linearity --corner tt --samples 0`` stopped at its 15-minute limit twice with the last pair unfinished. The 0.915 GHz deck at -45 dBm, run by hand from that folder, took 194 s both with the netlists of commit 4b90280 and with those of commit fafff74, so the new mute did not slow it. The bench's limit is now 30 minutes. With HAYLOFT_LINEARITY_JOBS=4 the bench took 12.0 minutes. In the first clean-clone CI at commit 8c8ff8a the model bench, which took 4.5 minutes at tt alone, stopped at its 5-minute limit at four of the five corners while the blocker and linearity benches ran beside it, so its limit is now 15 minutes. That CI took 61 minutes. The blocker bench at tt took 840 s with the circuit of commit 4b90280 and 828 s with that of commit fafff74, both started together. In the next CI, at commit a08dc67 (63 minutes), the five blocker runs ran beside the linearity bench and the one at ff_cold stopped at the bench's 20-minute limit, so blocker_recovery gave no value there. The blocker bench's limit is now 30 minutes.

Mute
----

- **A mute that still amplified.** With EN and MUTE_REQ high, the state that the sequencer holds from enable to its 32nd count, S21 read up to 10.86, 10.84, 13.16, 10.72 and 7.67 dB at tt, ss_cold, ss_hot, ff_hot and ff_cold, a depth of only 3.6 to 6.2 dB (``signoff sim signoff/hayloft.toml mute --samples 0`` at commit 4b90280, both cells extracted). The only mute was a 20 um shunt at RFOUT, about 38 ohm at tt and 56 ohm at ss_hot, behind a stage that drives RFOUT like a current source. No bench drove the amplifier enabled with the mute on, since the sparam, system and linearity benches hold MUTE_REQ low and the powerdown bench reads only the supply current. The mute bench and its row mute_s21 now do. In scratch copies of the cells, with the mute and sparam benches at the five corners, the RFOUT shunt alone at 200, 300 and 400 um gave -0.13, -3.23 and -5.51 dB at ss_hot, but S22 at ss_hot of -8.22, -8.07 and -7.91 dB against the -8 dB row and S21 at ss_cold of 12.32, 12.24 and 12.13 dB against its 12 dB budget. A switch from M6N's gate to VBN3 stayed open at ss_hot (schematic core), because VBN3 sits at 0.84 V there, which leaves the switch 0.78 V of VGS against a threshold that its body effect raises. A 100 um shunt at X with the RFOUT shunt at 60 um gives -10.23 dB at tt and -5.06 dB at ss_hot, with S22 at ss_hot of -8.39 dB and S21 at ss_cold of 12.28 dB (commit fafff74, Design notes, Mute).
- **Input shunt pumped by a blocker.** With its gate held at AC ground by 1 pF, the open X shunt conducted at the negative peaks of the 0 dBm blocker and stage 2 took 333 ns to recover at ss_hot, against 55 ns before (``signoff sim signoff/hayloft.toml blocker --corner ss_hot --samples 0``). The gate is now fed through 100 kohm, so it follows X by about half when the shunt is open, and the same run gives 107 ns.

Model
-----

- **Tone runs stalled on 1 F port capacitors.** The block bench drives each port of lna_core through a large capacitor, and at 1 F the transient stopped with "timestep too small" once X was driven. The tone runs now use 10 nF (0.08 ohm at 200 MHz), and the AC runs keep 1 F.
- **Tone runs stalled in the power-on reset.** With lna_ctrl in the core's block bench, the tone runs stalled on the reset's sub-threshold nodes. The block bench holds PD and PDB at their active levels, since the power-on reset plays no part in the small-signal or tone figures.
- **An alter that did nothing.** ``alter @vport_$port[sin]`` inside a ``foreach`` loop left every tone run without a drive. The extraction refused the runs, because both amplitudes gave the same result, and the bench now writes one alter line for each port.
- **A fit check that passed a NaN.** The check of each fitted element divided 0 by 0 for an absent element and let the NaN through. It now fails unless the error is known to lie within its tolerance.
- **Two-tone levels outside the cubic region.** The first ``make iip3`` run at -35, -30 and -25 dBm a tone read an IM3 slope of 2.46, so the extrapolated intercepts (-7.9 to -5.3 dBm) meant nothing. The run now uses -45, -40 and -35 dBm at a reltol of 1e-5, and the script fails unless the slopes between the two lowest levels are 1 and 3 within 0.1 and 0.3.
- **Two-tone products read before the bias had settled.** The first two-tone run read its products from 20 ns, and gave -8.87 dBm at tt with an IM3 slope of 2.88. The gate-bias networks (tau of 40 to 73 ns) were still taking up the rectified current of the tones. The same run carried on to 620 ns reads -8.12 dBm from 220 ns and -8.13 dBm from 420 ns, with slopes of 1.00 and 2.99. linearity.py drops the first 300 ns and fails unless the IM3 of two successive beats at 5 MHz agrees within 0.1 dB.
- **Model IIP3 4.3 dB above the transistors.** With each stage's a3 taken with its output held at AC ground, the model gave -4.54 dBm at tt. The tone bench now also drives each stage's output, alone and together with its input in phase and a quarter period later, and the model adds the terms in which the output swing takes part (Design notes, Model). The same bench now gives -6.26 dBm at tt.
- **An output term 36 times the input term.** The first quadrature tones started at a phase of 90 degrees, so each driven output port stepped to its peak at time zero. The 10 nF port capacitor then recovered slowly through the node, and the harmonic fit read that recovery as a third harmonic that grew in proportion to the drive (the normalised value fell by 3.2 times from 20 to 40 mV). The fit gave a12 of 0.68 A/V^3 for the matching pair and a model IIP3 of -19.7 dBm. The quadrature ports now start a quarter period late, and a12 is 0.008 A/V^3.
- **A stage fit that the VBN3 change broke.** With rb6n at 2 kohm (commit 4a260ff) the model bench stopped at every corner, because M6N's forward term missed its fit of gm and transcapacitance by 4.9 to 6.2% (``make iip3`` at commit 80b2117). The gate now follows W through a high pass at about 40 MHz, which turns the forward term by 11 degrees at 0.2 GHz. Each stage's forward term is now fitted with a gate corner, which reads 39.8 MHz for M6N and 1.8 to 2.6 MHz for the others at tt, and M6N's gate voltages at the difference frequency are referred to the band through the same corner. The tone runs that give the stage coefficients stay at 200 MHz, where M6N's gate still lags W by 11 degrees, and the model's IIP3 at tt fell from -10.07 to -14.17 dBm against -10.22 to -10.51 dBm from the transistors with tones 20 and 50 MHz apart (``signoff sim signoff/hayloft.toml model --corner tt --samples 0`` at commit ede5123), so the model now reads below the transistors (listed as iip3_model). The next CI run (commit 9e6a924) stopped the bench again at ff_hot and ff_cold, where its check found M6N's a1 from the tones 5.8 and 6.4% under gm. a1 is the in-phase part of the forward term at the 200 MHz tone, which the gate corner lowers, so the check now compares a1 with the in-phase part of the fitted forward term at 200 MHz.
- **Model IIP3 against the transistors with tones 5 MHz apart (budget not met).** The model gives -6.26 dBm at tt and -4.63 dBm at ss_hot. The transistors read -6.43 and -5.24 dBm with tones 1 MHz apart, within the 1 dB budget, but -8.13 and -7.78 dBm with tones 5 MHz apart, 1.87 and 3.15 dB under the model (``make iip3``, extracted core). The model is quasi-static, so it cannot follow the spacing. The gate-bias networks have their corners at 2 to 4 MHz, and above them the products at f2 - f1 that the stages make reach each gate and mix with the tones once more. A scratch run at tt, with a copy of the extracted core whose six gate resistors were cut to a tenth of their length (corners above 20 MHz), read -5.95 dBm at 5 MHz (-45 dBm a tone, products from 220 ns). Tones 25 and 50 MHz apart, in a short run with only 20 ns of settling, read about -11 dBm. Matching the model at 5 MHz would need the second-order terms of each stage and the impedance of every node at f2 - f1, which the model does not have.
- **Model IIP3 apart from the transistors again with the new bias (open).** ``make iip3`` at commit 27bde22, with both drawn cells extracted, reads -5.93 and -6.84 dBm at 1 MHz spacing at tt and ss_hot, against -3.54 and -5.29 dBm from the model. The model had been within 0.2 and 0.6 dB of the transistors with the bias that followed the supply. The model's figure at tt moved by 2.7 dB while the transistors moved by 0.5 dB, and no run has yet shown which fitted term moved.
- **Second-order terms with every gate taken from its input node.** The first model with second-order terms scaled each stage's input at the difference frequency by its forward transadmittance over gm, and read -9.41 dBm at tt with tones 20 MHz apart at 2.4 GHz, against -11.70 dBm from the transistors. A scratch two-tone run at -45 dBm a tone that recorded X, Y, W, OUT and the six gates (extracted cells of the model bench's tt run) put the model's voltages at the difference frequency within 9% of the transistors' at Y, W and OUT, but M5P's gate carried six times Y's voltage there, because it follows OUT (0.11 of it) through its bias resistor. The low sweep of the block bench now records the gates of M5P and M6N, and the model reads -10.01 dBm. The pairs' own PMOS gates follow their drains in the same way (M3P's gate carries 0.10 of W), and the model's voltages at the second harmonic are twice the transistors' at X, Y and W, so the 1 dB budget is still missed (Design notes, Model).

Linearity
---------

- **IIP3 that falls with the tone spacing (open).** The linearity bench at tt, both drawn cells extracted, reads -7.94, -11.61 and -11.16 dBm at 2.4 GHz with tones 5, 20 and 50 MHz apart, and -14.58 dBm at 0.915 GHz with tones 20 MHz apart (``signoff sim signoff/hayloft.toml linearity --corner tt --samples 0`` at commit 656e3bc). The two-tone runs of earlier releases used tones 1 MHz apart, where IIP3 is -5.3 dBm, so the drop was not seen. The cause is the gate-bias networks. Above their corners at 2 to 4 MHz each PMOS drain is a current-source node, and the second-order products at the tone difference build up there (0.92 mV at OUT for -45 dBm a tone) and mix back into third order (Design notes, Gate networks at large signal). Shorter gate time constants, a larger output capacitor, a lower current density in M6N and an OTA follower on each PMOS gate were tried, and none met the budget at every spacing without costing NF, S21 or power beyond their rows (doc/attempts, linearity). The circuit is unchanged and the three rows that miss are listed.
- **A settling check that a 50 MHz ring passed.** Windows started 40 ns apart in a 600 ns run with tones 50 MHz apart (tt, -45 dBm, both cells extracted) agreed within 0.02 dB from 100 ns, so the first linearity bench (commit 158ed67) started that window at 200 ns. Its own check, which reads the window started 25 to 100 ns earlier, failed at tt because IM3 moved by 0.105 dB from 125 to 200 ns. Windows started every 2 ns showed IM3 ringing at the 20 ns beat, by up to 0.17 dB either side at 100 ns and 0.02 dB at 150 ns, which every start 40 ns apart had sampled at one phase. The 50 MHz window now starts at 250 ns, and the check reads starts 25 ns apart so that no ring shares their spacing. With tones 5 MHz apart IM3 rings near 10 MHz and moved by up to 0.25 dB before 260 ns, so that window starts at 300 ns.
- **A harmonic check that stopped make iip3 deep in compression.** The first ``make iip3`` with the single-tone sweeps (commit 7159a01) stopped after 45 minutes at the 2.4 GHz tone of -4 dBm, because the second harmonic moved by 0.118 dB between the windows at 200 and 300 ns while the gain had settled. At that level the rectified current shifts the gate bias for longer, and the first failure cancelled every run that had not started. Only the -30 dBm tone at 0.915 GHz gives a harmonic to the table, so the sweep now holds only that run's harmonic to the settling check, and the gain of every run to its own tighter check. The third run (commit ede5123) then stopped at its last deck, the 0.915 GHz tone of -4 dBm at ss_cold, whose gain moved by 0.034 dB between the windows at 200 and 300 ns, 9 dB beyond the input P1dB of -16.6 dBm there. The 0.915 GHz sweep now ends at -8 dBm, and the table step can read again the decks that a stopped run left behind (``--reuse``, which runs a deck whose text has changed), so the table came from the decks of that run.
- **Two-tone windows that start too early at ss_hot.** The second ``make iip3`` run (commit af4aa9b) stopped after 50 minutes, because at ss_hot IM3 with tones 5 MHz apart at -45 dBm moved by 0.12 dB between the windows at 225 and 300 ns. Reading every stored run again with the same code showed a steady drift rather than a ring, 0.08 and 0.10 dB over the last 100 ns with tones 5 and 1 MHz apart at ss_hot against 0.04 and 0.07 dB at tt, while the 20 and 50 MHz cases and the 0.915 GHz case moved by 0.05 dB or less. ``make iip3`` now starts the 1 and 5 MHz windows at 500 ns. The linearity bench in CI runs at tt only and keeps 300 ns for its 5 MHz case.
- **A numerical floor under IM3 at -45 dBm.** With tones 5 MHz apart at tt and -45 dBm a tone, IM3 is about 1 uV at RFOUT, and the intercept read from 300 ns depended on the solver settings: -7.927 dBm at a reltol of 1e-6 and a 10 ps step, -7.829 dBm at 1e-5 and 10 ps (the settings of ``make iip3`` until then, whose step control took 8.6 ps on average), -7.937 dBm at 1e-4 and 10 ps, and -7.882 dBm at 1e-4 and 20 ps. At -35 dBm, 1e-5 at 10 ps and 1e-4 at 20 ps agreed within 0.02 dB, so the spread is a floor and not the circuit. The decks now run at 1e-4 with KLU on a fixed 10 ps step at 2.4 GHz, which is also 1.4 times faster than 1e-5. These were scratch runs of benches/linearity/two_tone.sp on the netlists of ``signoff sim signoff/hayloft.toml model --corner tt`` at commit 38a0fe3, both cells extracted.


Large signals
-------------

- **Slow recovery after a blocker (open).** The blocker bench reads 463 ns at ss_cold, 283 ns at ff_hot and 207 ns at ff_cold against the 200 ns row (blocker_recovery), and 110 ns at tt and 166 ns at ss_hot (``signoff sim signoff/hayloft.toml blocker --corner CORNER --samples 0`` at commit 7159a01, both drawn cells extracted). The stage currents follow X back. While the 0 dBm blocker is on, the rectified current lifts the mean of Y and W by 105 and 128 mV at ss_cold, and the PMOS gates follow them through their bias resistors. When it stops, the mean of Y falls by about 240 mV within a few nanoseconds, and CF1 couples that step into X, which holds 37 pF with the 22 pF source block (5 pF times 0.24 V over 37 pF, or 32 mV). X then returns through the 2.5 kohm X resistor with a time constant of about 95 ns. This is the path that held the bias 2.34% off at ready (Signal path). Every stage gate sits on X, or on a drain that follows X, behind a network of 40 to 73 ns, close to X's own, so each gate first follows X and then crosses over by up to 7 mV and returns with it. The cancelling pair has both its gates on X behind the two longest networks, so stage 2 comes back last, with a tail of 120 to 170 ns. The bias loop is not the cause, since VB is within 0.5 mV of its idle value from 200 ns on. The table gives the means over ten blocker periods in a copy of the ss_cold deck that also saves the nodes (run base_ss_cold_probe, commit 7159a01, both drawn cells extracted, 463 ns as the bench). Currents are in % of their idle value and voltages in mV from it.

.. list-table::
   :header-rows: 1

   * - Node
     - Idle
     - During the blocker
     - 5 ns after
     - 100 ns after
     - 200 ns after
     - 300 ns after
     - 400 ns after
   * - Stage 1 current
     - 1.192 mA
     - +37.2%
     - -46.9%
     - +1.0%
     - +6.2%
     - +3.3%
     - +1.3%
   * - Stage 2 current
     - 1.714 mA
     - +14.7%
     - -60.4%
     - -5.3%
     - +6.6%
     - +5.6%
     - +3.1%
   * - Stage 3 current
     - 1.150 mA
     - +279.7%
     - +43.4%
     - -14.5%
     - +4.7%
     - +5.6%
     - +2.7%
   * - X
     - 0 mV
     - +1.0
     - -32.3
     - -19.1
     - -6.8
     - -2.3
     - -0.8
   * - Y
     - 548 mV
     - +104.9
     - -69.4
     - -36.9
     - -10.6
     - -3.0
     - -0.9
   * - W
     - 540 mV
     - +128.4
     - -28.3
     - -12.5
     - -14.0
     - -5.7
     - -2.2
   * - OUT
     - 498 mV
     - -0.7
     - +776.5
     - -297.7
     - -48.1
     - -8.6
     - -1.9
   * - Gate of M1P
     - 548 mV
     - +106.0
     - +64.3
     - +2.1
     - -5.6
     - -3.2
     - -1.3
   * - Gate of M2N
     - 892 mV
     - +0.3
     - -31.8
     - +2.0
     - +5.4
     - +2.8
     - +1.1
   * - Gate of M3P
     - 540 mV
     - +129.6
     - +86.1
     - +6.9
     - -5.9
     - -5.5
     - -3.2
   * - Gate of M4N
     - 892 mV
     - -0.2
     - -31.7
     - -2.8
     - +5.9
     - +4.7
     - +2.6
   * - Gate of M5P
     - 498 mV
     - -2.4
     - -134.5
     - +45.1
     - -2.0
     - -6.5
     - -3.4
   * - Gate of M6N
     - 892 mV
     - -1.0
     - -124.5
     - +0.2
     - +6.5
     - +4.8
     - +2.2
   * - VB of the bias cell
     - 892 mV
     - -0.1
     - -34.7
     - +1.3
     - +0.4
     - +0.1
     - 0.0
   * - VBN2
     - 892 mV
     - -0.1
     - -34.5
     - +0.8
     - +1.1
     - +0.6
     - +0.3

A second path shows once X is held faster. The steps of Y and W reach the gates of stage 3 through Cc5p and Cc6n, so its current drops by 88 to 98% for 20 to 60 ns after the blocker and then overshoots by 10 to 17%, which sets the figure in attempts 1 and 3.

No fix was kept. A third of the X resistor gave 307 ns and every gate resistor at half its length 355 ns, and both together 219 ns at a cost of 0.24 dB of NF and 0.47 dB of S21 at tt (doc/attempts/blocker_recovery_x_resistor.txt, blocker_recovery_gate_resistors.txt and blocker_recovery_both.txt). X needs a DC hold that is fast without a noisy resistor at the input, or the step at Y kept out of it.

- **Stage 3 ripple peak driven by the cancelling pair.** With 10 mV of ripple on VDDA at tt, stage 3 moved by 30.9% at 10 MHz against 3.04 and 3.64% at 1 and 100 MHz (ratio 8.47), and stage 2 peaked at a ratio of 1.07 (``signoff sim signoff/hayloft.toml ripple --corner tt --samples 0`` at commit 7faa365, both cells extracted). Above its gate corner M3P turns the ripple into current at W, and CC6N passed W's ripple, four times that on VDDA, to M6N's gate. M5P supplied M6N's current through its active inductor, which forms a broad tank with the capacitance at OUT near 10.6 MHz. rb6n is now 2 kohm instead of 21 kohm, which holds G6N to VBN3 up to about 40 MHz, and a 40 pF NMOS capacitor (682.5/8 um) keeps VBN3 from following G6N through the lower resistor. It sits in the unused corner of the core, whose area stays 45838 um2. The same bench at commit 4a260ff reads stage 3 at a ratio of 1.86 (6.09% at 10 MHz) and stages 1 and 2 at 0.70 and 0.67, and the sparam bench gives 13.01 dB of S21, 3.83 dB of NF and -10.85 dB of S11 at tt. With only 2.4 pF on VBN3, stage 1 reached a ratio of 1.01 (the ripple deck on a scratch copy of the netlists of the same command at commit 7159a01), since VBN3 and, through VB, VBN1 then carry W. Stage 3 still peaks, because Y carries stage 1's ripple into M5P's gate.
