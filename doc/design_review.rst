Design review
=============

The plan was read against the requirements before any design work, by reading the kit's model cards and process specification and by hand calculation. A second reading of the plan added cases C1 to C3. Each row names the run that covers it. A run marked "built" exists in this tree and runs in CI unless it says otherwise; "pending" means the covering run is not built yet and stands in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - The steer sensed at the shifted pair's own common source is pulled down only by gate overlap on a falling input, so the direct pair keeps the tail and the follower stalls near 0.8 V (about 0.5 V tracking error, clipped THD).
     - serious
     - The steer senses the shifted common mode through a replica detector, two small NMOS followers on the level-shifter outputs with a fixed 1 uA tail, which is driven both ways and closes no loop through the shifted tail.
     - follower bench (rows function_tt and function, 1 kHz sine falling through the handover), thd bench (built)
   * - R2
     - A cascoded follower source at 0.2 V of headroom has 150 uS to 200 uS of gm and pushes input noise to 59 nV/rtHz to 65 nV/rtHz.
     - serious
     - Each follower runs at 20 uA from one long-channel PMOS near 0.3 V of overdrive with no cascode.
     - noise bench, row noise at every corner, with the largest contributors printed at the worst common mode (built)
   * - R3
     - Pairs at W/L near 100 sit in moderate inversion, so Gm rises 5.5% to 10% at mid-handover.
     - serious
     - Pair devices at W/L = 1000, L = 0.6 um, W·L = 360 um².
     - gm bench with 10 mV steps through the handover (built); gm/ID against drain current in the pair_gmid bench (built, run by ``signoff sim`` since no row reads it); row model_agreement, whose model fits n and I_spec from gm/I of the extracted pair device at a quarter, half and the whole tail (built; 0.303%, 0.448% and 0.221% at tt, slow_cold and fast_hot in the CI run of commit 291c1a4)
   * - R4
     - With bodies at VSS the body effect alone moves relative Gm by ±4.4% over common mode.
     - serious
     - Both pairs sit in isolated p-wells with body tied to their common source, and the isolbox diode is in the schematic.
     - pair_gmid bench, gm/ID against VSB isolated and with body at VSS (built, run by ``signoff sim``); row gm_flatness (built); the model bench's body term b, fitted on the extracted pair devices of the drawn core at source 0 V and VDD - 0.8 V (built; 0.0000 %/V at every corner in the CI run of commit 291c1a4)
   * - R5
     - Single tail devices move by about 6% as their drains swing 0.5 V to 2.2 V, so the tails stop summing to a constant.
     - serious
     - Tails and DAC units are cascoded from the steer diodes.
     - tail_sum_spread_pct printed by the gm bench against common mode (built); model bench tail-share run, which prints the tail sum and its slope (built; 0.032 %/V, 0.030 %/V and 0.040 %/V at tt, slow_cold and fast_hot in the CI run of commit 291c1a4)
   * - R6
     - A crossover code chosen at 3.3 V and 27 C may end the handover too late at slow_cold, stranding tail current in a pair with no gain.
     - serious
     - The search keeps only codes whose shifted share is below 1% at least 0.4 V below the common mode where the follower gain has fallen 1%, and takes the flattest of those.
     - gm bench prints the chosen code, the handover's end and the gain drop, row gm_flatness at slow_cold (built)
   * - R7
     - Plain decks cannot hold a code per process corner.
     - serious
     - The corners carry trim_set, and ``cells/trim_codes.spice``, written by ``make trim-table`` from the gm bench's own search, gives the code for each.
     - gm bench prints xo_table_miss, held at zero by the project row trim_table (built)

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Case
     - Finding
     - Fix
   * - m1
     - The supply budget counted the tail current twice.
     - Budget rewritten, 117 uA planned against 130 uA.
   * - m2
     - The follower had no vss port and the steer exported no diode gates.
     - Ports added.
   * - m3
     - UGB and phase margin at fast_hot were budgeted with the wrong capacitance and output gm.
     - fast_hot is simulated with bcs capacitors and hot devices in the loop bench.
   * - m4
     - The CPU estimate left out drift, faults and layout checks.
     - Circuit faults are aimed at short rows.
   * - m5
     - The DAC step scales with n·UT while a threshold-type offset does not, about 11 uV/C for a 3.4 mV correction.
     - Left open: the stretch row offset_drift is printed as unmet (drift bench built; worst 9.70 uV/C over the 50 samples of ``make drift``). The drift attempts record holds the analysis and five attempts at a temperature-flat step; the one that met the row on the schematic moved the DAC unit 24% to 32% off 0.45% of its tail at the cold and hot corners.
   * - m6
     - 50 mV steps can miss the handover's bump by 25 mV.
     - 10 mV steps over the common-mode range that holds every corner's handover, and the gm bench fails when the handover is not 0.2 V inside them.
   * - m7
     - Folding sources at IT/2 + 5 uA empty on a 100 mV step.
     - IT/2 + 7 uA a source.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - C1
     - On the uneven grid a plain mean of the points weights the handover by its point count. For a dip of 9.5% from 0.9 V to 1.3 V at 3.0 V, on 50 mV steps with 10 mV from 0.7 V to 1.5 V, the plain mean gives 6.59% where the trapezoidal mean gives 8.31%, and the code search ranks codes by the same figure.
     - serious
     - The mean is the trapezoidal integral of Gm over common mode divided by the span, in the row and in the code search alike.
     - pytest case with the dip on the uneven grid
   * - C2
     - Phase margin measured only at mid-supply, where the level shifters are out of the loop.
     - serious
     - The loop bench runs at 0.5 V, at the handover centre (1.1 V), at mid-supply and at VDD - 0.5 V at every corner, and reports the lowest UGB and phase margin.
     - loop bench, rows ugb and phase_margin
   * - C3
     - No row holds xo_table_miss, so a stale production table passes.
     - serious
     - Project row trim_table, max 0 at every corner.
     - row trim_table on the gm bench

