Attempts at the drift row
=========================

The stretch row offset_drift holds the trimmed offset drift from -20 C to 85 C, trimmed at 27 C, to 3 uV/C at the worst common mode. The drawn input stage misses it in 24 of the 50 samples of ``make drift`` (the drift record, mean 3.26 uV/C, worst 9.70 uV/C in sample 21). This page records why and what was tried.

Cause
-----

One DAC step moves the input offset by u · I_X / Gm, about 2 u n U_T in weak inversion, so it grows with absolute temperature and with the slope factor n. The ``dac_step`` bench fits the model at -20 C, 27 C and 85 C in one sample and prints the step at each (``signoff sim signoff/toddle_rail.toml dac_step --corner tt --samples 0`` on commit e6fa65b, extracted input stage):

.. list-table::
   :header-rows: 1

   * - Temperature
     - Shifted DAC step
     - Direct DAC step
   * - -20 C
     - 263.83 uV
     - 263.55 uV
   * - 27 C
     - 315.47 uV
     - 315.12 uV
   * - 85 C
     - 384.30 uV
     - 383.83 uV

The step rises by 45.7% over the range, while an offset of threshold type stays put. A correction of k steps set at 27 C therefore drifts by about 3.5 uV/C for every millivolt it corrects, and the untrimmed offset of one sigma is 0.75 mV to 0.9 mV. The trim itself cannot remove this, since its codes are integers set at one temperature. In samples 2 and 21 of the drift record, read point by point, the drift is flat within the shifted pair's region (4.922 uV/C at 0 V and 4.911 uV/C at 0.25 V in sample 2, 9.705 uV/C and 9.689 uV/C in sample 21), so the worst point that the record finds at 0 V is the circuit's and not an artefact of the sweep's end. Sample 21, the worst, carries a correction of 7 steps on the shifted DAC, about 2.2 mV.

Attempts
--------

Each attempt keeps the DAC's structure and lifts the units' gates by a constant voltage above the unit reference diode's gate. The lift is a kit rppd resistor carrying 0.95 uA from a PMOS source on pb, drained by a 1 uA NMOS sink on nb, so the DAC still turns off with its pair. In weak inversion the units then carry exp(dV / n U_T) times the diode's ratio, which falls as the temperature rises and cancels the rise of n U_T. The reference diode is widened to bring the unit back to about 0.45% of the tail. The circuits were run on the schematic only, on branch driftexp (its commit d337860 holds attempt 5), with ``signoff sim signoff/toddle_rail.toml dac_step --schematic --corner tt --samples 0`` at each step.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Lift resistor (0.5 um rppd)
     - Reference diode
     - Unit at 27 C
     - Step at -20 C, 27 C and 85 C
     - Step change over -20 C to 85 C
   * - as drawn
     - none
     - 22 units
     - 0.4584%
     - 263.8, 315.5 and 384.3 uV
     - +45.7%
   * - 1
     - 90 um
     - 22 units
     - 1.2585%
     - 812.2, 866.1 and 929.5 uV
     - +14.5%
   * - 2
     - 140 um
     - 104 units
     - 0.5979%
     - 442.9, 411.5 and 385.8 uV
     - -12.9%
   * - 3
     - 116 um
     - 94 units
     - 0.4903%
     - 351.8, 337.4 and 328.6 uV
     - -6.6%
   * - 4
     - 108 um
     - 87 units
     - 0.4764%
     - 337.0, 327.9 and 324.2 uV
     - -3.8%
   * - 5
     - 100 um
     - 84 units
     - 0.4458%
     - 311.6, 306.8 and 307.6 uV
     - +1.3%

Attempt 5 changes only the DAC cell (trim_dac), which gains the ports nb and pb. Its unit reference grows to 84 units and the four binary units take their gates from the lifted node:

.. code-block:: spice

   xunit_ref_casc unit_ref nbc unit_ref_mid vss sg13_hv_nmos w=336u l=1u ng=84
   xunit_ref unit_ref_mid unit_ref vss vss sg13_hv_nmos w=336u l=4u ng=84
   xlift_source unit_gate pb vdd vdd sg13_hv_pmos w=3.8u l=4u
   xrlift unit_gate unit_ref vss rppd w=0.5u l=100u
   xlift_sink unit_ref nb vss vss sg13_hv_nmos w=4u l=4u
   xunit0 unit0_mid unit_gate vss vss sg13_hv_nmos w=4u l=4u

and likewise xunit1 to xunit3 on unit_gate.

With attempt 5 the drift bench on the schematic (``signoff sim signoff/toddle_rail.toml drift --schematic --corner tt --samples 4``) gave 0.80, 1.51 and 0.72 uV/C in samples 2 to 4, where the circuit as drawn gives 2.71 to 7.34 uV/C over the same four samples on the schematic. The added devices change every later mismatch draw, so the samples of the two runs are not the same parts. Sample 1 of attempt 5 failed, because the trimmed sweep at 27 C reached its first operating point only through ngspice's transient fallback, which the benches refuse.

