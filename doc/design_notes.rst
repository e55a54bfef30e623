Design notes
============

The amplifier is three current-reuse stages between X (behind the input inductor) and OUT. The matching pair (M1P/M2N) is a resistive-feedback inverter from X to Y with RF1. The cancelling pair (M3P/M4N) is a common-source inverter from X to W. The combining stage drives M5P from Y and M6N from W, and RF2 closes shunt feedback from OUT to W. The matching pair's channel noise appears at X and Y in phase while the signal is inverted, so the two paths into OUT add the signal and subtract that noise.

Every gate takes its signal through a MIM coupling capacitor and its bias through a res_high_po resistor. The NMOS gates take VBN1 to VBN3 from the bias cell, and each PMOS gate is tied through its resistor to its own stage's drain, so each drain settles one PMOS VGS below the supply without a common-mode loop.

Sizing
------

Every stage NMOS and the replica NMOS in lna_bias have L = 0.15 um and 2 um fingers, so the ratio holds over process. The replica is 16 um wide and carries 400 uA (25 uA per um), and each stage NMOS is sized to that density. The matching and cancelling pairs share one L in each common-centroid array. All transistors of the core are at L = 0.15 um, because the wiring of the drawn core left no room for the extra capacitance of 0.18 um devices. Currents are from ``signoff sim signoff/hayloft.toml sparam --corner tt --samples 0`` with both drawn cells extracted.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Fingers
     - Current (mA)
     - Reason
   * - M1P
     - 144 / 0.15
     - 36 x 4 um
     - 1.74
     - g12 for the input match, small drain and gate load on Y and X
   * - M2N
     - 72 / 0.15
     - 36 x 2 um
     - 1.74
     - stage 1 current from VBN1, R_in at 0.8 GHz at ss_hot
   * - M3P
     - 192 / 0.15
     - 48 x 4 um
     - 2.50
     - below the NMOS gm/ID to hold C_X and the pole at W
   * - M4N
     - 104 / 0.15
     - 52 x 2 um
     - 2.50
     - stage 2 current from VBN2
   * - M5P
     - 88 / 0.15
     - 22 x 4 um
     - 1.68
     - narrow, since its gate sets most of the pole at Y
   * - M6N
     - 72 / 0.15
     - 36 x 2 um
     - 1.68
     - stage 3 current from VBN3, most of S21 through path B and the S21 margin at ss_cold
   * - MCVBN3
     - 682.5 / 8
     - 35 x 19.5 um
     - 0
     - 40 pF from VBN3 to VSS, which holds VBN3 still behind the 2 kohm rb6n

RF1 is 700 ohm and RF2 1.32 kohm (res_generic_po). CF1 and CF2 are 5 pF and the output block CO is 9.8 pF. L1 is 3.3 nH with 4.98 ohm in series (Q of 10 at 2.4 GHz), which tunes out part of C_X. The X resistor is 2.5 kohm, so that X recovers in 90 ns with the 37 pF that a 22 pF source block adds.

RF2 alone leaves R_out near 150 ohm, because gm6 times the resistance at W is only about 5. Lowering RF2 to 550 ohm took S22 only to -4.4 dB and cost 1 dB of S21, so RFOUT is terminated by 128 ohm to VSS behind CO. The shunt carries no DC and costs about 2.3 dB of S21 and 0.03 of the noise factor.

Gate bias time constants
------------------------

Each gate's Rb (Cc + Cgate) at nominal values must be 100 ns or less, so that every stage current is within 1% of final 0.7 us after ENA. The values below are hand estimates from the nominal Rb and Cc and each device's gate area, and every one is under 100 ns.

.. list-table::
   :header-rows: 1

   * - Gate
     - Rb (kohm)
     - Cc (pF)
     - tau (ns), about
   * - M1P
     - 31
     - 2.1
     - 71
   * - M2N
     - 31
     - 1.3
     - 43
   * - M3P
     - 21
     - 3.2
     - 73
   * - M4N
     - 21
     - 3.2
     - 70
   * - M5P
     - 21
     - 3.2
     - 70
   * - M6N
     - 2
     - 1.8
     - 4

M6N's gate resistor is a tenth of the others, so its corner lies near 40 MHz. With 21 kohm the corner was at 4 MHz, and above it G6N took the ripple at W through CC6N and drove stage 3 into the tank at OUT (Large signals and supply). A lower resistor alone lets VBN3 follow G6N, so VBN3 carries 40 pF to VSS. The capacitor is a long NMOS (L = 8 um), which gives 7.3 to 7.5 fF/um2 at VBN3's level of 0.81 to 0.89 V at ff_hot, tt and ss_cold, about four times the density of MIM. We sized it to the 40 pF of MIM that the first scratch runs used. Down to 10 pF the stage 2 row still holds, but stage 3 rises to a ratio of 2.86 and, at 2.4 pF, stage 1 reaches 1.01, because VBN3 and, through VB, VBN1 then carry W (the ripple deck at tt on scratch copies of the netlists of ``signoff sim signoff/hayloft.toml ripple --corner tt --samples 0`` at commit 7159a01).

Drawn core
----------

lna_core holds the three stages, RF1, CF1, RF2, CF2, every coupling capacitor and gate resistor, the X resistor, the VBN3 capacitor and the power-down switches. It is drawn by layout/lna_core.py with klayout.db from the size tables at its top, into build/layout/lna_core.gds (``make layout``), and measures 136 by 337 um (45838 um2). The plot is doc/figures/lna_core_layout.png (``make layout-plot``).

- M2N with M4N and M1P with M3P are common-centroid arrays, with segments in ABBA over BAAB order, two dummy fingers at each end of every row and a guard ring. The combining pair sits in two smaller blocks beside them.
- Drains leave every row downwards into a channel of their own, while gates and supplies leave upwards, so no gate track runs beside its own drain. Each source or drain column's met1 covers only its own rail.
- The capacitors sit above the resistors, not over the arrays, and each MIM's bottom plate is on the lower-impedance side (X for the gate couplings and CF1, Y for CC5P, W for CC6N, F2 for CF2).
- Every port is labelled on metal in the top cell. Y and W are ports too, so that the benches can probe them.
- The VBN3 capacitor, five rows of seven 19.5/8 um fingers in a VSS ring, fills the corner left of the arrays and below the capacitor grid, so the outline did not grow. Its tracks end on met3 straps at its right edge, and one met4 wire per net crosses the arrays to the spine. Its met2 rails are wider than 3 um, so layout/draw.py gives rails of that width 0.28 um of space, which leaves every other device as it was (a KLayout XOR of lna_bias against its previous GDS gave no difference).

The wiring that the extraction adds (``signoff extract signoff/core.toml lna_core``, capacitors summed by net) is below. Couplings that sit in parallel with a MIM of the same two nets (X to F1 and to the gates, Y to G5P, W to F2 and G6N) are left out.

.. list-table::
   :header-rows: 1

   * - Net
     - To supplies (fF)
     - Largest other couplings
   * - X
     - 162
     - none above 3 fF
   * - Y
     - 82
     - W 7 fF, G1P 4 fF
   * - W
     - 96
     - G5P 11 fF, Y 7 fF, G3P 4 fF
   * - OUT
     - 35
     - G6N 3 fF