Review of the landed circuit
----------------------------

The netlists, benches and CI run of the first whole amplifier were read, and the gm bench was rerun at single points. The input stage itself was found flat, and most of what the gm row reported came from the bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - D1
     - The gm bench closed the follower with 20 pF only, so at vcm = 0 and vcm = vdd the output stood on a rail, the summing stage saturated and the pairs were unbalanced. At ff, bcs, 3.0 V, 85 C it read 10.1% at vcm = 0 where the short-circuit Gm is flat.
     - serious
     - The bench now holds the output at mid-supply with a dc servo that shifts inn by the common mode's distance from mid-supply, and reads Gm on the input stage at that dc point with the folding nodes held.
     - crossing run ff_low of ``make crossings`` (``doc/crossings.rst``); row gm_flatness at every corner
   * - D2
     - A common-mode ac drive with inn = out gave the pairs 1 V of common-mode signal, so the bench read Gm / (1 + T·dVos/dVcm), 8.3 uS instead of 150.5 uS at tt with the shifted DAC at 8 steps.
     - serious
     - Differential drive of +0.5 and -0.5 through 1 kohm on each input, no common-mode ac.
     - project row gm_under_trim (bench gm_dac, tt)
   * - D3
     - With a tail steered off, that pair's common source and isolated well had no dc path, and operating points came from ngspice's transient fallback, one with a pair carrying more than its tail.
     - serious
     - A keeper of about 27 nA on each common source, 1 Tohm from every node to ground (``rshunt``) in every bench, and the command benches fail on a transient operating point.
     - every bench; ``toddle_rail/ngspice.py`` refuses "Transient op started"
   * - D4
     - fast_hot (bcs rppd) and ss with bcs passives needed code 0, the end of the range.
     - minor
     - The crossover string's step grew from about 40 mV to about 70 mV a code, centred on the typical code.
     - project row crossover_range at every corner, and the crossing runs
   * - D5
     - The shifted and direct tails are not equal under mismatch, which steps Gm between the two regions, and no run showed Gm under mismatch.
     - minor
     - Project row gm_mismatch on the production table's code, with the tail ratio printed for each sample.
     - row gm_mismatch, 10 samples at tt
   * - D6
     - The start-up bench had an ideal IREF present at t = 0 from a supply that did not ramp, a 10 us ramp and the input at mid-supply only.
     - minor
     - IREF and its bench supply ramp with vdd in 1 us, with the input at 0.2 V, mid-supply and vdd - 0.2 V, and the 10 us ramp as a fourth case.
     - row startup, worst of the four cases
   * - D7
     - Into 20 kohm and 20 pF the unity-gain bandwidth falls near the rails as the output saturates (0.76 MHz at vdd - 0.1 V at fast_hot), while the loop bench stops 0.5 V inside them.
     - minor
     - No circuit change. The README states the range of the loop bench, and the datasheet will state the output range over which the rows hold.
     - loop bench at 0.5 V, 1.1 V, mid-supply and vdd - 0.5 V

Review of the modes plan
------------------------

