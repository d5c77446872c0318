toddle-rail rail-to-rail amplifier
==================================

toddle-rail is a rail-to-rail input, class-AB output amplifier for IHP SG13G2, built from the kit's sg13_hv devices for a supply of 3.0 V to 3.6 V and a temperature of -20 C to 85 C. It is meant to buffer a biosignal sensor and drive the chip's ADC, modelled as 20 kOhm and 20 pF. Two NMOS input pairs in weak inversion share one constant tail, so the input-stage transconductance stays flat from VSS to VDD, without the doubling at mid-supply and the offset step of a complementary input. The output stage drives the load from 0.3 V to VDD - 0.3 V.

Every figure below comes from simulation in ngspice with the kit's models, and each one names the run that made it and says whether it comes from the drawn leaves' extracted netlists, from the schematic or from the model of errors and noise. The input stage, the summing stage, the output stage and the bias are drawn and extracted, and the input chopper, the chopping clock and the top level are schematics. No silicon has been measured.

Block diagram
-------------

::

   inp, inn ──┬───────────────────── direct NMOS pair ───┐
              │                         (tail ID)        │ fp, fn
              └── PMOS followers ── shifted NMOS pair ───┼──► summing stage ──► class-AB output ──► out
                                        (tail IS)        │    (folded          (Monticelli,
                  replica ──► steer ◄── vxo              │     cascode)         Cc and Rz)
                           ID + IS = const               │
   td4..td0, ts4..ts0 ──► offset DACs (from ID, IS) ─────┘
   iref (1 uA) ──► bias: references, cascode gates, crossover string ◄── xo2..xo0

The direct pair sees the inputs as they are. The shifted pair sees them through PMOS source followers, each in its own n-well, so it works down to VSS. A replica of the shifted common mode is compared with the crossover voltage vxo, and a current steer hands the tail from the shifted pair to the direct pair near 1.1 V of common mode, well before the followers run out of headroom near VDD. Both pairs sit in isolated p-wells with the body on their own common source. A folded-cascode summing stage adds the two pairs' currents and drives a Monticelli class-AB output stage, which is compensated by Miller capacitors with nulling resistors. Each pair has a 5-bit offset DAC whose unit is a fixed fraction of that pair's own tail, so a correction fades out with its pair.

Pins
----

.. list-table::
   :header-rows: 1

   * - Name
     - Direction
     - Type
     - Range
     - Description
   * - vdd
     - supply
     - power
     - 3.0 V to 3.6 V
     - positive supply
   * - vss
     - supply
     - ground
     - 0 V
     - ground, also the substrate of the isolated wells
   * - inp
     - input
     - analog
     - VSS to VDD
     - non-inverting input
   * - inn
     - input
     - analog
     - VSS to VDD
     - inverting input, tied to out for a follower
   * - out
     - output
     - analog
     - 0.3 V to VDD - 0.3 V into 20 kOhm and 20 pF
     - amplifier output
   * - iref
     - input
     - analog current
     - 1 uA into the pin
     - bias reference; the pin sinks 1 uA from a bench supply, which is not counted in the supply current
   * - xo2, xo1, xo0
     - input
     - static digital, VDD domain
     - VSS or VDD
     - crossover code, xo2 is the most significant bit
   * - td4, td3, td2, td1, td0
     - input
     - static digital, VDD domain
     - VSS or VDD
     - offset DAC of the direct pair, td4 is the sign
   * - ts4, ts3, ts2, ts1, ts0
     - input
     - static digital, VDD domain
     - VSS or VDD
     - offset DAC of the shifted pair, ts4 is the sign
   * - pd
     - input
     - static digital, VDD domain
     - VSS or VDD
     - power-down, high turns every current off and leaves out high-impedance
   * - chop
     - input
     - static digital, VDD domain
     - VSS or VDD
     - chopped mode, high chops the input stage at half the clk frequency
   * - clk
     - input
     - digital clock, VDD domain
     - 20 kHz to 100 kHz, duty 40% to 60%
     - chopping clock at twice the chopping frequency, used only while chop is high and pd low