The lift makes the unit a fraction of the tail that moves with temperature, and with the resistor's process spread as well, since the lift is a fixed current through an rppd resistor. The model bench on the same schematic of attempt 5 (``signoff sim signoff/toddle_rail.toml model --schematic --corner slow_cold --samples 0``, and the same at fast_hot, on commit d337860) fits the units and steps below, beside the circuit as drawn (the same command on commit 5354c03):

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit as drawn
     - Step as drawn
     - Unit, attempt 5
     - Step, attempt 5
     - dac_unit figure, attempt 5
   * - slow_cold (ss, wcs rppd, 3.0 V, -20 C)
     - 0.4569%
     - 0.264 mV
     - 0.5946%
     - 0.343 mV
     - 32.13%
   * - fast_hot (ff, bcs rppd, 3.6 V, 85 C)
     - 0.4623%
     - 0.387 mV
     - 0.3422%
     - 0.287 mV
     - 24.16%

As drawn, the dac_unit figure is 1.53% at slow_cold and 2.72% at fast_hot. Attempt 5 misses the project's dac_unit row (at most 10%), which holds each unit at the architecture's 0.45% of its own pair's tail, at both corners. At fast_hot its direct DAC also leaks into the shifted region: the dac_cross figure is 3.31%, against 0.015% as drawn, from the sink's excess over the source.

Analysis
--------

In weak inversion one step is u · 2 n U_T, so a step that holds still over temperature needs a unit u that falls as 1/(n T). A correction of V_c drifts by V_c · (1/step) · d(step)/dT. The largest untrimmed offset in the 200 samples of ``make offset-mc`` is 3.97 mV, near VSS, which takes 12 steps. To hold that correction's drift to 3 uV/C, the step may change by at most 7.9% from -20 C to 85 C, against 45.7% as drawn, so the unit must fall by at least 26% over the range. Split evenly about 27 C, that puts the unit at least 14.9% from 0.45% at one end of the range, and the dac_unit row allows 10%. Even for the 1.8 mV that a typical worst sample of 20 needs, the unit must move 10.7% at one end. Part of the untrimmed offset, the pairs' current-factor mismatch, itself grows with absolute temperature and is followed by the step as drawn, which is why many samples drift less than this estimate; the worst samples of the drift record are the ones with large corrections. A temperature-flat step and a unit held at 0.45% of the tail therefore exclude each other over the locked corners, whatever circuit makes the lift, and attempt 5 shows it in simulation.

The area route
--------------

The drift can also be bounded by keeping every correction small, so that the growth of the step matters less. From the dac_step figures above, a correction drifts by 3.64 uV/C for each millivolt at 27 C ((384.3 - 263.8) uV over 105 C, divided by 315.5 uV), so 3 uV/C allows at most 0.82 mV of correction in every sample.

The untrimmed offsets of the 20 CI samples were read from ``signoff sim signoff/toddle_rail.toml offset --corner tt --samples 20 -j 2`` on commit cc24ee9, with the drawn input stage extracted. The shifted side (at 0.3 V) has a standard deviation of 0.716 mV and reaches 2.22 mV, and the direct side (at VDD - 0.3 V) has 0.344 mV and reaches 1.13 mV. Twenty samples give each sigma to about ±16%.

For all 50 samples of ``make drift`` to stay within 0.82 mV on both sides with even odds, each side's largest of 100 draws must stay inside, which puts the limit at 2.70 sigma. Each side's sigma must then be at most 0.30 mV. For the 200 samples of ``make offset-mc`` the limit is 3.13 sigma and 0.26 mV.

Offset sigma falls as the square root of gate area, so the parts that set each side's offset must grow by the square of the ratio. Taking the direct side's 0.344 mV as the pair with the summing stage, and the rest of the shifted side's spread, sqrt(0.716² - 0.344²) = 0.63 mV, as the followers and their current sources, the shifted side needs (0.716 / 0.30)² = 5.7 times its area in both parts. The direct side needs 1.3 times, and the pairs are kept equal so that the handover's two offsets stay alike.

.. list-table::
   :header-rows: 1

   * - Devices
     - Gate area as drawn
     - Gate area for 0.30 mV
   * - both pairs (four devices of 600 um by 0.6 um)
     - 1,440 um²
     - 8,200 um²
   * - both followers (80 um by 5 um) and their sources (80 um by 4 um)
     - 1,440 um²
     - 8,200 um²

That adds about 13,500 um² of gate to an input stage drawn in 35,027 um², and with its wells, guard rings and routing it would roughly double the stage. The pairs' and followers' capacitance grows by the same factor, which lowers the followers' pole and loads the input source. The figures above are a hand estimate from the measured spread and the area law, and no such stage was drawn or simulated. The chopped mode reaches the sub-hertz band's drift instead (row chop_drift), because the chopper removes the trimmed offset together with its drift.

Status
------

The stretch row stays printed as unmet in signoff/pending with the figure of the drawn stage. The circuit keeps the architecture's unit of 0.45% of each pair's own tail, which the trim's range and the dac_unit row rest on. Attempt 5 is kept on branch driftexp and is not part of the product.