The plan for power-down and the chopped mode was read against the amplifier as built, by hand calculation from the kit's model card and the recorded CI figures, before the modes were designed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - M1
     - Chopped and trimmed at tt, the folding cascodes sit outside the output chopper, so a cascode's threshold error reaches fp and fn in turn and comes back to dc through the pairs' output conductance. With 7 um² cascodes that is about 25 uV of residual offset and about 67 nV/rtHz of flicker at 1 Hz.
     - serious
     - Folding cascodes of 202 um² at W/L 10 (44.8 um by 4.5 um), output chopper switches at I·ΔR of 0.107 mV at slow_cold with ΔR taken as 10% of R, and the chopped noise estimate takes every device outside the choppers with its own low-frequency .noise.
     - rows chop_offset_mismatch (10 samples at tt) and chop_noise, whose bench prints the inside floor and the outside share
   * - M2
     - With a host clock at 51% duty the chopped output carries +Vos and -Vos for unequal times, so the mean is (2D - 1)·Vos, 8.8 uV for a trimmed 0.441 mV.
     - serious
     - clk runs at twice the chopping frequency into an on-chip divide-by-two, so each phase lasts exactly one clk period.
     - chopped benches drive clk at 40 kHz with 45% high; the chop_clock bench prints the phases' duty error
   * - M3
     - In power-down with chop high and clk running at 100 kHz, a running phase chain costs about 140 nA, and a clamp of iref to vss sinks the host's 1 uA.
     - serious
     - chop_clock gates clk ahead of the divider while chop is low or pd is high, and the bias opens iref with a series switch.
     - row pd_current at every corner, with clk at 100 kHz, chop high and iref driven
   * - m8
     - A mode-change row that waits for the output within 1 mV of its final mean cannot fail, because the chopped mean moves by at most the trimmed offset.
     - minor
     - The chopped bench reads the mean over each whole chopping period, every half period, and takes the time until it stays within 10 uV of its final value.
     - row chop_settle at every corner
   * - m9
     - Power-down switches inside the input stage would make its drawn layout stale.
     - minor
     - The input stage is unchanged; its currents all come from the bias lines, which the bias clamps in power-down.
     - configuration input_stage, drc and extraction unchanged
   * - m10
     - A residual offset read from the follower at 0.3 V includes the finite open-loop gain, about 18 uV at fast_hot.
     - minor
     - The chopped bench holds the output at mid-supply with a servo on inn and reads the input difference at 0.3 V, VDD/2 and VDD - 0.3 V.
     - rows chop_offset and chop_offset_mismatch

A rerun of the follower with a 1 V step found vxo kicked by +194 mV and -107 mV on the falling step, and by +65 mV and -26 mV on the rising one. Bypass capacitors on vxo (2 pF), nbc and pbc (1 pF) and nb and pb (0.5 pF) bring the kicks to +61 mV and -22 mV, and +4 mV and -13 mV (a follower deck at tt, not kept). The falling kick that remains arrives through pb, which moves the crossover string's current, and a larger capacitor on pb slows the wake-up, since pb charges from 1 uA. The follower, thd and function rows cover the handover's behaviour during such steps.

Review of the modes landing
---------------------------

