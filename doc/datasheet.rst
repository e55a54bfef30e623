hayloft-lna datasheet
=====================

hayloft-lna is a wideband noise-cancelling low-noise amplifier for SKY130, delivered as a hard macro with a drawn core and bias cell. One single-ended 50 ohm input covers 0.8 to 2.5 GHz, which holds the 868/915 MHz and the 2.4 GHz bands of a multi-band industrial sensor radio. The matching pair sets the input resistance through RF1, the cancelling pair senses the same input voltage, and the combining stage adds both paths so that the matching pair's noise cancels at the output. The three stages are current-reuse complementary pairs. A constant-gm bias cell sets their gate biases through a loop around a replica of the matching stage, which holds the stage currents against the supply, a power-down pulls the gates to the rails and mutes the output, and a wake-up sequencer releases the mute and raises READY once the bias has settled.

Block diagram
-------------

::

    RFIN --L1--+-- X --[matching pair M1P/M2N]-- Y --------> M5P --+
               |    \___RF1, CF1 (Y to X)___/                       |
   mute shunt -+                                                    +-- OUT --CO--+-- RFOUT
               +-- X --[cancelling pair M3P/M4N]-- W ---------> M6N --+            |
                                                   \___RF2, CF2 (OUT to W)___/  mute shunt
    EN --> lna_ctrl (power-on reset, EN filter) --> ENA, PD, PDB, MUTE
    lna_bias (constant-gm reference, stage replica loop) --> VBN1..3, BIAS_OK
    CLK --> lna_wake_seq (clock gate, synchronisers, counter) --> MUTE_REQ, READY

L1 (3.3 nH with a Q of 10 at 2.4 GHz) sits outside the drawn core. lna_core holds the three stages with RF1, RF2, their capacitors, the gate networks and the power-down switches.

Ports
-----

===== ========= ====== ================== ===============================================================================================
Pin   Direction Domain Level              Function
===== ========= ====== ================== ===============================================================================================
RFIN  input     VDDA   AC coupled, 0 V DC RF input, 50 ohm, 0.8 to 2.5 GHz, through the input inductor, shunted to VSS while muted
RFOUT output    VDDA   AC coupled, 0 V DC RF output into 50 ohm, shunted to VSS while muted, which holds S21 at -5.06 dB or less (ss_hot)
EN    input     VDDD   CMOS               high enables, low powers down, mutes RFOUT and resets the sequencer
CLK   input     VDDD   CMOS, 32 MHz       sequencer clock, gated off in power-down
READY output    VDDD   CMOS               high 40 clock cycles after the bias cell reports a started reference
VDDA  supply           1.62 to 1.98 V     amplifier, bias cell and control
VDDD  supply           1.62 to 1.98 V     sequencer and EN levels, independent of VDDA
VSS   ground           0 V                common ground and substrate
===== ========= ====== ================== ===============================================================================================

EN pulses shorter than about 20 ns are filtered, so a glitch on EN neither powers the amplifier down nor drops READY.

Operating conditions
--------------------

=========================== ============== ==========================================================
Condition                   Range          Note
=========================== ============== ==========================================================
VDDA                        1.62 to 1.98 V either supply may sit anywhere in its range against the other
VDDD                        1.62 to 1.98 V
Temperature                 -40 to 105 C
Source and load impedance   50 ohm
CLK                         32 MHz         READY counts its cycles, so a slower clock lengthens the wake-up
Input level                 -45 dBm        the level of the two-tone gain run
=========================== ============== ==========================================================

Absolute maximum ratings have not been characterised. No stress or reliability run was made, so the supplies must stay within the operating range above.

Electrical characteristics
--------------------------

Every figure below comes from one run, ``signoff run signoff/hayloft.toml``, named in the first line of the table. The five corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -40 and 105 C) and ff_hot and ff_cold (ff, 1.98 V, 105 and -40 C). Least and greatest are taken over the corners at which a row is run, or over its mismatch samples. The netlist column says whether a figure comes from the extracted core and bias cell (capacitance only, with the other blocks on their schematics), a schematic or the model.

.. include:: datasheet_characteristics.rst

