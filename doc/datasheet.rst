toddle-rail rail-to-rail amplifier
==================================

toddle-rail is a rail-to-rail input, class-AB output amplifier for IHP SG13G2, built from the kit's sg13_hv devices for a supply of 3.0 V to 3.6 V and a temperature of -20 C to 85 C. It is meant to buffer a biosignal sensor and drive the chip's ADC, modelled as 20 kOhm and 20 pF. Two NMOS input pairs in weak inversion share one constant tail, so the input-stage transconductance stays flat from VSS to VDD, without the doubling at mid-supply and the offset step of a complementary input. The output stage drives the load from 0.3 V to VDD - 0.3 V.

This is a draft. Every figure below comes from simulation in ngspice with the kit's models, and each one names the run that made it. The input stage is drawn and its extracted netlist is simulated inside schematics of the bias, summing and output stages, which are not drawn yet. No silicon has been measured.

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

The 13 trim pins are static levels from the host chip's trim register, where high is VDD. They are set before use, and no run changes them after the supply ramp.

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

The vxo figures come from a dc run of the bias block alone with tt devices at 3.3 V and 27 C, and the handover steps from the gm bench's code search at the three locked corners in the CI run of commit 235125f. The production trim table holds code 3 for tt, 5 for slow_cold and 2 for fast_hot, and codes 2 to 5 at the crossing corners, so at least two codes are left on each side.

.. list-table:: Offset DACs (td4..td0 for the direct pair, ts4..ts0 for the shifted pair)
   :header-rows: 1

   * - Bits
     - Codes
     - Step
     - Range
   * - bit 4 sign, bits 3 to 0 magnitude, binary
     - bit 4 high draws the correction from fp; codes 0 and 16 add nothing
     - 1/220 (0.45%) of its own pair's tail, 0.293 mV to 0.339 mV of input offset
     - ±15 steps

The step in input offset is the spread over the 20 mismatch samples at tt in the CI run of commit 235125f: 0.300 mV to 0.339 mV for the direct DAC and 0.293 mV to 0.332 mV for the shifted DAC. No sample needed a code at the end of its range. The codes are found by the two-point trim, which measures the offset near each rail, where one pair acts alone, and solves for both codes.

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

Worst figures come from ``signoff run`` inside ``.ci/run`` on a clean clone of commit 235125f, the CI run of commit 235125f ("CI 235125f" in the table). Typical figures come from the same run for the three rows whose tt figure it records (gm_flatness, supply_current and function_tt), and otherwise from ``signoff sim signoff/toddle_rail.toml gm thd loop noise idd follower step startup --corner tt --samples 0`` on commit 951b4b8 ("sim 951b4b8"), whose benches and netlists give the same figures as that CI run wherever both report one. Every run simulates the drawn input stage's extracted netlist inside the schematic amplifier. signoff labels these figures "schematic" because three of the four blocks are.

