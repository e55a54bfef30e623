Design notes
============

The amplifier is three current-reuse stages between X (behind the input inductor) and OUT. The matching pair (M1P/M2N) is a resistive-feedback inverter from X to Y with RF1. The cancelling pair (M3P/M4N) is a common-source inverter from X to W. The combining stage drives M5P from Y and M6N from W, and RF2 closes shunt feedback from OUT to W. The matching pair's channel noise appears at X and Y in phase while the signal is inverted, so the two paths into OUT add the signal and subtract that noise.

Every gate takes its signal through a MIM coupling capacitor and its bias through a res_high_po resistor. The NMOS gates take VBN1 to VBN3 from the constant-gm cell, and each PMOS gate is tied through its resistor to its own stage's drain, so each drain settles one PMOS VGS below the supply without a common-mode loop.

Sizing
------

NMOS widths follow from the bias contract: each VBN diode in lna_bias is 2 um by 0.15 um at 50 uA (tt), so a 0.15 um stage NMOS carries 25 uA per um. M2N uses L = 0.18 um for a higher R_Y and carries 0.87 times that density. The figures are from the operating point at tt.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um), fingers
     - Current (mA)
     - gm/ID (1/V)
     - Reason
   * - M1P
     - 200 / 0.18, 100
     - 1.30
     - 8.9
     - g12 for the input match, gm/gds of 17
   * - M2N
     - 60 / 0.18, 60
     - 1.30
     - 9.4
     - stage 1 current from VBN1
   * - M3P
     - 320 / 0.18, 160
     - 2.90
     - 7.7
     - below the NMOS gm/ID to hold C_X
   * - M4N
     - 120 / 0.15, 120
     - 2.90
     - 9.6
     - stage 2 current from VBN2
   * - M5P
     - 120 / 0.15, 60
     - 1.22
     - 7.3
     - small, for the pole at Y
   * - M6N
     - 48 / 0.15, 48
     - 1.22
     - 9.5
     - stage 3 current from VBN3

RF1 is 770 ohm and RF2 760 ohm (res_generic_po). CF1 and CF2 are 5 pF and the output block CO is 9.8 pF. L1 is 2.7 nH with 4.07 ohm in series (Q of 10 at 2.4 GHz). The X resistor is 4.9 kohm, so that X recovers in 180 ns with the 37 pF that a 22 pF source block adds.

Gate bias time constants
------------------------

Each gate's Rb (Cc + Cgate) at nominal values must be 100 ns or less, so that every stage current is within 1% of final 0.7 us after ENA.

.. list-table::
   :header-rows: 1

   * - Gate
     - Rb (kohm)
     - Cc (pF)
     - tau (ns)
   * - M1P
     - 31
     - 2.1
     - 71
   * - M2N
     - 31
     - 1.3
     - 42
   * - M3P
     - 21
     - 3.2
     - 76
   * - M4N
     - 21
     - 3.2
     - 70
   * - M5P
     - 21
     - 3.2
     - 70
   * - M6N
     - 21
     - 1.8
     - 39

Noise
-----

The sparam bench splits the output noise by block. At tt the contributions to the noise factor are below (from ``signoff sim signoff/hayloft.toml sparam --corner tt``, schematic).

.. list-table::
   :header-rows: 1

   * - Block
     - 0.8 GHz
     - 1.6 GHz
     - 2.5 GHz
   * - matching pair and RF1 (lna_input)
     - 0.16
     - 0.23
     - 0.37
   * - cancelling pair (lna_cancel)
     - 0.69
     - 0.51
     - 0.36
   * - combining stage and RF2 (lna_combine)
     - 0.11
     - 0.11
     - 0.13
   * - L1
     - 0.084
     - 0.084
     - 0.084

The cancelling pair dominates at the low end. The matching pair's share rises with frequency because its noise is only partly cancelled. The residual (output due to a current injected at Y, over the same with W held at AC ground) is 0.30, 0.51 and 0.79 at 0.8, 1.6 and 2.5 GHz against a budget of about 0.1. The ratios v(Y)/v(X) and v(W)/v(X) are also 22 degrees apart at 2.5 GHz against a budget of 10. Closing both is open work.

Bias and control
----------------

The reference is a beta multiplier with its res_high_po resistor in the PMOS source, set for 10 uA at tt. It behaves as constant-gm, so the stage currents move from -34% (ss_cold) to +42% (ff_hot) while the transconductances hold. BIAS_OK rises once the reference passes 30 to 42% of its final current, 69 to 170 ns after ENA.

lna_ctrl filters EN with an RC of about 25 ns and a Schmitt trigger, so that pulses of 0.3 ns and 5 ns leave ENA alone while a 100 ns pulse powers the amplifier down. A power-on reset holds ENA low until both VDDA and VDDD exceed an NMOS diode drop plus a stack VGS (1.34 V at tt, 1.52 V at ss_cold, 1.12 V at ff_hot). The margin of 0.1 V at ss_cold against the 1.62 V supply is small.

Wake-up sequencer
-----------------

lna_wake_seq has ten flip-flops behind the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), enabled by ENA. ENA and BIAS_OK are each synchronised in two flip-flops. The counter runs once both are high, releases the mute at 32 counted cycles and raises READY at 40. If BIAS_OK falls, the count clears and the mute returns, because the gate biases then settle again from the start.