The 13 trim pins are static levels from the host chip's trim register, where high is VDD. They are set before use, and no run changes them after the supply ramp.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - pd
     - chop
     - What it does
   * - continuous
     - low
     - low
     - the amplifier as characterised in the rows of the specification, with every chopper held straight and clk ignored
   * - chopped
     - low
     - high
     - the input stage and the summing stage's folding nodes and mirror are chopped at half the clk frequency, which removes the trimmed offset, its drift and the flicker noise of the devices inside the choppers; the output carries a ripple at the chopping frequency of about twice the trimmed offset
   * - power-down
     - high
     - any
     - every current off, iref open, out high-impedance, clk stopped at its input; chop is ignored

The trim registers stay applied in every mode. After pd falls, the output settles within the wake-up time below. After chop rises, the chopped offset settles within the chop_settle time below.

Trim registers
--------------

.. list-table:: Crossover (xo2..xo0)
   :header-rows: 1

   * - Codes
     - Step
     - Range
     - Setting
   * - 0 to 7, binary; a higher code gives a lower vxo
     - 64 mV to 79 mV of vxo (bcs and wcs rppd), which moves the handover by 77 mV to 95 mV
     - vxo from 1.427 V at code 0 to 0.927 V at code 7 with typical rppd
     - chosen at 3.3 V and 27 C for each part and held over supply and temperature

The vxo figures come from a dc run of the bias block alone with tt devices at 3.3 V and 27 C, and the handover steps from the gm bench's code search at the three locked corners in the CI run of commit 235125f. The production trim table (``make trim-table`` on the drawn leaves) holds code 4 for tt, 5 for slow_cold and 2 for fast_hot, and codes 2 to 5 at the crossing corners, so at least two codes are left on each side.

.. list-table:: Offset DACs (td4..td0 for the direct pair, ts4..ts0 for the shifted pair)
   :header-rows: 1

   * - Bits
     - Codes
     - Step
     - Range
   * - bit 4 sign, bits 3 to 0 magnitude, binary
     - bit 4 high draws the correction from fp; codes 0 and 16 add nothing
     - 1/220 (0.45%) of its own pair's tail, 0.26 mV to 0.39 mV of input offset over the corners
     - ±15 steps

At tt the step in input offset spreads over the 20 mismatch samples of CI 291c1a4 from 0.297 mV to 0.338 mV for the direct DAC and from 0.294 mV to 0.333 mV for the shifted DAC. It grows with absolute temperature: 0.264 mV at slow_cold (-20 C) and 0.387 mV at fast_hot (85 C) in the model bench of the same run. No sample of that run or of the 200-sample Monte Carlo needed a code at the end of its range. The codes are found by the production trim below.

Production trim
---------------

The crossover code comes from the production trim table for the part's process. The offset DACs are set by a two-point trim at 3.3 V and 27 C:

1. With both DACs at code 0, measure the offset at VSS + 0.3 V, where the shifted pair acts alone, and at VDD - 0.3 V, where the direct pair acts alone.
2. On the model, turn the two readings into each side's offset and solve the two step counts that null both points.
3. Try every pair of codes within three steps of those on the model, keep the pair with the smallest predicted worst offset over common mode, and clamp to ±15 steps.

One step moves the offset by 0.3155 mV (shifted DAC) and 0.3151 mV (direct DAC) at tt, 0.264 mV at slow_cold (-20 C) and 0.387 mV at fast_hot (85 C), as the model bench fits it in CI 291c1a4. In the benches the model is fitted to block runs of the same mismatch sample, which also give each side's offset slope over common mode. A trim that has only the tester's two readings and the corner's typical model has not been run.

Operating conditions
--------------------

Unless a row of the results names other conditions, every figure was simulated under the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 3.3 V at tt, and the corner's own supply at the other corners
   * - Temperature
     - 27 C at tt, and the corner's own temperature at the other corners
   * - Load
     - 20 kOhm to VDD/2 and 20 pF to VSS on out
   * - Source
     - 1 kOhm in series with each driven input
   * - Configuration
     - unity-gain follower (inn tied to out)
   * - Common mode
     - VDD/2
   * - IREF
     - 1 uA from a bench supply at VDD, excluded from the supply current
   * - Crossover code
     - the production trim table's code for the corner's process
   * - Offset DACs
     - code 0, except in the trimmed offset row