The first IIP3 row is the model's least over tone spacings of 1 to 50 MHz, and the next four are the transistors' at tt, which are given at every spacing and at ss_hot under Linearity. The noise figure at tt is 3.83 dB against the 3.5 dB goal of the specification. The stage currents spread by 8.45, 7.76 and 8.14% (sigma over mean) over the 50 mismatch samples at ss_cold, against 8%, and S21 at 2.4 GHz by a sigma of 0.603 dB, against 0.6 dB. Each stage current moves by 1.4 to 3.2% for VDDA from 1.98 to 1.62 V at every corner (supply bench). The blocker and ripple rows are explained under Blockers and supply.

The wake-up sequencer is judged by its own testbench and by the stock OpenROAD flow.

.. include:: datasheet_sequencer.rst

Supply current
--------------

The amplifier draws the currents below from VDDA once enabled, with the mute released and no RF input. They come from the power bench with both drawn cells extracted at the five corners (``make datasheet-runs`` and ``make datasheet-power``), and the run is named in the first line of the table. VDDD, which feeds the sequencer and the EN levels, is not included. The specification's 12 mW limit on active power applies at tt.

.. include:: datasheet_power.rst

Linearity
---------

The intercept of the whole amplifier depends on the tone spacing, because above the 2 to 4 MHz corners of the gate-bias networks the second-order products at the tone difference build up at the drains and mix back into third order (Design notes, Gate networks at large signal). The table gives IIP3 at 2.4 GHz for tones 1, 5, 20 and 50 MHz apart and at 0.915 GHz for tones 20 MHz apart, IIP2 for the difference and sum products, the input P1dB at both bands and the second harmonic of a -30 dBm tone at 0.915 GHz, which lands in the band at 1.83 GHz. Each transistor figure is from two-tone or single-tone transients of the whole amplifier with both drawn cells extracted, and each model figure from the parameters of the same corner's model bench. IIP3 is read at -45 dBm a tone, with the slopes between -45 and -40 dBm checked.

.. include:: datasheet_linearity.rst

The simulations ran as ``make iip3`` at commit ede5123, with rb6n at 2 kohm and 40 pF on VBN3. Its table step stopped at the last deck of the 0.915 GHz sweep, a -4 dBm tone at ss_cold whose gain had not settled (Design failures, Linearity), and the table above was then written from the same decks by ``benches/model/linearity.py --reuse`` at commit acd607b, which ends that sweep at -8 dBm. The 1 and 5 MHz windows start at 500 ns and the others at 250 ns. The two-tone cases were run at tt and ss_hot, and the single-tone sweeps at ss_cold as well.

With tones 1 and 5 MHz apart the transistors meet the architecture's -8 dBm budget at both corners, and with tones 20 and 50 MHz apart they miss it by 1.7 to 2.5 dB. At 0.915 GHz they miss the -11 dBm budget by 1.8 and 2.3 dB. The model reads 2.2 to 8.1 dB below the transistors at 2.4 GHz and within 0.9 dB of them at 0.915 GHz, and its second harmonic is 6 to 7 dB above theirs, against budgets of 1 and 2 dB (listed as iip3_model). The model's tones at 200 MHz see M6N's gate lag W by 11 degrees behind its 2 kohm bias resistor (Design failures, Model).

Blockers and supply
-------------------

After a 1 us, 0 dBm blocker at 2.45 GHz the gain returns within 0.05 dB and READY holds at every corner, but the stage currents come back within 2% of their idle values only after the times below. During the blocker stage 3 draws 2.5 to 5.4 times its idle current. The figures are from the blocker bench with both drawn cells extracted (``signoff run signoff/hayloft.toml`` at commit 3015af2). The architecture's budget of 200 ns is missed at ss_cold, ff_hot and ff_cold by stages 1 and 2, whose gates follow the input node X back after the step that the blocker's end couples into it (Design notes, Large signals and supply).

.. list-table::
   :header-rows: 1

   * - Corner
     - Recovery, stages 1, 2 and 3 (ns)
     - Stage 3 during the blocker (mA)
     - Stage 3 idle (mA)
   * - tt
     - 41, 60 and 38
     - 5.959
     - 1.678
   * - ss_cold
     - 351, 457 and 178
     - 4.379
     - 1.149
   * - ss_hot
     - 55, 48 and 53
     - 4.543
     - 1.786
   * - ff_hot
     - 190, 270 and 113
     - 7.469
     - 2.389
   * - ff_cold
     - 61, 207 and 82
     - 7.646
     - 1.421