.. list-table::
   :header-rows: 1

   * - Row
     - Conditions
     - Limit
     - Typical (tt)
     - Worst over corners
     - Run
   * - Input-stage Gm flatness (gm_flatness)
     - largest deviation from the mean over VSS to VDD, production code
     - at most 6 %
     - 0.495 %
     - 0.804 % (slow_cold)
     - CI 235125f
   * - Trimmed offset (offset_trimmed)
     - largest magnitude over VSS to VDD after two-point trim, 20 mismatch samples at tt
     - at most 1.0 mV
     - 0.086 mV to 0.511 mV over the samples
     - 0.511 mV (sample 18)
     - CI 235125f
   * - Follower THD (thd)
     - 10 kHz, 2.0 Vpp about VDD/2, harmonics 2 to 9
     - at most -60 dB
     - -78.15 dB
     - -76.74 dB (fast_hot)
     - typical sim 951b4b8, worst CI 235125f
   * - Unity-gain bandwidth (ugb)
     - lowest of four input levels
     - at least 1 MHz
     - 1.520 MHz
     - 1.348 MHz (fast_hot)
     - typical sim 951b4b8, worst CI 235125f
   * - Phase margin (phase_margin)
     - lowest of four input levels
     - at least 55 deg
     - 74.7 deg
     - 72.5 deg (fast_hot)
     - typical sim 951b4b8, worst CI 235125f
   * - Input noise (noise)
     - 10 kHz, worst of twelve common modes (from .noise)
     - at most 60 nV/rtHz
     - 42.04 nV/rtHz
     - 48.70 nV/rtHz (fast_hot)
     - typical sim 951b4b8, worst CI 235125f
   * - Supply current (supply_current)
     - 3.3 V, 27 C, tt only, bench reference excluded
     - at most 130 uA
     - 117.42 uA
     - tt only
     - CI 235125f
   * - Tracking error (function_tt, function)
     - 1 kHz sine from 0.3 V to VDD - 0.3 V
     - at most 10 mV
     - 0.868 mV
     - 1.087 mV (fast_hot)
     - CI 235125f
   * - Small-step overshoot (stability)
     - 100 mV steps, worst of three input levels
     - at most 20 %
     - 0.32 %
     - 0.61 % (fast_hot)
     - typical sim 951b4b8, worst CI 235125f
   * - Start-up (startup)
     - time from the end of the supply ramp until out stays within 10 mV of its input, worst of four cases
     - at most 50 us
     - 7.20 us
     - 7.83 us (slow_cold)
     - typical sim 951b4b8, worst CI 235125f
   * - Open-loop gain (open_loop_gain, stretch)
     - lowest of four input levels
     - at least 80 dB
     - 107.65 dB
     - 98.5 dB (fast_hot)
     - typical sim 951b4b8, worst CI 235125f
   * - Trimmed offset drift (offset_drift, stretch)
     - -20 C to 85 C, trim at 27 C, worst over common mode
     - at most 3 uV/C
     - see the drift record
     - see the drift record
     - ``make drift``
   * - Model Gm against the input stage (model_agreement)
     - worst common-mode point
     - at most 2 %
     - not measured, the model is not built
     - not measured
     -

The rows hold over the ranges below. Closer to the rails than the loop's input levels, the output saturates into 20 kOhm and 20 pF and the bandwidth falls, so no row is claimed there.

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
     - 1 us with the input at 0.2 V, VDD/2 and VDD - 0.2 V, and 10 us at VDD/2
     - startup

Characteristic curves
---------------------

The plots are made by ``make plots`` from ``signoff sim`` runs of their own, one bench at one corner with no mismatch samples, on commit 951b4b8, except the offset plot, which reads the curves that ``make offset-mc`` leaves. Each plot names its corner, its conditions and the netlist of its input stage.

.. image:: plots/gm_vs_cm.png

Input-stage transconductance against common mode at the three locked corners, with the production trim table's code, as read by the gm_table bench. The lower panel shows each curve's deviation from its own mean, which the gm_flatness row bounds.

.. image:: plots/loop.png

Loop gain and phase of the follower at the four input levels of the loop bench, at tt.

.. image:: plots/noise.png

Input-referred noise density at the worst common mode (0.1 V), at tt and fast_hot. Below about 10 kHz the density rises with the devices' flicker noise. At 10 Hz the followers' current sources and the followers lead, ahead of the summing stage's mirror, in the same run at fast_hot.

.. image:: plots/thd.png

Output spectrum of the follower in the THD bench at tt, from the FFT of four periods that the thd row uses. The row counts harmonics 2 to 9.

.. image:: plots/offset_mc.png

Trimmed offset against common mode over the full Monte Carlo of ``make offset-mc``.

Offset Monte Carlo and drift
----------------------------

The trimmed offset over the full set of mismatch samples is a result of ``make offset-mc``, and the trimmed offset drift from -20 C to 85 C with the trim made at 27 C is a result of ``make drift``. Both runs are too long for CI, and their results are recorded in doc/records/. The offset_trimmed row above covers only the 20 samples that CI runs.

Layout
------

The input stage (both pairs, the followers, the steer and the two offset DACs) is drawn from the kit's parameterised cells. It measures 287.6 um by 121.8 um (35,027 um²) in the CI run of commit 235125f, where it passed DRC with no error. The bias, summing and output stages are not drawn yet, so the amplifier's own area is not known.

.. image:: input_stage_layout.png

Scope
-----

No logic acts during a run, because the 13 trim pins are static. The parts of the specification that concern logic (a bench around the model, a reset test, the place-and-route flow and a logic fault) therefore do not apply.

A chopped mode for the sub-hertz band is a later option and is not built. The amplifier as built has no chopper, and the noise plot shows its flicker noise below 10 kHz.