Each gate couples to its own drain by 2.0 to 4.4 fF. The first floorplan, with the capacitors over the arrays and 1 um and 2 um fingers, had 176 to 209 fF on Y and W and 10 to 35 fF from each gate to its drain, and gave 8.4 dB of S21 at 2.5 GHz at tt (Design failures, Drawn core). Fingers of 2 um (NMOS) and 4 um (PMOS) halved the source and drain strips and lifted S21 at ss_cold from 10.2 to 14.0 dB before the output termination was added.

Noise
-----

The sparam bench splits the output noise by block, and the core's devices by stage from the netlist that was simulated. The contributions to the noise factor at 1.6 GHz are below (``signoff run signoff/hayloft.toml`` at commit 27bde22, both drawn cells extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Matching pair, RF1, X resistor
     - Cancelling pair
     - Combining pair, RF2
     - L1
     - Output termination
   * - tt
     - 0.26
     - 0.73
     - 0.12
     - 0.10
     - 0.020
   * - ss_cold
     - 0.23
     - 0.49
     - 0.09
     - 0.08
     - 0.017
   * - ss_hot
     - 0.34
     - 0.82
     - 0.14
     - 0.13
     - 0.022
   * - ff_hot
     - 0.29
     - 1.06
     - 0.16
     - 0.13
     - 0.025
   * - ff_cold
     - 0.20
     - 0.66
     - 0.12
     - 0.08
     - 0.022

The cancelling pair dominates. The matching pair's noise is only partly cancelled: the residual (output due to a current injected at Y, over the same with W held at AC ground) is 0.37, 0.73 and 1.04 at 0.8, 1.6 and 2.5 GHz at tt. On the extracted core the impedance at W puts its pole at 1.5 to 1.6 GHz (Node W below), and path B lags path A by 20 to 70 degrees over the band. A capacitor across RF1 gives path A the same lag, but with the supply-held bias it still left 0.37 at 1.6 GHz at 100 fF, cost up to 2.2 dB of S21 at ss_cold and did not lower NF, so it was not added (Design failures, Signal path).

The bench also sums the flicker component of every device apart (figures ``noise_share_flicker_*``). At tt on the extracted core, before the bias cell was replaced (``signoff sim signoff/hayloft.toml sparam --corner tt --samples 0``), flicker noise is 17.3, 9.8 and 6.3% of the output noise at 0.8, 1.6 and 2.5 GHz, and M4N alone carries 15.7, 7.7 and 3.6%, which is about a fifth of the cancelling pair's noise at 0.8 GHz. M2N and M6N add 0.4 to 1.5% each, and every PMOS less than 0.05%. With both drawn cells extracted the flicker share at 0.8 GHz is 17.1% at tt and 10.4 to 28.3% over the other corners (``signoff run signoff/hayloft.toml`` at commit 27bde22).

Noise by device
~~~~~~~~~~~~~~~

The table below splits the output noise of the sparam bench's ``.noise`` run by device at 0.9 and 2.4 GHz, as a share of the output noise and as its term of the noise factor. Each finger of the extracted core is given back to its schematic device, the stage transistors by stage and type and the resistors by their nets. The bias cell and the control are each summed whole. The rest holds the power-down switches, the dummies, the mute switches and the testbench's own EN and MUTE_REQ resistors. ``make noise-table`` runs the sparam bench at tt and writes the table with scripts/noise_table.py.

.. include:: noise_by_device.rst

The cancelling pair is 70% of the output noise at 0.9 GHz, and M4N alone is half of the output noise. At 2.4 GHz the cancelling pair falls to 40%, while the matching pair and RF1 rise to 30%, because the cancellation weakens at the top of the band. L1's loss is about 0.10 of the noise factor at both frequencies. The gate-bias resistors, the bias cell and the control each stay below 1% of the output noise. rb6n, at 2 kohm since the VBN3 change, is 0.9% at 0.9 GHz.

Node W
~~~~~~

W carries the cancelling pair's drains and the gate coupling of M6N, and RF2 with CF2 ties it to OUT. We measured it on the extracted core at tt with a scratch AC run of the sparam bench's deck, as ``signoff sim signoff/hayloft.toml sparam --corner tt --samples 0`` wrote it at commit ff37a1d (both drawn cells extracted). The deck drives port 1 for v(W)/v(X), then injects a 1 A AC current at W with both ports at 50 ohm for the impedance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - v(W)/v(X), peak
     - 17.70 dB at 0.38 GHz
   * - v(W)/v(X), 3 dB under its peak
     - 2.00 GHz
   * - Impedance at W, peak
     - 204 ohm at 0.32 GHz
   * - Impedance at W, 3 dB under its peak
     - 1.57 GHz
   * - Impedance at W, phase of -45 degrees
     - 1.50 GHz
   * - Admittance at W as R and C, at 0.8, 1.6 and 2.4 GHz
     - 209 ohm and 467 fF, 210 ohm and 510 fF, 198 ohm and 539 fF
   * - Pole of that R and C
     - 1.63, 1.49 and 1.49 GHz

The impedance puts the pole at W at 1.5 to 1.6 GHz, and the transfer from X falls 3 dB at 2.0 GHz. The capacitance rises over the band, so a single R and C only describes W to within about 15%.

Where the power goes
~~~~~~~~~~~~~~~~~~~~

The power bench gives the total from VDDA at tt (``signoff sim signoff/hayloft.toml power --corner tt --samples 0`` at commit ff37a1d, both drawn cells extracted). The split inside the bias cell and the control comes from a scratch copy of the same deck, a transient of 2 us averaged from 1.5 to 2 us as the bench does, on the same netlist. It adds 0 V sources on the VDDA pins of lna_bias and lna_ctrl and sums the drain currents of the bias cell's PMOS by the node that each one feeds. The stage currents are those of the bench's own 0 V sources on VDD1 to VDD3.

.. list-table::
   :header-rows: 1

   * - Part
     - Current (mA)
     - Power (mW)
   * - Stage 1, matching pair
     - 1.740
     - 3.13
   * - Stage 2, cancelling pair
     - 2.500
     - 4.50
   * - Stage 3, combining pair
     - 1.678
     - 3.02
   * - Bias cell, replica (xmpr, xmnr)
     - 0.387
     - 0.70
   * - Bias cell, loop sense and driver (xmpm, xmcs)
     - 0.120
     - 0.22
   * - Bias cell, reference and cascode bias
     - 0.023
     - 0.04
   * - Bias cell, start-up and started flag
     - 0.007
     - 0.01
   * - Control (lna_ctrl)
     - 0.009
     - 0.02
   * - Rest
     - 0.000
     - 0.00
   * - Total, power bench
     - 6.463
     - 11.63

The three stages take 10.65 mW and the bias cell 0.96 mW, of which the replica and its loop are 0.91 mW. The control draws 16 uW, which is about what the power-on reset's pull-up (6 uA) and VDDA detector (2.8 uA) take once released. Nothing else draws from VDDA, since the output termination and the ports carry no DC. VDDD, which the 12 mW row leaves out, carries 2.8 uA into lna_ctrl's VDDD detector in the same run.

Bias and control
----------------

The reference is a beta multiplier with its res_high_po resistor in the PMOS source, set for 10.1 uA at tt, 7.0 uA at ss_cold and 14.3 uA at ff_hot. Its devices are long (NMOS 8/4 um, PMOS at L = 2 um), and xmn2 has a cascode, so that the reference moves by about 1% over the supply range. BIAS_OK rises once the reference passes 30 to 42% of its final current.