The landed decks of the modes were run with one change at a time, at tt unless another corner is named. Each case below was seen in those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - N1
     - The chopping clock alone, with chop, pd and clk low and no rshunt, failed both gmin steppings, and source stepping failed as well under the whole corner header. With the clock in, the dc_path deck failed at every corner, gm_mismatch's sample 1 and 11 of the drift row's 20 samples reached the transient fallback, and every bench needed a nodeset on the phases.
     - serious
     - The phases follow q and a delayed copy of q, with no loop between them, and their last stages are gated by run. The first points of the gm and offset sweeps, which still failed in some samples, are now reached from mid-supply with itl2 at 100 (``doc/failures.rst``). No bench keeps a nodeset.
     - project row clock_op (the clock alone without rshunt, chop low and pd high, every corner); rows dc_path, gm_mismatch and offset_drift (all 20 samples); the gm bench at the crossing ff_low, 0.27 % (``signoff sim tools/crossings.toml gm --corner ff_low`` on f63c410)
   * - N2
     - The chopped bench stopped at chop's rising edge and the power-down bench at fast_hot at pd's rising edge, because iref, chop and pd had no capacitance.
     - serious
     - Every bench loads inp, inn, iref, pd, chop and clk with a pad's 1 pF behind its source resistance, the leakage cases start in power-down, and the chopped transients limit their step near each clk edge.
     - rows chop_timestep (the step halved and the tolerance tightened) and every chopped and power-down row at every corner
   * - N3
     - At each chopping edge the input pin jumped by up to 41 mV behind 1 kOhm, and chop_function compared out with v(inp), so it read that kick.
     - serious
     - chop_function compares out with the source and prints the pin's largest kick. The input chopper has its own cell with 3 um and 6 um switches and half-size dummies. Most of the kick came from the output chopper's charge through the direct pair's gate-drain capacitance, so its pmos switches went from 40 um to 20 um.
     - row chop_function at every corner, with kick_mv printed
   * - N4
     - chop_noise at fast_hot read 89.2 nV/rtHz, of which 83.8 came from the folding and mirror cascodes outside the choppers.
     - serious
     - Folding cascodes of 605 um² at W/L 40 on a gate of their own, and mirror cascodes of four times the area. The outside share is 39.8 nV/rtHz at fast_hot, its worst.
     - row chop_noise at every corner, whose post prints the outside share and its four largest devices
   * - N5
     - chop_offset_mismatch read 15.54 uV in one sample, and the residual had no budget.
     - serious
     - ``make chop-parts`` runs copies that each take one part out, and the record of the chopped residual's parts lists them.
     - row chop_offset_mismatch over 10 samples; ``doc/records/chop_parts.rst``
   * - N6
     - The fault pd_gn_clamp_missing could not be judged, since pd_leakage did not run at fast_hot.
     - minor
     - Follows from N2.
     - the fault at every corner in the sign-off

Review of the drawing plan
--------------------------

The plan for drawing the summing stage, the output stage and the bias was read against the specification, the cells as built, the input stage's layout script and the sign-off tool's rules, by hand calculation and from the kit's Magic and netgen set-up. Nothing was simulated for the review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - L1
     - Magic writes every finger as a device. The input stage gave 577 devices against 97 joined, and its first operating point inside the amplifier needed the transient fallback. Unjoined, the summing and output stages would take the amplifier from about 274 to about 560 devices.
     - serious
     - ``layout/extract.py LEAF`` joins each leaf's parallel fingers and names its devices as the schematic does, and both configurations name that netlist with ``extracted``.
     - row dc_path and every row of the models configuration on the four extracted leaves (CI run of e19c86e on a clean clone, 28 min 40 s on 8 cores)
   * - L2
     - output_chopper_phases_exchanged edited only the summing stage's schematic and pd_gn_clamp_missing only the output stage's. On drawn leaves the rows would simulate the unpatched drawing, or the extraction's match would stop on the patched schematic, which is a crash and no catch.
     - serious
     - Both patches edit the leaf's layout script as well, and each leaf has its own make target.
     - both faults caught in the models configuration on the drawn leaves (CI run of e19c86e on a clean clone, 28 min 40 s on 8 cores)
   * - L3
     - The kit's Magic deck extracts cap_cmim top plate first and netgen does not swap its plates, while the schematic wrote ``xcc_p out comp_p``, so both Miller capacitors would fail lvs.
     - serious
     - The schematic writes ``xcc_p comp_p out`` and ``xcc_n comp_n out``, with the Metal5 bottom plate on the driven out.
     - output_stage lvs, and its planted fault miller_plates_exchanged caught by that lvs (CI run of e19c86e on a clean clone, 28 min 40 s on 8 cores)
   * - L4
     - The wire loads in cells/toddle_rail.spice would make the macro's own lvs fail, since an ideal capacitor fails a match.
     - serious
     - The wire loads move to a file of their own when the macro is assembled. Until then they stay in the top level, which no leaf's extraction holds.
     - not built yet: it comes with the assembled macro, whose lvs stand-in match will cover it
   * - L5
     - Six more configurations run one after another, with the chopped transients slower on extracted leaves, would take CI past 30 minutes.
     - serious
     - ``make signoff`` runs the configurations side by side, the amplifier's on most of the cores. The chopped benches were timed before and after the drawing, and the long ones have a time budget.
     - one clean-clone CI run (CI run of e19c86e on a clean clone, 28 min 40 s on 8 cores)
   * - l6
     - The summing stage cannot meet 12,000 um². Its sources at 48 fingers of 4 um make one row about 438 um long.
     - minor
     - The sources are 24 fingers of 8 um and the budget is 26,000 um². The drawn leaf is 21,073 um².
     - summing_stage.area_um2 in its own configuration (CI run of e19c86e on a clean clone, 28 min 40 s on 8 cores)