The gm and offset rows close the amplifier in a dc servo that holds the output at VDD/2 at every common mode, and the gm row then reads the input stage alone at each level's dc point. The loop rows open the follower's loop with a series source at the output.

The corners are the locked corners of the sign-off. Mismatch samples run at tt with fixed seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors, capacitors and HBTs
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - -20 C
     - wcs
   * - fast_hot
     - ff
     - 3.6 V
     - 85 C
     - bcs

Results
-------

Every figure in this section comes from ``signoff run signoff/toddle_rail.toml`` inside ``.ci/run`` on a clean clone of commit e19c86e ("CI e19c86e"), unless it names a record of ``make offset-mc`` or ``make drift``. Each bench simulates the extracted netlists of the four drawn leaves (input stage, summing stage, output stage and bias) inside the schematic top level, with the input chopper and the chopping clock as schematics; signoff labels such figures "schematic" because those two blocks are. The Source column says where each figure comes from: "extracted" is the amplifier with the four extracted leaves, and "model" is the model of errors and noise, fitted at the corner to block runs of the same netlists.

.. list-table::
   :header-rows: 1

   * - Row
     - Conditions
     - Limit
     - Typical (tt)
     - Worst over corners
     - Source and run
   * - Input-stage Gm flatness (gm_flatness)
     - largest deviation from the mean over VSS to VDD, production code
     - at most 6 %
     - 0.493 %
     - 0.802 % (slow_cold)
     - extracted, CI e19c86e
   * - Trimmed offset (offset_trimmed)
     - largest magnitude over VSS to VDD after the two-point trim, 20 mismatch samples at tt
     - at most 1.0 mV
     - 0.075 mV to 0.578 mV over the samples
     - 0.578 mV (sample 10)
     - extracted, CI e19c86e
   * - Trimmed offset, Monte Carlo
     - as above, 200 mismatch samples at tt
     - at most 1.0 mV
     - mean 0.201 mV, 99% quantile 0.413 mV
     - 0.452 mV (sample 146); yield 200 of 200
     - extracted, offset Monte Carlo record
   * - Trimmed offset predicted by the model
     - the model's worst over common mode for the same codes, 200 samples
     - none
     - mean 0.196 mV
     - 0.434 mV (sample 167); at most 0.102 mV from the transistors' curve
     - model, offset Monte Carlo record
   * - Follower THD (thd)
     - 10 kHz, 2.0 Vpp about VDD/2, harmonics 2 to 9
     - at most -60 dB
     - -78.28 dB
     - -77.23 dB (fast_hot)
     - extracted, CI e19c86e
   * - Unity-gain bandwidth (ugb)
     - lowest of four input levels
     - at least 1 MHz
     - 1.542 MHz
     - 1.383 MHz (fast_hot)
     - extracted, CI e19c86e
   * - Phase margin (phase_margin)
     - lowest of four input levels
     - at least 55 deg
     - 68.4 deg
     - 65.8 deg (fast_hot)
     - extracted, CI e19c86e
   * - Input noise (noise)
     - 10 kHz, worst of twelve common modes (from .noise)
     - at most 60 nV/rtHz
     - 42.01 nV/rtHz
     - 48.53 nV/rtHz (fast_hot)
     - extracted, CI e19c86e
   * - Supply current (supply_current)
     - 3.3 V, 27 C, tt only, bench reference excluded
     - at most 130 uA
     - 118.70 uA
     - tt only
     - extracted, CI e19c86e
   * - Tracking error (function_tt, function)
     - 1 kHz sine from 0.3 V to VDD - 0.3 V
     - at most 10 mV
     - 0.857 mV
     - 1.056 mV (fast_hot)
     - extracted, CI e19c86e
   * - Small-step overshoot (stability)
     - 100 mV steps, worst of three input levels
     - at most 20 %
     - 0.81 %
     - 2.19 % (fast_hot)
     - extracted, CI e19c86e
   * - Start-up (startup)
     - time from the end of the supply ramp until out stays within 10 mV of its input, worst of five cases
     - at most 50 us
     - 10.95 us
     - 11.69 us (slow_cold)
     - extracted, CI e19c86e
   * - Model Gm against the input stage (model_agreement)
     - worst |Gm_model - Gm_circuit| / Gm_circuit over VSS to VDD
     - at most 2 %
     - 0.306 %
     - 0.450 % (slow_cold); 0.220 % at fast_hot
     - model against extracted, CI e19c86e
   * - Open-loop gain (open_loop_gain, stretch)
     - lowest of four input levels
     - at least 80 dB
     - 119.94 dB
     - 114.60 dB (fast_hot)
     - extracted, CI e19c86e
   * - Trimmed offset drift (offset_drift, stretch), **not met**
     - -20 C to 85 C, trim at 27 C, worst over common mode, tt
     - at most 3 uV/C
     - mean 3.26 uV/C over 50 samples
     - 9.70 uV/C (sample 21); 24 of 50 samples over the limit. CI's 20 samples: 0.45 uV/C to 7.04 uV/C, 12 over
     - extracted, drift record and CI e19c86e

