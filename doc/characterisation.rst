Characterisation
================

The figures on this page come from the CI run of commit 291c1a4 (``signoff run`` inside ``.ci/run`` on a clean clone), where every bench simulates the drawn input stage's extracted netlist, unless a paragraph names another run. The circuit has not changed since the CI run of commit 235125f, and the two runs give the same figures for every bench that both ran, except the offset bench, whose trim now centres the offset on the model.

Input stage
-----------

The gm bench chose crossover codes 3 (tt), 5 (slow_cold) and 2 (fast_hot) at 3.3 V and 27 C in that run, and with the leaves drawn the production trim table holds code 4 at tt (datasheet, Trim registers). At the corner itself the codes of that run put the handover's middle at 1.136 V, 1.076 V and 1.085 V and its 1% end at 1.371 V, 1.277 V and 1.366 V. In the search the chosen codes end the handover 0.70 V, 0.69 V and 0.83 V below the common mode where the follower gain has fallen 1%, against the 0.4 V that the search requires. One code moves the handover by 86 mV at tt, 95 mV at slow_cold (wcs rppd) and 77 mV at fast_hot (bcs rppd). At slow_cold codes 0 and 1 end the handover too close to the follower's gain drop and do not qualify.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Mean Gm
     - Lowest and highest Gm
     - Worst deviation
     - Tail sum spread
   * - tt
     - 3
     - 150.63 uS
     - 150.14 uS, 151.38 uS
     - 0.495% at 1.14 V
     - 0.133%
   * - slow_cold
     - 5
     - 178.40 uS
     - 177.49 uS, 179.83 uS
     - 0.804% at 1.08 V
     - 0.124%
   * - fast_hot
     - 2
     - 124.40 uS
     - 124.08 uS, 124.61 uS
     - 0.260% at 0 V
     - 0.161%

At tt and slow_cold the worst point is the handover's bump, where each pair carries part of the tail. At fast_hot the curve falls smoothly by 0.3 uS from 0.3 V down to 0 V and that end is the worst point. The loop's dc servo leaves the inputs balanced within 15 uV at every level. The schematic gives the same Gm figures within 0.001 percentage points.

In the ten mismatch samples at tt with the production table's code, the ratio of the shifted pair's whole tail to the direct pair's ranges from 0.9775 to 1.0248, and the flatness from 0.390% to 1.691%. The worst sample (sample 9) also has the ratio farthest from unity, 1.0248, which steps Gm between the two regions.

The pair device's gm/ID was measured against its source voltage and its drain current by the pair_gmid bench (``signoff sim signoff/toddle_rail.toml pair_gmid`` at all three corners, in the run of commit 72e9902; no row reads it, and the pair device has not changed since). With the body tied to the source, gm/ID does not move with VSB in the model: 28.94 /V at tt, 34.51 /V at slow_cold and 23.77 /V at fast_hot at 5 uA, from VSB = 0 to VDD - 0.8 V. With the body at VSS it rises from 28.94 /V to 32.68 /V at tt over the same range, a spread of ±6.07% (half the range over its centre), ±5.08% at slow_cold and ±7.66% at fast_hot. Against drain current, 1 uA to 10 uA with the body on the source, gm/ID moves by ±0.95% at tt, ±1.56% at slow_cold and ±0.44% at fast_hot.

Noise and offset
----------------

The worst input noise is at 0.1 V of common mode at every corner, where the shifted pair and the followers carry the signal. The largest contributors at fast_hot, input-referred at 10 kHz, are the two follower sources (17.36 nV/rtHz each), the two followers (15.74 nV/rtHz each) and the shifted pair (15.26 nV/rtHz each). The extracted netlist names these devices x1 and x4, x65 and x21, and x9 and x16. The schematic run (``signoff sim ... noise --schematic``) gives the same densities under the schematic's names.

Over the 20 mismatch samples at tt the untrimmed offset is at most 1.83 mV near VSS and 1.38 mV near VDD, one DAC step moves it by 0.294 mV to 0.333 mV (shifted DAC) and 0.297 mV to 0.338 mV (direct DAC), and no code reached the end of its range. The trimmed offset over common mode is 0.086 mV to 0.441 mV, and the model predicts 0.086 mV to 0.421 mV for the same codes, its curve lying within 0.009 mV to 0.061 mV of the transistors'. The records of ``make offset-mc`` and ``make drift`` hold the 200-sample and 50-sample runs.