Supply ripple on VDDA reaches the stage currents, because above their gate corners (2 to 4 MHz) the PMOS gates of stages 1 and 2 follow X and not the supply, so the whole ripple appears across their gate and source. The table gives the change of each stage current for 10 mV of ripple on VDDA at tt, and the ripple that moves it by 1%, from the ripple bench with both drawn cells extracted (``signoff sim signoff/hayloft.toml ripple --corner tt --samples 0`` at commit 4a260ff). Stage 3 still peaks at 10 MHz, against the architecture's rule that no stage may, and is listed as out of reach (Design notes, Large signals and supply). The same run steps VDDA from 1.8 to 1.98 V and back with 1 ns edges.

.. list-table::
   :header-rows: 1

   * - Stage
     - 10 mV at 1, 10 and 100 MHz (% of the stage current)
     - Ripple for a 1% change at 1, 10 and 100 MHz (mV)
     - Largest change after the 180 mV step up and down (%)
   * - 1
     - 0.68, 3.18 and 4.58
     - 14.7, 3.1 and 2.2
     - +94.7 and -67.9
   * - 2
     - 0.71, 3.08 and 4.57
     - 14.1, 3.2 and 2.2
     - +92.7 and -64.5
   * - 3
     - 0.98, 6.09 and 3.27
     - 10.2, 1.6 and 3.1
     - +63.0 and +57.6

When EN falls the stage currents drop within 0.1 us to a tail that decays with a time constant of 0.2 to 0.4 us. A radio that duty-cycles the amplifier can count on the power-down current after the times below, from the shutdown bench with both drawn cells extracted and the sequencer clocked (``make shutdown``, ``signoff sim signoff/hayloft.toml shutdown --samples 0`` at commit 80b2117). The 40 pF on VBN3 adds 0.03 to 0.09 us to these times.

.. list-table::
   :header-rows: 1

   * - Corner
     - Enabled current, VDDA and VDDD (mA)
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

Power-down and wake-up
----------------------

With EN low every gate bias is pulled to its rail, the reference is off and RFIN and RFOUT are shunted to VSS. The clock may keep running, since the sequencer's clock gate then costs only its own input. When EN rises the bias cell starts, BIAS_OK is synchronised, and the sequencer counts 32 clock cycles before it releases the mute and 40 before it raises READY. A loss of BIAS_OK while enabled clears the count, so the mute returns until the bias has settled again.

While muted the amplifier is biased and RFIN and RFOUT are each shunted to VSS, so the output does not amplify. The worst point of S21 from 0.8 to 2.5 GHz with EN and MUTE_REQ high is -10.23 dB at tt and -5.06 dB at ss_hot, 21.8 dB or more below the unmuted S21 at every corner, and RFIN then reflects (S11 of -1.6 to -2.5 dB). The figures are from the mute bench with both drawn cells extracted (``signoff sim signoff/hayloft.toml mute --samples 0`` at commit fafff74).

.. figure:: figures/wakeup_tt.png

   Wake-up at tt with both drawn cells extracted, from ``make datasheet-runs`` and ``make datasheet-figures`` (system bench). EN rises at 100 ns, and the stage currents are those of the three supply branches.

Curves
------

.. figure:: figures/sparam_corners.png

   S21, S11, S22 and noise figure from 0.1 to 10 GHz at the five corners, both drawn cells extracted, from the sparam runs of ``signoff run signoff/hayloft.toml`` at commit 3015af2, drawn by scripts/plot_datasheet.py as ``make datasheet-figures`` does. The band is shaded.

Touchstone files of the same runs, one for each corner, are written by ``make touchstone`` into build/touchstone.

Layout
------

The core measures 136 by 337 um (45838 um2, printed by ``make layout``). The matching and cancelling pairs are common-centroid arrays, one NMOS and one PMOS, with dummies and a guard ring, and the MIM capacitors place their bottom plates on the low-impedance side.

.. figure:: figures/lna_core_layout.png

   lna_core, drawn by layout/lna_core.py (``make layout-plot``).

The bias cell measures 88.2 by 315.3 um (27809 um2). Its NMOS mirrors, reference PMOS and replica are common-centroid arrays with dummies, each block in its own guard ring, and the 6.3 pF compensation capacitor sits above the resistors.

.. figure:: figures/lna_bias_layout.png

   lna_bias, drawn by layout/lna_bias.py (``make layout-plot``).