VB, which feeds VBN1 to VBN3 through 2 kohm each, comes from a loop around a replica of the matching stage. The replica is a quarter of that stage, with its PMOS self-biased through a resistor to its own drain T as in the core, so T sits where the stage drains sit at every supply and corner. A sense PMOS of a quarter of the replica PMOS mirrors the replica current into M, where a cascoded mirror of the reference sinks 100 uA. When the replica draws too much, M rises and the driver (xmcs) lowers VB. The driver's VSG is close to the replica's, so M sits near T and the sense PMOS sees the replica's VSD. The loop has 50 to 55 dB of gain, and its dominant pole is the 6.3 pF on M. At ss_cold and 1.62 V the stage drains sit at 0.50 to 0.55 V, so every stage NMOS keeps 0.42 V or more above its VDSAT of 0.08 V (operating points of the supply bench on the schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Stage current change, VDDA from 1.98 to 1.62 V, worst stage (%)
     - 2.23
     - 2.11
     - 1.83
     - 2.71
     - 3.23
   * - Phase margin (degrees)
     - 76.1
     - 78.2
     - 77.5
     - 74.3
     - 75.7
   * - Unity-gain frequency (MHz)
     - 42
     - 33
     - 33
     - 53
     - 53

The change is from ``signoff sim signoff/hayloft.toml supply`` and the margin from ``signoff sim signoff/hayloft.toml loop``, both cells extracted. The 40 pF on VBN3 lowers the unity-gain frequency and raises the margin, to 92.5 degrees at 12.4 MHz at tt and 90.2 degrees at 9.5 MHz at ss_cold (the loop bench's script on a scratch copy of the netlists of ``signoff sim signoff/hayloft.toml loop`` at commit 7159a01, both cells extracted). The other three corners were not run with it. The loop bench breaks the drawn cell's netlist at the gates of the replica NMOS, which the extraction names by their labels, feeds them through a 1 MH choke and measures the return at VB with the three stages as load. Before the loop, a droop from 1.8 to 1.62 V at tt cut every stage current by 12%.

lna_ctrl filters EN with an RC of about 25 ns and a Schmitt trigger, so that pulses of 0.3 ns and 5 ns leave ENA alone while a 100 ns pulse powers the amplifier down. A power-on reset holds ENA low until both VDDA and VDDD are high enough. Its detector diodes and the upper devices of its stack are 40 um wide and run below threshold. The lower supply at release is 1.149 V at tt, 1.379 V at worst over 50 samples at ss_cold and 0.861 V at ff_hot (``signoff sim signoff/hayloft.toml por --corner CORNER``). At ff_hot the sequencer's flip-flops still count the 32 MHz clock at a VDDD of 0.64 V and keep their state down to 0.13 V, measured on the synthesised netlist with the kit's cells, so the row por_release_fast asks for 0.75 V.

Mute
----

From enable until the sequencer's 32nd count, and again after any loss of BIAS_OK, the amplifier is biased with its mute on. Two NMOS shunts do the muting, 100 um at X in lna_input and 60 um at RFOUT in lna_output, both at L = 0.15 um. X and RFOUT sit at 0 V behind their coupling capacitors, so each shunt takes the whole VDDA as VGS and moves no bias when it opens. Their on-resistances are 7.6 and 13 ohm at tt and 11 and 19 ohm at ss_hot.

A shunt at RFOUT alone cannot mute this output without loading it. The combining stage drives RFOUT like a current source, so the muted gain follows the shunt's resistance against about 36 ohm of load and termination, and the 20 dB of depth that ss_hot needs takes about 300 um. Its 0.2 pF or more when open took S22 at ss_hot to -8.07 dB against the -8 dB row (Design failures, Mute). The shunt at X works against the 50 ohm source and L1 instead, and its cost falls on S21 and NF at the top of the band.

The X shunt has its own two-inverter buffer from MUTE, so that RF which the output shunt's gate-drain capacitance puts on MUTE cannot reach X. Its gate is fed through 100 kohm and floats at RF. An open shunt with its gate at AC ground turned on at the negative peaks of a 0 dBm blocker at ss_hot and pumped X.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - S21 muted, worst point (dB)
     - -10.23
     - -10.54
     - -5.06
     - -7.05
     - -17.77
   * - Mute depth, least (dB)
     - 25.94
     - 26.41
     - 21.83
     - 22.37
     - 31.64
   * - S21 unmuted, worst point (dB)
     - 12.89
     - 12.28
     - 12.87
     - 13.24
     - 11.95
   * - S22 unmuted, worst point (dB)
     - -11.39
     - -9.47
     - -8.39
     - -13.77
     - -15.86
   * - NF at 2.5 GHz (dB)
     - 3.53
     - 2.92
     - 4.03
     - 4.28
     - 3.19

The figures are over 0.8 to 2.5 GHz with both drawn cells extracted, from ``signoff sim signoff/hayloft.toml mute sparam --samples 0`` at commit fafff74. Against the single 20 um shunt, S21 fell by 0.10 to 0.17 dB, S22 at ss_hot moved from -8.41 to -8.39 dB, NF at 2.5 GHz rose by 0.06 to 0.14 dB and the worst NF in the band did not move (4.62 dB at ff_hot). With the mute off, the blocker bench reads 107 ns at ss_hot, against 55 ns before, and the linearity bench reads IIP3 of -6.78, -10.03, -10.31 and -12.78 dBm at tt (``signoff sim signoff/hayloft.toml blocker --corner ss_hot`` and, with HAYLOFT_LINEARITY_JOBS=4, ``linearity --corner tt``, same commit). The model takes the open X shunt from its passives bench into the capacitance at X.

Drawn bias cell
---------------

lna_bias is drawn by layout/lna_bias.py from the size and connection tables at its top, into build/layout/lna_bias.gds (``make layout``). It measures 88.2 by 315.3 um (27809 um2). The plot is doc/figures/lna_bias_layout.png (``make layout-plot``). The script shares the core's drawing of finger rows, tap rings, poly resistors, MIM units and the met3 spine (layout/draw.py), so a resized or added device is one line in each table. A KLayout XOR of every layer of the core's GDS against the one built before the move gave no difference.

- The NMOS block holds every mirror on NB as single 4/4 um fingers. xmnt (T), xmnl (L), xmn1 (1) and xmn2 (2) form four rows mirrored about the centre, so all four share one centroid. The start-up and flag copies, the cascodes and the replica NMOS take the next rows.

  .. code-block:: text

     T T L T L T T
     T 1 T T T 2 T
     T 2 T T T 1 T
     T T L T L T T

- The PMOS block holds xmp1 (A) and xmp2 (B) in units of two 4/2 um fingers as four rows of B B A B B, which keeps the ratio of 4 about one centre. The replica and sense PMOS follow as R R R M R R M R R R, xmpr (R) and xmpm (M) about one centre, with the driver xmcs in a row of its own.
- A dummy closes each end of every array row, and each block sits in its own tap ring (VSS for the NMOS, VDDA for the PMOS) with tap strips between the rows. Start-up, flag and power-down devices take rows of their own inside the rings.
- The resistors sit above the arrays and the 55 by 55 um compensation MIM above them, with its met3 bottom plate on VDDA. VDDA runs on the spine between M and VB, so the driver's gate and drain columns are not neighbours.

The wiring that the extraction adds (``signoff extract signoff/bias.toml lna_bias``, capacitors summed by net) is below. In all it adds 1775 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - To supplies (fF)
     - Largest other couplings (fF)
   * - M
     - 315 (284 to VDDA, beside xcm)
     - T 7.1, VB 2.9, MC 2.5
   * - VB
     - 64
     - NB 4.7, VBN1 2.9, M 2.9
   * - T
     - 31
     - M 7.1, GR 5.3, BIAS_OK 2.8
   * - GR
     - 19
     - T 5.3, BIAS_OK 3.5, M 2.4
   * - NB
     - 115
     - PB 18.2, SP 14.0, MC 12.0
   * - PB
     - 96
     - SP 33.3, NB 18.2, VC 2.4

signoff/bias.toml signs the cell off alone: DRC in the kit's KLayout deck and Magic's rules, LVS, extraction, and the row bias_cell_start on the extracted cell at the five corners. Its bench (benches/bias.sp) drives PD and PDB as CMOS levels on VDDA through 1 kohm into 1 pF and loads each VBN port with the gate network of the startup bench. ``signoff run signoff/bias.toml`` gives a current ratio of 0.99999 to 1.00001 over the five corners.

Crossings
---------

Each block's shortest bench was run once outside CI on the circuits of commit 27bde22, with both drawn cells extracted, at the crossings of the specification's ranges (``make crossings``, which writes build/crossings/table.md). The sparam, startup and powerdown benches ran at four cases, and the por and glitch benches also with the supplies 0.36 V apart in both directions at ss, -40 C and ff, 105 C. Rows with mismatch samples are listed as not run there, because the crossings run no samples.

.. list-table::
   :header-rows: 1

   * - Case
     - S21 min (dB)
     - NF max (dB)
     - S11 max (dB)
     - S22 max (dB)
     - Power-down (uA)
     - POR release (V)
   * - ss, -40 C, 1.98 V
     - 12.96
     - 3.24
     - -11.09
     - -9.37
     - 0.228
     - 1.374
   * - ff, 105 C, 1.62 V
     - 12.96
     - 4.65
     - -10.51
     - -13.97
     - 0.268
     - 0.861
   * - ss, -40 C, res and cap low
     - 13.09
     - 3.40
     - -13.79
     - -13.77
     - 0.183
     - 1.386
   * - ff, 105 C, res and cap high
     - 12.61
     - 4.45
     - -8.48
     - -9.53
     - 0.438
     - 0.835

The start-up ratio is 0.99999 to 1.00002, and the glitch bench shows no fall of ready and no current disturbance in all eight cases. With the supplies apart the lower supply releases the reset at 1.345 to 1.347 V at ss and 0.816 to 0.830 V at ff. Every locked row holds. S22 misses the -10 dB budget of the row s22_typical, which is set at tt, at ss, -40 C, 1.98 V (-9.37 dB) and at ff, 105 C with the passives high (-9.53 dB), while the -8 dB row that applies at every corner holds, and both cases are listed. The other misses are the NF budget and the cancellation residual, which miss at the corners too.

Large signals and supply
------------------------

Four benches take the whole amplifier (lna_analog) through a transient that raises EN at 100 ns and lets the bias settle before anything is measured, because an operating point can stop short of the enabled state. Each stage current is read through the 0 V source between VDDA and its VDD1 to VDD3 pin.

- The blocker bench (benches/blocker.sp) takes the idle currents over 1.7 to 1.9 us and then drives a 0 dBm (available) blocker at 2.45 GHz from 2 to 3 us, through the 50 ohm source and the 22 pF block of the system bench. The recovery is the time from the end of the blocker until the mean of every stage current over ten blocker periods stays within 2% of its idle value. A -45 dBm tone at 2.4 GHz before the blocker and again 1.5 us after it gives the gain change. The bench also counts falls of BIAS_OK, which with EN is the only input that takes READY low.
- The ripple bench (benches/ripple.sp) puts 10 mV bursts at 1, 10 and 100 MHz on VDDA in turn, and VDD1 to VDD3 follow it. Each stage's component at the ripple frequency is read over two, four and twenty periods at the end of each burst, as a percentage of the stage's DC current before the ripple. A read fails unless both halves of its window agree within 2% and VDDA's own ripple reads within 1% of 10 mV. The peak ratio is the 10 MHz figure over the larger of the other two. The same run then steps VDDA from 1.8 to 1.98 V and back with 1 ns edges, and gives each stage's largest excursion from its value before the edge and the time until its 1 ns mean stays within 1% of the new settled value.
- The supply bench starts at the corner's supply, moves VDDA to 1.62 V at 1 us, holds it for 2 us, ramps it to 1.98 V over 1 us and reads both ends over the last 200 ns of each hold. On the schematic at tt it agrees with the two operating points that it replaces within 0.001%.
- The shutdown bench (benches/shutdown.sp) runs the sequencer with its clock, drops EN at 2 us with a 0.2 ns edge through 100 ohm, and gives the time from the EN edge until the current of VDDA and VDDD together, averaged over one clock period, stays under 5 uA. No row judges it, so it runs outside CI at the five corners (``make shutdown``, which ``make datasheet-runs`` also runs).

The blocker figures are from ``signoff run signoff/hayloft.toml`` at commit 3015af2 (CI on a clean clone), with both drawn cells extracted, rb6n at 2 kohm and 40 pF on VBN3. Each corner took about 4.5 minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage
     - Idle (mA)
     - During the blocker (mA)
     - Recovery (ns)
   * - tt
     - 1
     - 1.740
     - 2.075
     - 40.8
   * - tt
     - 2
     - 2.500
     - 2.508
     - 60.2
   * - tt
     - 3
     - 1.678
     - 5.959
     - 37.8
   * - ss_cold
     - 1
     - 1.192
     - 1.632
     - 351.0
   * - ss_cold
     - 2
     - 1.714
     - 1.996
     - 457.1
   * - ss_cold
     - 3
     - 1.149
     - 4.379
     - 177.6
   * - ss_hot
     - 1
     - 1.850
     - 1.830
     - 55.1
   * - ss_hot
     - 2
     - 2.660
     - 2.240
     - 48.0
   * - ss_hot
     - 3
     - 1.786
     - 4.543
     - 53.1
   * - ff_hot
     - 1
     - 2.485
     - 3.046
     - 189.8
   * - ff_hot
     - 2
     - 3.569
     - 3.850
     - 270.4
   * - ff_hot
     - 3
     - 2.389
     - 7.469
     - 113.3
   * - ff_cold
     - 1
     - 1.473
     - 2.395
     - 61.2
   * - ff_cold
     - 2
     - 2.116
     - 2.900
     - 207.1
   * - ff_cold
     - 3
     - 1.421
     - 7.646
     - 81.6

The row blocker_recovery (200 ns) is met at tt and ss_hot and missed at ss_cold, ff_hot and ff_cold by stages 1 and 2, while stage 3 recovers within it at every corner. When the blocker stops, Y falls by about 240 mV in a few ns and CF1 couples that step into X (32 mV at ss_cold), which comes back through the 2.5 kohm X resistor with a time constant of about 95 ns. Every gate network (40 to 73 ns) follows X, so the stages overshoot by 6 to 7% and settle with it, and stage 2, whose two gates both sit on X, is last (Design failures, Large signals). BIAS_OK did not fall, and the gain after the blocker is within 0.05 dB of the gain before it at every corner. Three attempts on the X resistor and the gate resistors came no closer than 219 ns at ss_cold, at 0.24 dB of NF at tt (doc/attempts/blocker_recovery_*.txt). Before the VBN3 change stage 3 was also slow (437 ns at ss_cold, 260 ns at ff_hot, ``signoff sim signoff/hayloft.toml blocker --samples 0`` at commit 7159a01), and the gate of M6N, now held to VBN3 up to about 40 MHz, no longer follows W back. On the schematic at tt, a largest step of 10 ps and the 1 ns step with and without damping all gave 101 ns, with stage currents during the blocker within 3% of each other.

The ripple and step figures are from ``signoff sim signoff/hayloft.toml ripple --corner tt --samples 0`` at commit 4a260ff, with both drawn cells extracted (2.5 minutes).

.. list-table::
   :header-rows: 1

   * - Stage
     - 1 MHz (%)
     - 10 MHz (%)
     - 100 MHz (%)
     - Peak ratio
     - Step up, excursion (%)
     - Step down, excursion (%)
     - Step up, settling (ns)
     - Step down, settling (ns)
   * - 1
     - 0.68
     - 3.18
     - 4.58
     - 0.70
     - 94.7
     - -67.9
     - 268
     - 275
   * - 2
     - 0.71
     - 3.08
     - 4.57
     - 0.67
     - 92.7
     - -64.5
     - 337
     - 342
   * - 3
     - 0.98
     - 6.09
     - 3.27
     - 1.86
     - 63.0
     - 57.6
     - 441
     - 444

Stages 1 and 2 no longer peak. Stage 3 still peaks at 10 MHz, so the row ripple_stage3 is missed. Its 10 MHz figure is less than half the 12.9% that the architecture (Revision 4) gives, and its 1 and 100 MHz figures are under the 3.3% given there. After a supply step stage 3 now moves by 63 and 58% and settles with VBN3's 40 pF in about 440 ns. Before rb6n was lowered and VBN3 decoupled, the same bench read stage 3 at 3.04, 30.9 and 3.64% (ratio 8.47), with excursions of 208.9 and -98.5% that settled in 167 and 271 ns, and stage 2 at a ratio of 1.07 (commit 7faa365, Design failures, Large signals). The amplitude read here is steady over the last four of six periods at exactly 10 MHz. The supply bench at tt gave changes of 1.69, 1.77 and 2.23% for the three stages at commit 7faa365, and 1.69, 1.77 and 2.25% on a scratch copy of its netlists with the VBN3 change.

The shutdown figures are from ``signoff sim signoff/hayloft.toml shutdown --samples 0`` with both drawn cells extracted at commit 80b2117 (``make shutdown``, about 80 s a corner on a quiet machine). Before the VBN3 change (commit af4aa9b) the times were 0.03 to 0.09 us shorter, 0.508 to 0.797 us. The stage currents drop within 0.1 us of the EN edge to a tail that decays with a time constant of 0.2 to 0.4 us, which sets the time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Enabled current (mA)
     - EN low to under 5 uA (us)
     - Current 1.5 us after EN low (uA)
   * - tt
     - 6.470
     - 0.664
     - 0.946
   * - ss_cold
     - 4.431
     - 0.820
     - 1.505
   * - ss_hot
     - 6.865
     - 0.859
     - 1.784
   * - ff_hot
     - 9.230
     - 0.547
     - 0.701
   * - ff_cold
     - 5.509
     - 0.516
     - 0.506

Gate networks at large signal
-----------------------------

Every stage gate takes its RF through a MIM capacitor and its bias through a res_high_po resistor, and the corner of the two lies at 2 to 4 MHz. Below the corner each PMOS is diode-connected through its resistor, so Y, W and OUT are low impedances. Above it the drains are current-source nodes, and the self-biased PMOS behaves as an active inductor of about Rb Cc / gm (7.7 uH for M5P) that resonates with the capacitance at its drain near 10 MHz with a Q of several. Three findings of the review follow from this one mechanism:

- With tones 20 MHz apart the second-order products at the tone difference reach 0.92 mV at OUT, 0.12 mV at W and 0.02 mV at Y for -45 dBm a tone at tt, against 0.001 mV at X, and mix back into third order through M5P, M6N and the output conductance. A scratch run with an ideal shunt of 20 mS at OUT below 300 MHz, which leaves the band untouched, raised IIP3 from -11.68 to -9.22 dBm, and the same shunt at Y, W and OUT together to -8.79 dBm. The rest is the direct third-order term of M6N, whose current density (23 uA/um) lies near the most compressive point of the device (a3/a1 of -2.9 /V^2 at 25 uA/um against 0 near 16 uA/um, from a DC sweep of one 2/0.15 um finger at tt).
- The stage 3 current under supply ripple peaked at 10.6 MHz (31% for 10 mV, against 3.6% at 100 MHz). AC runs from VDDA to the stage currents, which agree with the ripple bench at 1, 10 and 100 MHz, show OUT moving 27 times the ripple at 11 MHz and W four times. Holding the PMOS gates to their drains below 300 MHz with ideal elements removes the peak, while halving Cc3p and Cc5p, doubling or halving rb5p or rb6n, and a four times larger CO leave it between 22 and 38%. Most of the drive was W's ripple reaching M6N through CC6N. With rb6n at 2 kohm and 40 pF on VBN3 (Gate bias time constants) stage 3 reads 6.1% at 10 MHz. The rest comes through Y, which carries stage 1's ripple into M5P's gate, with M5P's active inductor still a tank at OUT.
- After a blocker the stages overshoot by 6 to 7% and settle with the same networks, which at ss_cold take 0.36 to 0.46 us to come within 2%.

The remedy is a drain that stays a low impedance from DC to beyond 50 MHz while the gate still follows X (or Y) in the band. A resistor cannot do both: the drain-tied PMOS resistors that would put the corners above 50 MHz (a twentieth of today's) join X to the drains like a second RF1. The options below were run at tt on the netlists of ``signoff sim signoff/hayloft.toml model --corner tt --samples 0`` at commit 38a0fe3 (both drawn cells extracted), each change applied to a copy of those netlists. IIP3 is from scratch two-tone runs at 2.4 GHz with -45 dBm a tone, read over one beat after 300 ns, and S21, NF and the path phases come from the sparam bench's deck and post script on the same copy. The phases are those of v(Y)/v(X) (path A) and v(W)/v(X) (path B) at 0.8 GHz. An ideal follower is a voltage-controlled current into each PMOS gate (G1P, G3P, G5P) of g times the difference between its drain and its gate, low-passed at 300 MHz and blocked at DC, with no noise. Its power is our estimate for a differential pair at a gm/ID of 20 with its mirror, three times over.

.. list-table::
   :header-rows: 1

   * - Option
     - IIP3, 20 MHz apart (dBm)
     - IIP3, 50 MHz apart (dBm)
     - NF, worst in band (dB)
     - S21, worst in band (dB)
     - Phases of paths A and B at 0.8 GHz (degrees)
     - Power added (mW)
   * - Today
     - -11.68
     - -11.26
     - 3.89
     - 13.11
     - 160.0, 159.2
     - 0 (11.63 in all)
   * - Output coupling CO of 40 pF instead of 9.8 pF
     - -10.65
     - -9.93
     - 3.89
     - 13.15
     - 159.8, 157.0
     - 0
   * - M6N of 108 um at 16 uA/um, its gate 38 mV lower (ideal source)
     - -12.23
     - -11.60
     - 4.02
     - 13.53
     - 160.0, 157.5
     - 0
   * - NMOS gate corners above 50 MHz (rb2n, rb4n, rb6n at a twentieth)
     - -11.60
     - not run
     - 3.94
     - 12.96
     - 160.9, 159.7
     - 0
   * - Every gate corner above 50 MHz (all six resistors at a twentieth)
     - -5.90
     - -8.94
     - 4.43
     - 11.18
     - 172.0, 165.0
     - 0
   * - Ideal follower, g of 4 mS
     - -10.21
     - -10.46
     - 5.11
     - 14.55
     - -150.5, 157.8
     - about 1.1
   * - Ideal follower, g of 1 mS
     - -8.68
     - -8.10
     - 4.04
     - 13.48
     - 169.2, 159.2
     - about 0.27
   * - Ideal follower of 1 mS with the NMOS corners above 50 MHz
     - -8.18
     - -7.55
     - 4.08
     - 13.32
     - 170.0, 159.7
     - about 0.27
   * - OTA follower on each PMOS gate, 0.5 mS a stage (doc/attempts/linearity_gate_follower_ota.txt)
     - -7.60
     - -11.85
     - 3.94
     - 12.96
     - 160.9, 159.2
     - 0.28

None of these meets the -8 dBm budget at both spacings within the other rows. Raising every corner comes closest but costs 0.54 dB of NF at tt, which would take the worst corner (4.67 dB at ff_hot) past the 5.0 dB row, and 1.9 dB of S21. The follower of 4 mS turns path A by 50 degrees at 0.8 GHz, where S11 rises to -7.2 dB. The follower of 1 mS keeps the band (path A turns by 9 degrees, NF rises by 0.15 dB) and also removes the ripple peak, but it is ideal and noiseless. A transistor-level follower (a five-transistor amplifier a stage, 0.28 mW for all three) met the budget at 20 MHz but rang with the PMOS at 42 MHz, lost 0.6 dB at 50 MHz, and switched off at ss_cold, where the drains sit below its NMOS pair's input range. Its noise reaches X through the coupling capacitors unless its output is filtered, and the filter's lag is what makes it ring. A follower that keeps its phase to beyond 50 MHz with a complementary input, inside 0.37 mW, is the direction for the next revision of the core. None of these options went into the cells, so the drain-tied PMOS resistors keep their values. The later change of rb6n to 2 kohm with 40 pF on VBN3, made for the supply ripple (Large signals and supply), raised IIP3 to -7.06, -10.22 and -10.51 dBm with tones 5, 20 and 50 MHz apart at 2.4 GHz and to -12.79 dBm at 0.915 GHz, against -7.94, -11.61, -11.16 and -14.58 dBm before it (``signoff sim signoff/hayloft.toml linearity --corner tt --samples 0`` at commits 4a260ff and 7159a01, both cells extracted). The loop bench was run again with it (Bias and control). The linearity, blocker and ripple rows that miss are listed with their attempts (doc/attempts/linearity_*.txt, blocker_recovery_*.txt and ripple_*.txt).

Model
-----

hayloft/model.py computes S21, S11, the noise factor and IIP3 of the whole amplifier from the technique's equations, after "A triple path noise cancellation LNA with transformer output using 45 nm CMOS technology" (Sections 2.1 to 2.3), with every conductance written as an admittance so that L1, the node capacitances and the complex source admittance enter. With OUT at AC ground the paths give A_Y = (g12 - y1)/D_Y and A_Wsc = (g34 - y3)/D_W, and the combining stage gives G_m = (gm5 - y5) A_Y + (gm6 - y2) A_Wsc. Here y1 is RF1 with CF1 and the gate branches between X and Y, and y2 is RF2 with CF2 between W and OUT. The input admittance is Y_X + y1 (1 + A_Y) + y3 (1 + A_Wsc) less the feedback through OUT, which reduces to R_in = (RF1 + R_Y)/(1 + g12 R_Y) for a real RF1. The cancellation condition is (gm6 - y2) A_Wsc = (gm5 - y5)(1 + (Y_S + Y_X + y3 (1 + A_Wsc))/y1), and the model reports the ratio of its two sides. The noise factor has one term for each source (L1's loss, the X resistor, RF1, each pair's channel noise, RF2, the gate-bias resistors and the output termination), each referred to the source EMF.

For IIP3 each stage draws a third-order current from its output node that depends on its input v and on its output u, a3 v^3 + a21 v^2 u + a12 v u^2, and as much again as charge with q3, q21 and q12. Y, W and OUT each draw a3 u^3 and q3 u^3 of their own, from the drains on them. With the phasors that the linear model gives every node for two equal tones, the product at 2 f1 - f2 is ``(3/4) a3 |v|^2 v + (1/4) a21 (v^2 u* + 2 |v|^2 u) + (1/4) a12 (u^2 v* + 2 |u|^2 v)``, with a + j omega q in place of each a. These currents are referred to the input like the noise, so the matching pair's distortion cancels as its noise does. The output terms matter because v_Y and v_W are four to five times v_X at 2.4 GHz and lag it by 51 and 57 degrees at tt.

The transistors' IIP3 falls as the tones move apart, because every stage gate is biased through a resistor whose corner with its coupling capacitor lies at 2 to 4 MHz. Above that corner each drain is a current-source node at the difference frequency, so second-order products build up at Y, W and OUT, reach the next gates and mix back into third order. We model this with second-order terms. Each stage draws a2 v^2 + a11 v u from its output node, and each of Y, W and OUT draws a2 u^2 of its own, each with a charge term q as before. For tones at f1 and f2, the currents at f2 - f1, 2 f1 and 2 f2 are solved on the measured four-port of the core at those frequencies, with the source and the load, and the node voltages found there mix with the tones once more:

.. code-block:: text

   i(2 f1 - f2) = i3(v(f1), v(f1), v(f2)*) + S(v(2 f1), v(f2)*) + S(v(f1), v(f2 - f1)*)

Here i3 is the direct third-order current above and S(a, b) is the second-order current of two tones of node phasors a and b, in which a product x_j x_k gives (a_j b_k + a_k b_j)/2. A tone with itself gives half of that at its second harmonic. The upper product takes f1 and f2 the other way round. At the difference frequency a stage's input is the voltage at its gate. M5P and M6N take it from their gate voltages measured with each port driven, divided by the share of their input node that reaches the gate at 100 MHz, because M5P's gate follows OUT through its bias resistor (0.11 of OUT at 20 MHz at tt). The pairs take their input node scaled by their forward transadmittance over gm. ``model.iip3_dbm`` gives the mean in dB of the intercepts of the lower and upper products, as the two-tone runs read them, and ``model.second_harmonic_dbc`` gives the second harmonic of one tone at RFOUT in dBc.

The parameters come from block benches at the same corner, on the extracted core (benches/model). The four-port admittance of lna_core, biased by lna_bias and swept from 0.2 to 2.8 GHz, gives each stage's gm, transcapacitance and gate corner (its forward term is gm j f / (j f + fc), since M6N's gate sits behind the 2 kohm rb6n and its corner of about 40 MHz shows at 0.2 GHz), RF1 and RF2 with their capacitors, the gate branches, and the conductance and capacitance at X, Y, W and OUT. Per-device ``.noise`` gives each stage's channel noise (stored as gamma). A 200 MHz tone at 20 and 40 mV on one port, with the other ports held, gives each stage's a1. The third-order terms come from the same tone on each port alone, then on each stage input together with its output, once in phase and once a quarter period later. Every product of port voltages has a conductive and a charge coefficient, which are solved from the third harmonic of each port current by least squares after the two amplitudes are extrapolated to zero. The quadrature drive starts a quarter period late, because a source that starts at its peak steps its 10 nF port capacitor (Design failures, Model). The second-order terms come from the second harmonic of the same runs. The four-port is also swept from 0.5 to 100 MHz (20 points a decade) and from 1.6 to 5 GHz (35 points), and the low sweep records the gates of M5P and M6N. The model interpolates both sweeps linearly and refuses a frequency outside them. L1 and the output network come from their own cells. The command bench (``signoff sim signoff/hayloft.toml model --corner CORNER``, about 45 s a corner on one thread) then runs the whole amplifier at 2.4 GHz on the same netlists and prints the difference. The table is from ``signoff run signoff/hayloft.toml`` at commit 27bde22, with both drawn cells extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 error (dB)
     - S21, model and transistors (dB)
     - NF, model and transistors (dB)
     - IIP3, model (dBm)
   * - tt
     - 0.079
     - 13.26 and 13.34
     - 3.44 and 3.43
     - -3.54
   * - ss_cold
     - 0.118
     - 12.62 and 12.74
     - 2.81 and 2.80
     - -2.80
   * - ss_hot
     - 0.133
     - 13.25 and 13.38
     - 3.88 and 3.87
     - -5.29
   * - ff_hot
     - 0.035
     - 13.66 and 13.70
     - 4.19 and 4.19
     - -6.72
   * - ff_cold
     - 0.011
     - 12.36 and 12.37
     - 3.13 and 3.13
     - -7.17

The figures of this section up to here are of the core before the VBN3 change, with the stage fit that had no gate corner. With rb6n at 2 kohm, 40 pF on VBN3 and the gate corner in the stage fit, ``signoff sim signoff/hayloft.toml model --corner tt,ss_hot,ss_cold --samples 0`` at commit ede5123 (run by ``make iip3``, both drawn cells extracted) reads an S21 error of 0.078, 0.129 and 0.113 dB at tt, ss_hot and ss_cold, and NF within 0.01 dB of the transistors. Its IIP3 at 2.4 GHz is -12.38, -12.67, -13.62 and -14.17 dBm at tt with tones 1, 5, 20 and 50 MHz apart, -12.52 dBm at 0.915 GHz with tones 20 MHz apart, and its quasi-static figure -10.40 dBm, so the model now reads below the transistors (Design failures, Model). The datasheet's Linearity section sets both side by side.

The model bench prints as ``iip3_dbm`` the lowest IIP3 over 18 tone spacings from 1 to 50 MHz at 2.4 GHz, which is the figure of the stretch row, and beside it the IIP3 at each spacing of the table below, at 0.915 GHz with tones 20 MHz apart, the second harmonic of a -30 dBm tone at 0.915 GHz (``h2_0g915_dbc``), and the third-order terms' own figure (``iip3_quasi_static_dbm``). The model's figures below are from ``signoff sim signoff/hayloft.toml model --corner tt,ss_hot --samples 0`` at commit f7a8f14 with both drawn cells extracted. The transistor figures at tt with tones 20 MHz apart and the second harmonic are scratch runs of the two-tone and single-tone decks of ``make iip3`` on the same netlists, read at -45 dBm a tone (IM3 slopes of 2.98 and 2.96 to -40 dBm) and at -30 dBm. The other transistor figures are those of the plan (Revision 4, Large signals) and were not run again here.

.. list-table::
   :header-rows: 1

   * - Tones
     - IIP3 at tt, model and transistors (dBm)
     - IIP3 at ss_hot, model and transistors (dBm)
   * - 2.4 GHz, 1 MHz apart
     - -4.31 and -5.3
     - -2.28 and -6.4
   * - 2.4 GHz, 5 MHz apart
     - -6.42 and -8.0
     - -6.67 and -8.0
   * - 2.4 GHz, 20 MHz apart
     - -10.01 and -11.70
     - -9.32 and -10.5
   * - 2.4 GHz, 50 MHz apart
     - -9.31 and -11.2
     - -8.65 and -10.1
   * - 0.915 GHz, 20 MHz apart
     - -12.07 and -14.58
     - -12.78, not run
   * - Second harmonic of -30 dBm at 0.915 GHz (dBc)
     - -24.55 and -24.30
     - -26.28, not run

The model now follows the spacing, and its second harmonic is within 0.25 dB of the transistors at tt, but its IIP3 stays 1.0 to 2.5 dB above the transistors at tt and 1.2 to 4.1 dB at ss_hot, against the 1 dB budget. A run that records the nodes (Design failures, Model) puts the model's voltages at the difference frequency within 9% of the transistors' at Y, W and OUT, and leaves three terms out. The PMOS gates of the pairs follow their own drains through their bias resistors (M3P's gate carries 0.10 of W at 20 MHz), which the pairs' single input weight cannot hold, since their PMOS and NMOS terms would have to be measured apart. The NMOS gates of the pairs carry 4 to 5 times X's voltage at the difference frequency, which their forward transadmittance does not show. The model's voltages at 2 f1 are twice the transistors' at X, Y and W. The gap at 1 MHz at ss_hot is the largest, because there every gate sits near its corner.

At tt, before the bias cell was replaced, the model split the noise factor at 2.4 GHz into 0.50 for the cancelling pair, 0.18 for RF1, 0.17 for the matching pair, 0.14 for the combining stage and 0.10 for L1, and its cancellation ratio was 0.41 - 0.73j against the 1 of full cancellation.

``make iip3`` runs the model bench at tt and ss_hot and then the whole amplifier on the same netlists (benches/model/linearity.py), outside CI. Two tones at 2.400 GHz and 1 or 5 MHz above it are run at -45 and -40 dBm a tone, and at -35 dBm as well for 5 MHz. The products are read over one beat after 300 ns, once the gate-bias networks have taken up the rectified current, and two successive beats at 5 MHz must agree within 0.1 dB. The intercept is read at -45 dBm, and the script fails unless the fundamental and IM3 slopes between the two lowest levels are 1 and 3 within 0.1 and 0.3. A single tone at -30 dBm and at -20 to -4 dBm in 2 dB steps gives the gain after 300 ns, and the input P1dB is interpolated where it has fallen 1 dB below the gain at -30 dBm. The run writes build/iip3/linearity.rst and took 58 minutes on two cores of a shared machine. The figures below are from ``make iip3`` at commit 27bde22, with both drawn cells extracted. The P1dB is interpolated as a monotone cubic, since the straight line of the first version read 0.1 dB lower.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, tones 1 MHz apart (dBm)
     - IIP3, tones 5 MHz apart (dBm)
     - IIP3, model (dBm)
     - Input P1dB (dBm)
   * - tt
     - -5.93
     - -8.01
     - -3.54
     - -10.38
   * - ss_hot
     - -6.84
     - -8.07
     - -5.29
     - -13.83

The IM3 slopes are 2.73 and 3.00 at tt and 2.82 and 3.01 at ss_hot, so the 1 MHz runs sit close to the 2.7 limit of the slope check. With the bias cell that followed the supply, the same target gave -6.43, -8.13, -6.26 and -10.81 dBm at tt (commit d6405c8), and the model was within 1 dB at 1 MHz at both corners. With the supply-held bias and both cells drawn, the model reads 2.39 dB (tt) and 1.55 dB (ss_hot) above the transistors at 1 MHz, and 4.47 and 2.78 dB at 5 MHz, so the budget is missed at both spacings. The 5 MHz gap has its cause shown by a run: the model is quasi-static, while the gate-bias networks have their corners at 2 to 4 MHz, and a scratch run with the six gate resistors cut to a tenth brought the 5 MHz figure at tt from -8.13 to -5.95 dBm (Design failures, Model). The new 1 MHz gap has no run that shows its cause yet. The model's own IIP3 at tt moved from -6.26 to -3.54 dBm with the new bias while the transistors moved by 0.5 dB, so the fitted third-order terms are the first suspect. At 5 MHz the transistors miss the -8 dBm stretch goal at both corners by 0.01 and 0.07 dB. The compression is abrupt, and P1dB lies 2.37 dB under the 5 MHz intercept at tt.

The planted fault l1_loss_decimal puts the decimal point of L1's loss resistor one place out (49.8 ohm). At tt, before the bias cell was replaced, it moved the model's NF from 3.36 to 6.55 dB and its S21 from 13.53 to 10.22 dB, and the sparam bench read an NF of 6.62 dB, so the row nf_band fails. The whole run at commit 27bde22 still catches it.

Linearity
---------

The linearity bench (benches/linearity/run.py) drives the whole amplifier, lna_analog with 50 ohm ports, enabled and unmuted, with two tones of equal available power on the netlists that signoff gives it. Each case runs at -45 and -40 dBm a tone, and IIP3 is read at -45 dBm. The run fails without a figure unless the fundamental and IM3 slopes between the two levels are 1 and 3 within 0.1 and 0.3. The bench also prints each IM3 slope and the upper IM3 product less the lower one at -45 dBm.

.. list-table::
   :header-rows: 1

   * - Case
     - Tones (GHz)
     - Window (ns)
     - Window starts at (ns)
     - Largest step (ps)
   * - 2g4_5mhz
     - 2.400 and 2.405
     - 200, one beat
     - 300
     - 10
   * - 2g4_20mhz
     - 2.400 and 2.420
     - 50, one beat
     - 250
     - 10
   * - 2g4_50mhz
     - 2.400 and 2.450
     - 20, one beat
     - 250
     - 10
   * - 0g915_20mhz
     - 0.915 and 0.935
     - 200, four beats
     - 250
     - 20
   * - 2g4_1mhz (``make iip3`` only)
     - 2.400 and 2.401
     - 1000, one beat
     - 300
     - 10

Every window holds whole cycles of the first tone and of the spacing, so that each product lies on a bin. The output is fitted by least squares on the simulator's own time points, with every product up to the third harmonic band in the fit. The 0.915 GHz window is four beats long because 0.915 GHz is not a multiple of 20 MHz.

The window starts late because the output settles slowly after the tones start. In runs of 500 to 600 ns at tt read in windows started every 1 to 20 ns, IM3 rang at the beat for about 150 ns with tones 20 and 50 MHz apart, and near 10 MHz for 260 ns with tones 5 MHz apart (Design failures, Linearity). Each run therefore also reads its window started 25, 50, 75 and 100 ns earlier, and fails unless each IM3 lies within 0.1 dB of the last one. The four starts see a ring of any phase at no cost in simulated time.

The decks run at a reltol of 1e-4 with KLU and a fixed largest step. With tones 5 MHz apart at -45 dBm, this reads the intercept 0.01 dB from a run at 1e-6, where 1e-5 read 0.10 dB away (Design failures, Linearity). The eight decks run on a pool of two threads, each one ngspice on one thread. The environment variable HAYLOFT_LINEARITY_JOBS sets from 1 to 4 threads. The bench took 6.9 minutes at tt on a shared machine (``signoff sim signoff/hayloft.toml linearity --corner tt --samples 0`` at commit 656e3bc, both drawn cells extracted), and the 5 MHz decks took 3 of them.

``make iip3`` runs the same decks through benches/model/linearity.py, outside CI, after the model bench at each corner. At tt and ss_hot it runs every case above. IIP2 is read from the 2.4 GHz runs with tones 20 MHz apart, for the difference product at 20 MHz and the sum product at 4.82 GHz, with slopes of 1 and 2 checked within 0.1 and 0.2. A single tone at 2.4 and at 0.915 GHz, at -30 dBm and from -20 to -4 dBm in 2 dB steps, gives the gain over 20 ns of whole cycles from 300 ns, and the input P1dB is interpolated where the gain has fallen 1 dB below the gain at -30 dBm. The -30 dBm run at 0.915 GHz also gives the second harmonic at 1.83 GHz in dBc. The single-tone sweeps alone also run at ss_cold. The table (doc/datasheet_linearity.rst, which the datasheet includes) has one row a figure and one column a corner. Its model rows take ``model.iip3_dbm(parameters, frequency, spacing)`` at the first tone and ``model.second_harmonic_dbc`` of the -30 dBm tone at 0.915 GHz, from the parameters of the same corner's model bench run.

Wake-up sequencer
-----------------

lna_wake_seq has ten flip-flops behind the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), enabled by ENA. ENA and BIAS_OK are each synchronised in two flip-flops. The counter runs once both are high, releases the mute at 32 counted cycles and raises READY at 40. If BIAS_OK falls, the count clears and the mute returns, because the gate biases then settle again from the start.

The sequencer has its own testbench around a reference model written apart from the RTL (benches/sequencer). The model keeps every state that the sequencer may be in, because an asynchronous input that changes within 2 ns of a rising clock edge may be sampled either way, and the outputs then rule out the states that did not happen. The testbench draws 320 cases from a fixed seed: EN falling mid-count, BIAS_OK falling mid-count and after READY, the clock stopped high or low while the inputs change, EN pulses of 2 to 28 ns, and input changes within 3 ns of an edge. It compares MUTE_REQ and READY with the model once a clock period. The reset test starts six sequencers with EN low from time zero, with the clock running, stopped low or stopped high and BIAS_OK unknown in two of them, and counts every unknown output from 5 ns until READY. Both run on the RTL and on the gate-level netlist that the transistor-level benches use, synthesised again in the run folder. ``signoff sim signoff/hayloft.toml sequencer`` gives 0 failures over 25286 compares and 0 unknown outputs, and seeds 1 to 60 give 0 failures. The planted fault count_holds_on_bias_loss, a counter that holds its count on a loss of BIAS_OK, gives 6676 failures.

The sequencer goes through the kit's stock OpenROAD flow (sky130hd) from the same RTL, with one script (``make flow``, which runs flow/run.sh). The flow synthesises the RTL itself, so its netlist has 40 cells against the 30 of the netlist that the transistor-level benches simulate (rtl/Makefile). It places 47 cells on a 60 by 60 um die and times two corners with a 5% derate. The kit's nearest Liberty files to the 1.62 to 1.98 V supply are ss at 1.60 V and ff at 1.95 V, and at those voltages the cold file of each is the slower ss and the faster ff, so both corners sit at -40 C. The SDC states the 32 MHz clock of the system bench, the drivers and loads that lna_ctrl and lna_bias present, a 5 ns bound on the asynchronous inputs ena and bias_ok, and 10 ns of the period for the radio at the outputs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow (ss, 1.60 V, -40 C)
     - 2.162
     - 0.586
   * - fast (ff, 1.95 V, -40 C)
     - 4.249
     - 0.103

The worst setup path runs from ena to the clock gate's enable pin under the 5 ns bound, and the worst hold path joins the two flip-flops of the ena synchroniser at the fast corner. Routing and antenna checks report no violation. The figures are from ``signoff sim signoff/hayloft.toml flow``, which takes about 1.5 minutes.
