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

RESULTS_TABLE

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

DESIGN_NOTES

The Python packages are numpy, scipy and pytest. spicelib was tried for raw files, but version 1.6.4 refuses ngspice 45's binary raw files ("This RAW file does not have an axis"), so `toddle_rail/spice_output.py` reads them itself.
