Design failures
===============

Each failure met while building the amplifier, with its cause and the fix that was made. Figures name the run that showed them.

Wake-up sequencer
-----------------

- **Reset test passed on an unknown design.** The first Icarus bench reported no unknown outputs while every output was X. Its enable started at 0, so no falling edge fired the asynchronous reset, and the monitor was armed by that same missing edge. The bench now starts the enable at X, drives it low at time zero and arms the monitor 1 ns later.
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
- **A failed measure hid a start-up case.** The worst-case pick silently used the remaining cases when one measure failed. A failed measure now leaves a ratio of 0, which fails the row.

Signal path
-----------

- **Scratch S21 2.3 dB above signoff's.** Scratch decks ran without ``ngbehavior=hsa``, under which a many-finger NMOS at L = 0.15 um carries 25 uA/um at VBNk instead of 34 uA/um. The gm/ID sweep and every scratch deck now use the same ``.spiceinit`` as signoff, and the NMOS were resized.
- **NF of 5.4 dB and no cancellation.** With RF1 of 200 ohm, 1 + RF1/Rs was too small and the cancelling path was over-weighted, so the residual exceeded 1. RF1 became 770 ohm and RF2 760 ohm.
- **mu of 1.13 at 0.1 GHz.** With CF2 of 2 pF and CO of 7 pF, S22 approached 0 dB at the low end. CF2 became 5 pF and CO 9.8 pF, and mu is 1.22 or more.
- **Phase trim that made cancellation worse.** A capacitor at W brought the two paths within 4 degrees but raised the residual at 0.8 GHz from 0.18 to 0.30, because the cancelling path was under-weighted there. The capacitor was removed.
- **Bias 2.34% off at ready.** The first system run at tt missed the 2% settling limit in stage 2. With the 22 pF source block, the 41 kohm X resistor and the 37 pF at X recovered with 1.5 us from the step that CF1 couples from Y at wake-up. The X resistor became 4.9 kohm (180 ns), and the error is 0.12%.

Testbenches
-----------

- **Timestep too small at a clock edge.** The system and powerdown benches stopped at a clock edge with "timestep too small" on the clock source, with a print step of 10 ps (system) and a maximum step of 0.05 ns (powerdown). The print step became 0.1 ns and the maximum step 0.04 ns.
- **Sequencer miscounted in the power-on bench.** With a 1 us maximum step for the 1 ms ramp, the counter skipped and repeated states once the clock ran, and ready never rose at tt. An idle pulse source meant to force breakpoints changed nothing. The bench sets ``trtol=1``, and the count is exact.