Model of errors and noise
-------------------------

The model bench fits the model to block runs of the extracted input stage at each corner and prints its parameters. The figures below are from that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Worst Gm difference, model against circuit (row model_agreement)
     - 0.303% at 0.45 V
     - 0.448% at 1.35 V
     - 0.221% at 0.40 V
   * - Mean Gm, model and circuit
     - 150.45 uS, 150.63 uS
     - 178.01 uS, 178.40 uS
     - 124.27 uS, 124.40 uS
   * - Slope factor n, both pairs
     - 1.3241
     - 1.3068
     - 1.3634
   * - Inversion at the whole tail, I/I_spec
     - 0.0092
     - 0.0173
     - 0.0000
   * - Body term b
     - 0 %/V
     - 0 %/V
     - 0 %/V
   * - Handover middle V_h and width V_w
     - 1.1357 V, 54.2 mV
     - 1.0761 V, 47.0 mV
     - 1.0850 V, 64.1 mV
   * - Tail sum I_T0 and its slope k_T
     - 10.344 uA, 0.032 %/V
     - 10.271 uA, 0.030 %/V
     - 10.399 uA, 0.040 %/V
   * - Keeper current I_K
     - 26.1 nA
     - 23.2 nA
     - 29.5 nA
   * - Follower gain A_0 and slope A_1
     - 0.99928, -0.00001 /V
     - 0.99936, -0.00019 /V
     - 0.99914, 0.00017 /V
   * - DAC unit u (shifted, direct), as a share of its own tail
     - 0.4584%, 0.4582%
     - 0.4569%, 0.4568%
     - 0.4623%, 0.4620%
   * - DAC step (shifted, direct)
     - 0.3155 mV, 0.3151 mV
     - 0.2639 mV, 0.2637 mV
     - 0.3871 mV, 0.3866 mV
   * - Direct DAC's leak into the shifted region (dac_cross)
     - 0.0019%
     - 0.0016%
     - 0.0124%
   * - Model noise at its worst common mode, 10 kHz
     - 42.04 nV/rtHz at 0.10 V
     - 37.05 nV/rtHz at 0.36 V
     - 48.70 nV/rtHz at 0.10 V
   * - Noise at the handover's middle, circuit and model (not used in the fit)
     - 31.32, 31.39 nV/rtHz
     - 26.89, 26.91 nV/rtHz
     - 37.99, 38.20 nV/rtHz

The slope factor is the same for both pairs because their devices are the same; the fit reads each from its own device. The unit sits 1.5% to 2.7% above 0.45% of its own tail, within the 10% of the project's dac_unit row. The step grows from 0.264 mV at -20 C to 0.387 mV at 85 C, as 2 u n U_T, which is the cause of the drift row's miss (see the drift attempts record in doc/records/).

Bench times
-----------

Wall times in the earlier CI run of commit cf11c6f on 8 cores, read from the times of the files in each run folder. Runs at different corners and samples overlap.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Wall time
   * - gm (search and sweep)
     - 3
     - 115 s (fast_hot)
     - 115 s
   * - gm_table (mismatch)
     - 10
     - 92 s
     - 169 s
   * - gm_dac
     - 1
     - 43 s
     - 43 s
   * - offset
     - 20
     - 15 s
     - 45 s
   * - noise
     - 3
     - 36 s
     - 54 s
   * - startup
     - 3
     - 40 s
     - 44 s
   * - thd
     - 3
     - 39 s
     - 43 s
   * - step
     - 3
     - 16 s
     - 18 s
   * - follower
     - 3
     - 9 s
     - 16 s
   * - loop
     - 3
     - 8 s
     - 15 s
   * - idd
     - 1
     - 3 s
     - 3 s
   * - gm on the drawn stage alone (input_stage configuration)
     - 3
     - 106 s
     - 106 s

signoff reported 277 s for the amplifier's rows and 109 s for the drawn stage's, and the whole ``.ci/run`` took 7 min 19 s. That run had no model or drift bench. In the CI run of commit 291c1a4, read the same way, the model bench's three runs took 88 s of wall time (87 s at fast_hot), the drift bench's 20 samples 70 s (15 s the longest) and the offset bench's 20 samples 39 s; signoff reported 285 s for the amplifier's rows and 75 s for the drawn stage's, and the whole ``.ci/run`` took 465 s.
