# toddle-rail

toddle-rail is a rail-to-rail input, class-AB output amplifier for a wearable biosignal chip on IHP SG13G2, built from the kit's sg13_hv devices for a 3.0 V to 3.6 V supply and -20 C to 85 C. It buffers the sensor signal and drives the chip's ADC (20 kOhm and 20 pF). Two NMOS pairs in deep weak inversion, one behind PMOS source-follower level shifters, share one constant tail through a common-mode detection switch, so the input-stage transconductance stays flat from VSS to VDD without the doubling and the offset step of a complementary input. A folded-cascode summing stage drives a Monticelli class-AB output stage. Each pair has a 5-bit offset DAC scaled from its own tail.

```
  inp,inn ──┬──────────────── direct NMOS pair ──────┐
            │                      tail ID           │ fp, fn
            └─ PMOS followers ─ shifted NMOS pair ───┤──► summing stage ──► class-AB output ──► out
                 (own n-wells)         tail IS       │    (folded cascode,   (Monticelli, Cc + Rz
               replica CM ─► steer ◄─ vxo            │     floating source)   to gp and gn)
                       ID + IS = const               │
  td[4:0], ts[4:0] ─► offset DACs (from ID, IS) ─────┘
  iref (1 uA) ─► bias (references, cascode gates, xo[2:0] crossover string)
```

## Results

The figures below are the worst over the locked corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives). Every one comes from the schematic netlists (no layout is drawn yet), simulated by `signoff run signoff/toddle_rail.toml` inside `.ci/run` on a clean clone of commit d7a76db (the same figures as the earlier run of 72e9902), and was copied from that run's `spec/table.md`.

| Row | Limit | Worst | Where | Range over corners | Netlist |
|---|---|---|---|---|---|
| Input-stage Gm flatness over VSS to VDD | at most 6 % | 5.065 % | fast_hot | 2.195 to 5.065 % | schematic |
| Trimmed offset over common mode, 20 mismatch samples | at most 1.0 mV | 0.529 mV | tt sample 20 | 0.097 to 0.529 mV | schematic |
| Follower THD, 10 kHz, 2 Vpp | at most -60 dB | -74.21 dB | fast_hot | -78.46 to -74.21 dB | schematic |
| Unity-gain bandwidth, lowest of four input levels | at least 1 MHz | 1.340 MHz | fast_hot | 1.340 to 1.650 MHz | schematic |
| Phase margin, lowest of four input levels | at least 55 deg | 72.4 deg | fast_hot | 72.4 to 77.8 deg | schematic |
| Input noise at 10 kHz, worst common mode (.noise) | at most 60 nV/rtHz | 48.8 nV/rtHz | fast_hot | 37.1 to 48.8 nV/rtHz | schematic |
| Supply current, tt only | at most 130 uA | 117.3 uA | tt | | schematic |
| Tracking error, 1 kHz sine, tt (function_tt) | at most 10 mV | 0.878 mV | tt | | schematic |
| Tracking error, 1 kHz sine (function) | at most 10 mV | 1.094 mV | fast_hot | 0.724 to 1.094 mV | schematic |
| Small-step overshoot, worst of three levels | at most 20 % | 0.58 % | fast_hot | 0.13 to 0.58 % | schematic |
| Start-up, settling after the supply ramp | at most 50 us | 0.097 us | fast_hot | 0.051 to 0.097 us | schematic |
| Open-loop gain (stretch) | at least 80 dB | 98.3 dB | fast_hot | 98.3 to 110.4 dB | schematic |
| Trim table against a fresh code search (project row) | 0 codes | 0 | every corner | | schematic |
| Model Gm against the input stage | at most 2 % | not measured | | | the model is not built |
| Trimmed offset drift (stretch) | at most 3 uV/C | not measured | | | the drift bench is not built |

The sign-off ends in SIGNOFF OPEN: the row model_agreement and the parts listed in `signoff/pending` are not built yet.