The drift row is a stretch row and is not met. One DAC step is u · 2 n U_T, which grows by 45.7% from -20 C to 85 C, while much of the offset it corrects does not. A step flat enough would take the DAC unit more than 10% away from 0.45% of its pair's tail over the corners. The drift attempts record holds the analysis and five attempts; the fifth met the row on the schematic but moved the unit by 24% to 32% at the cold and hot corners.

The project adds rows of its own, from the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical (tt)
     - Worst
     - Source
   * - DAC unit fitted by the model against 0.45% of its own pair's tail (dac_unit)
     - at most 10 %
     - 1.88 %
     - 2.71 % (fast_hot)
     - model
   * - Gm flatness in 10 mismatch samples, production code (gm_mismatch)
     - at most 6 %
     - 0.611 % to 2.253 %
     - 2.253 % (sample 4)
     - extracted
   * - Gm change with the shifted DAC at 8 steps, 1.0 V to 1.3 V (gm_under_trim)
     - at most 1 %
     - 0.073 %
     - tt only
     - extracted
   * - Searched crossover code against the production table (trim_table)
     - 0 codes
     - 0
     - 0 at every corner
     - extracted
   * - Spare crossover codes, fewer side (crossover_range)
     - at least 1
     - 3
     - 2 (slow_cold and fast_hot)
     - extracted

The rows are run over the ranges below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Rows
   * - Input common mode
     - VSS to VDD
     - gm_flatness, offset_trimmed
   * - Input common mode
     - 0.1 V to VDD - 0.1 V in twelve equal steps
     - noise
   * - Input level
     - 0.5 V, 1.1 V, VDD/2 and VDD - 0.5 V
     - ugb, phase_margin, open_loop_gain
   * - Input level
     - 100 mV steps up and down from 0.5 V, VDD/2 and VDD - 0.5 V
     - stability
   * - Input and output
     - 0.3 V to VDD - 0.3 V
     - function_tt, function
   * - Output
     - 2.0 Vpp about VDD/2
     - thd
   * - Supply ramp
     - 1 us with the input at 0.2 V, VDD/2 and VDD - 0.2 V, and 10 us and 1 ms at VDD/2
     - startup

Modes: results
--------------