## Use

Two commands do everything on a fresh machine, from the project's root. The first builds the Python environment and runs the sign-off, the second runs the tests and then the sign-off of every configuration in `signoff/`:

    make
    make check

The project needs the sign-off command `signoff`, ngspice and the IHP SG13G2 kit under `PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`, which `make check` prints.

For design work, `make bench BENCH=loop CORNER=slow_cold` runs one bench at one corner. `make trim-table` reruns the crossover code search at every corner and writes `cells/trim_codes.spice`, which must be rerun after any change to the input stage or the crossover string.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: bias, input_stage (with follower, steer and trim_dac), summing_stage, output_stage and the top toddle_rail; trim_codes.spice is generated |
| benches/ | ngspice decks, and the Python command benches gm and offset |
| toddle_rail/ | measurement code: raw and table reading, Gm and code choice, THD, two-point trim, worst-case picks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with their inputs in tests/cases/ and the planted fault in tests/faults/ |
| tools/ | the trim table generator |
| doc/ | the design as built, the design review and the design failures |

## Design notes

The input stage was characterised on the same run. The gm bench chose crossover codes 3 (tt), 6 (slow_cold) and 0 (fast_hot), which put the handover's middle at 1.122 V, 1.089 V and 1.131 V and its 1% end at 1.358 V, 1.290 V and 1.411 V. At 3.3 V and 27 C the chosen codes end the handover 0.68 V, 0.66 V and 0.76 V below the common mode where the follower gain has fallen 1%, against the 0.4 V that the search requires. The mean Gm is 146.1 uS at tt, 172.7 uS at slow_cold and 120.5 uS at fast_hot. The two tails sum to a constant within 0.13% to 0.16% over common mode. The worst Gm deviation sits at vcm = 0 at tt and fast_hot, where the follower's output stands on the rail, and at 1.74 V at slow_cold.

The pair device's gm/ID was measured against its source voltage and its drain current by the pair_gmid bench (`signoff sim signoff/toddle_rail.toml pair_gmid`, all three corners; no row reads it, so `signoff run` leaves it out). With the body tied to the source, gm/ID does not move with VSB in the model: 28.94 /V at tt, 34.51 /V at slow_cold and 23.77 /V at fast_hot at 5 uA, from VSB = 0 to VDD - 0.8 V. With the body at VSS it rises from 28.94 /V to 32.68 /V at tt over the same range, a spread of ±6.07% (half the range over its centre), ±5.08% at slow_cold and ±7.66% at fast_hot. Against drain current, 1 uA to 10 uA with the body on the source, gm/ID moves by ±0.95% at tt (29.11 /V to 28.56 /V), ±1.56% at slow_cold and ±0.44% at fast_hot. So the body effect alone would spend the whole ±6% row, which confirms the case for the isolated wells, and the pairs are deep enough in weak inversion that the split of the tail at mid-handover moves Gm by about 1%. The isolated well's own coupling is not in the device model, so the drawn core still has to show it.

The largest noise contributors at the worst common mode (0.1 V) at fast_hot are the two follower current sources (17.4 nV/rtHz each, input-referred), the two followers (15.8 nV/rtHz each) and the shifted pair (15.3 nV/rtHz each), printed by the noise bench's post script. The untrimmed offset of the samples is up to a few millivolts (2.39 mV near VSS and 1.13 mV near VDD in sample 1), and one DAC step moves it by 0.31 mV to 0.34 mV.

ngspice reaches some operating points of the noise and follower benches (and, in earlier runs, of the loop and step benches) only by its transient fallback, which signoff notes. Those points were not checked one by one, and the fallback is not yet removed.

The Python packages are numpy, scipy and pytest. spicelib was tried for raw files, but version 1.6.4 refuses ngspice 45's binary raw files ("This RAW file does not have an axis"), so `toddle_rail/spice_output.py` reads them itself.