The figures below come from ``signoff run signoff/toddle_rail.toml`` inside ``.ci/run`` on a clean clone of commit e19c86e, with the four leaves extracted and the input chopper and the chopping clock as schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Conditions
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - chop_nonoverlap
     - gap between the chopping phases at 10 % of VDD, clk at 40 kHz and 45 % duty
     - at least 20 ns
     - 38.2 ns
     - 36.3 ns
     - 41.8 ns
   * - clock_op
     - stopped clock alone without rshunt, chop low and pd high, cases whose operating point fails
     - 0 cases
     - 0
     - 0
     - 0
   * - pd_current
     - VDD current in power-down, clk at 100 kHz, chop high, iref driven
     - at most 100 nA
     - 3.17 nA
     - 2.79 nA
     - 5.50 nA
   * - pd_leakage
     - current into out in power-down, out at 0.3 V and VDD - 0.3 V from power-down on, and at VDD - 0.3 V after entry from operation
     - at most 10 nA
     - 0.0035 nA
     - 0.0033 nA
     - 0.445 nA
   * - wake_up
     - pd falls, output within 10 mV, input at 0.2 V, VDD/2 and VDD - 0.2 V
     - at most 20 us
     - 8.58 us
     - 9.04 us
     - 8.16 us
   * - chop_offset
     - chopped residual offset, production trim, output held at VDD/2
     - at most 10 uV
     - 2.11 uV
     - 1.90 uV
     - 1.48 uV
   * - chop_input_current
     - mean input current through 1 kOhm, chopped
     - at most 1 nA
     - 0.027 nA
     - 0.025 nA
     - 0.180 nA
   * - chop_settle
     - chop rises, period mean within 10 uV of its final value
     - at most 100 us
     - 55 us
     - 55 us
     - 55 us
   * - chop_noise
     - input noise at 1 Hz, chopped at 20 kHz, estimated from .noise
     - at most 60 nV/rtHz
     - 39.11 nV/rtHz
     - 33.96 nV/rtHz
     - 50.49 nV/rtHz
   * - (outside the choppers)
     - share of the devices outside the choppers, worst point, printed beside chop_noise
     -
     - 15.34 nV/rtHz
     - 13.00 nV/rtHz
     - 38.24 nV/rtHz
   * - (continuous mode at 1 Hz)
     - at chop_noise's point, printed beside it
     -
     - 4335 nV/rtHz
     - 3975 nV/rtHz
     - 4778 nV/rtHz
   * - chop_function
     - chopped follower, 1 kHz sine from 0.3 V to VDD - 0.3 V, out against the source
     - at most 10 mV
     - 5.39 mV
     - 4.57 mV
     - 6.00 mV
   * - (input pin's kick)
     - largest jump of inp behind 1 kOhm and 1 pF at a chopping edge, printed by the same bench
     -
     - 6.33 mV
     - 5.07 mV
     - 7.67 mV

Over the mismatch samples at tt, chop_offset_mismatch gave 1.07 uV to 7.20 uV in 10 samples (worst sample 1), chop_ripple 0.049 mV to 0.621 mV, and chop_drift 0.005 uV/C to 0.054 uV/C in 4 samples. The row chop_timestep gives 0.099 uV with the largest step halved and 0.155 uV with the tolerance tightened from reltol 1e-4 and abstol 1e-12 to 1e-5 and 1e-13, against 1 uV. The spread of the chopped residual over mismatch is 3.31 uV over 20 samples of seed 1001 (worst 7.21 uV) and 3.53 uV over CI's 10, with a mean of -1.2 uV. A fit of those 30 samples to each cascode pair's threshold difference (``tools/residual_spread.py``) gives 11.5 uV per mV on the folding cascodes and 3.9 uV per mV on the mirror cascodes, which now have 576 um² where they had 112 um² (record of the chopped residual's parts).

The chopped noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench runs .noise of the follower in the continuous mode at twelve common modes. Each device inside the choppers (the input chopper, the input stage, the folding sources, the mirror devices and the output and mirror choppers) is taken with its density at the odd harmonics of 20 kHz, weighted by 8/(πk)², and every device outside them with its own density at 1 Hz. At fast_hot with the input near VDD the folding cascodes give 27.1 nV/rtHz each and the mirror cascodes 7.4 nV/rtHz each.

The chopped residual offset is a mean over whole chopping periods of the input difference, with the output held at VDD/2 by a servo on inn, after the output has settled. The ripple is the step between the two phases' mean outputs. The pin's kick is the charge of the switches at each chopping edge, mostly the output chopper's, carried to the input through the direct pair's gate-drain capacitance. The figure is for a 1 kOhm source and a 1 pF pad, and a source of higher resistance raises the kick and its share of the residual.

The residual's parts were measured by ``make chop-parts`` on the circuit as built, with the four leaves drawn (record of the chopped residual's parts, commit 2a2c17b). At tt the residual is about -2.1 uV without mismatch, the 1 kOhm source adds under 0.04 uV, and a 5 ns delay of the input chopper's phases at most 0.61 uV. A 1 mV threshold difference moves the residual by 11.7 uV to 12.0 uV on the folding cascodes and 4.0 uV on the mirror cascodes, about 3.1 uV and 1.6 uV at one sigma. Widening the output chopper's pmos switches ten times moves the residual by about 11 uV, because their charge grows with them, so that case does not separate their resistance.

A deck of the user's own should set reltol=1e-4 or tighter, as every bench of the amplifier here does, and check that out sits at its input, because at ngspice's default tolerance a plain follower deck can fail to find its operating point, or land on a false one far from its input without an error. No bench carries a nodeset. The row dc_path solves the follower's operating point and supply ac at VDD/2 without rshunt, and the row clock_op the stopped clock alone. The project's configurations still set rshunt=1e12, because gmin stepping failed at some common modes of the gm and offset sweeps without it. Each driven pin (inp, inn, iref, pd, chop and clk) should carry a pad's 1 pF behind its source resistance, because a pin node without capacitance stops ngspice's transient at its first edge. A chopped transient in ngspice also needs its step limited near each clk edge. The benches add a source on no node of the circuit with a breakpoint every 10 ns from 20 ns before each clk edge to 100 ns after it, because without it the transient stopped with "timestep too small" at a clk edge at every tolerance tried. The plain decks include that source from a file written by ``tools/marks.py``.

A start-up deck with a slow supply ramp (1 ms, as from a wearable's regulator) should start from the operating point at zero supply, without uic, as the start-up bench's 1 ms case does. Such a deck was reported to stop near 6 mV of supply at slow_cold when started with uic. That stop was not reproduced here, and its cause is not known (``doc/failures.rst``).

Near a rail, with one pair's tail steered off, ngspice can fail to find the whole amplifier's operating point by gmin and source stepping although the point exists. With the leaves drawn, the chopped bench at VDD - 0.3 V and tt failed that way, while the same circuit converged at mid-supply. The chopped bench therefore starts its input at mid-supply and ramps it to the level in 2 us, before chop rises, and a user's deck near a rail can do the same.

Characteristic curves
---------------------

The plots are made by ``make plots`` from ``signoff sim`` runs of their own, one bench at one corner with no mismatch samples, on commit 951b4b8, except the offset plot, which reads the curves that ``make offset-mc`` leaves. Each plot names its corner, its conditions and the netlist of its input stage.

.. image:: plots/gm_vs_cm.png

Input-stage transconductance against common mode at the three locked corners, with the production trim table's code, as read by the gm_table bench. The lower panel shows each curve's deviation from its own mean, which the gm_flatness row bounds.

.. image:: plots/loop.png

Loop gain and phase of the follower at the four input levels of the loop bench, at tt.

.. image:: plots/noise.png

Input-referred noise density at the worst common mode at 10 kHz (0.1 V), at tt and fast_hot, from 0.1 Hz, in the continuous mode (solid) and as the chopped mode's estimate at 20 kHz (dashed, drawn up to 5 kHz, well below the chopping frequency). Below about 10 kHz the continuous density rises with the devices' flicker noise. At 10 Hz the followers' current sources and the followers lead, ahead of the summing stage's mirror, in the same run at fast_hot. The noise plot was redrawn by ``tools/plots.py noise`` on commit 9cc1a37's benches; the row chop_noise takes the worst of twelve common modes, which is VDD - 0.1 V at fast_hot.

.. image:: plots/thd.png

Output spectrum of the follower in the THD bench at tt, from the FFT of four periods that the thd row uses. The row counts harmonics 2 to 9.

.. image:: plots/offset_mc.png

Trimmed offset against common mode in the 200 samples of ``make offset-mc`` at tt, on the extracted input stage. The spread widens over the handover near 1.1 V to 1.4 V, where both pairs' residual offsets mix in proportion to their shares of Gm.

Offset Monte Carlo and drift
----------------------------

``make offset-mc`` trims 200 mismatch samples (ngspice seeds 1 to 200) at tt with the two-point trim and sweeps the trimmed offset over common mode, on the extracted input stage. In its record (run of 2026-12-24 on commit 5354c03) all 200 samples are within 1.0 mV: the mean of the worst trimmed offset is 0.201 mV, its standard deviation 0.074 mV and the worst 0.452 mV (sample 146). No DAC code was clamped; the largest untrimmed offset, 3.97 mV near VSS in sample 80, took 12 steps of the shifted DAC. The model's predicted curve is within 0.102 mV of the transistors' in every sample.

``make drift`` trims 50 samples (seeds 1 to 50) at 27 C and sweeps the trimmed offset at -20 C, 27 C and 85 C with the same codes. In its record the drift is 3.26 uV/C on average and 9.70 uV/C at worst (sample 21), and 24 of the 50 samples exceed the stretch row's 3 uV/C. CI runs 20 samples of each bench; the records hold the longer runs, which ``make offset-mc`` and ``make drift`` repeat.

Layout
------

Four leaves are drawn, each by its own KLayout script in ``layout/`` from the kit's parameterised cells on one shared module of drawing primitives. ``make layout`` draws them, and signoff extracts each with Magic. Every configuration simulates the project's netlist of each drawn leaf, in which ``layout/extract.py`` joins the parallel fingers into one device of ng fingers and gives each device its schematic name. The input chopper, the chopping clock and the top level are still schematics, and the top level still carries the estimated wire loads between leaves. The areas below are the drawn cells' bounding boxes, as signoff's lvs reports them.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size
     - Area
     - Budget
     - Matching held
   * - input_stage
     - 287.6 um by 121.8 um
     - 35,027 um²
     - 35,027 um²
     - both pairs interdigitated in their isolated wells with end dummies, the followers each in its own n-well beside its source, the current sources and DAC units in rows with end dummies
   * - summing_stage
     - 236.7 um by 89.0 um
     - 21,073 um²
     - 26,000 um²
     - folding sources interdigitated in one diffusion (24 fingers of 8 um, abba) with a dummy finger at each end; folding cascodes in one row of four-finger groups (abba) with a dummy at each end; mirror devices and mirror cascodes common-centroid (abba) with end dummies; each chopper's pmos quad beside its nmos quad, with a, b, ya and yb touching the same fingers of each phase; the cascode-gate rppd as five straight 124 um segments with a dummy at each end
   * - output_stage
     - 69.5 um by 186.6 um
     - 12,966 um²
     - 15,000 um²
     - each translinear stack beside its output device with the same 5 um fingers and orientation (26:3); the control pair beside the stacks; the two Miller MIMs mirrored about the output rows, each with its Metal5 bottom plate on out and its top plate through a straight rppd to gp or gn
   * - bias
     - 79.8 um by 71.2 um
     - 5,679 um²
     - 7,000 um²
     - the crossover string as 20 equal 34 um rppd segments (13, 4, 2 and 1) with a dummy at each end, wholly under the vxo MIM; the reference mirrors side by side in one row each; each bypass MIM over its own line

The leaves add up to 74,745 um². The crossover string's base is 442 um (13 units), because 440 um is no whole number of units, and the drawn string's contact heads moved the production table's code at tt from 3 to 4 (``doc/failures.rst``).

The pictures are drawn by ``make picture`` from the layouts that ``make layout`` generates.

.. image:: input_stage_layout.png

.. image:: summing_stage_layout.png

.. image:: output_stage_layout.png

.. image:: bias_layout.png

Scope
-----

The 13 trim pins are static. The chopping clock is the only logic, built from sg13_hv transistors and judged by its transistor benches (chop_nonoverlap at every corner, clock_op for its stopped state) and by every chopped row. It has no RTL view yet, so it has no bench around a model, no reset test in Icarus and no pass through the place-and-route flow.

The chopped mode and power-down rows are given under Modes: results, each measured at every corner or sample that it names, with the four leaves drawn and extracted. The input chopper and the chopping clock are not drawn yet.
