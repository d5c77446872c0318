Parts of the chopped residual offset
====================================

The chopped residual offset is the mean of v(inp) - v(inn) over the last two chopping periods of the chop bench, with the production trim applied, every pin loaded as a 1 pF pad and the output held at VDD/2 by the servo on inn. The bench ``benches/chop_parts.py`` runs that transient on copies of the amplifier, each of which takes one part of the residual out or sets it to a known size, and prints each part as the change it makes to the residual. Every copy is written into the run's own folder, and the ideal elements in a copy are the part that it names.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Copy
     - Part read
   * - bench
     - none
     - the residual
   * - short_source
     - 1 Ohm in place of each 1 kOhm source resistance
     - the input chopper's charge into the source resistance
   * - wide_switches
     - the output chopper's PMOS switches ten times wider (400 um in 40 fingers)
     - the output chopper's I·ΔR, with any term that changes with the switches' size
   * - shifted_cascode
     - a 1 mV source in series with the gate of xcascode_p
     - the folding cascodes' threshold term, per mV
   * - shifted_mirror_cascode
     - a 1 mV source in series with the gate of xmirror_cascode_out
     - the mirror cascodes' threshold term, per mV
   * - buffered
     - the input chopper's four phases redrawn by XSPICE bridges with 2 ns edges after 1 ps
     - the reference for the skew
   * - skewed
     - the same bridges after 5 ns
     - the skew between the input and output choppers' edges

The threshold terms are the change per mV times the kit's mismatch sigma of the difference between the two devices of a pair, delvto over √(W·L) times √2, with delvto 4.5 mV·um for HV PMOS and 7 mV·um for HV NMOS. This is 0.259 mV for the folding cascodes (155 um by 3.9 um) and 0.413 mV for the mirror cascodes (128 um by 4.5 um). Both pairs lie outside their choppers. The rest is the residual less the source and switch parts.

Run
---

``make chop-parts`` on commit 2a2c17b, the circuit of the CI run of e19c86e, with all four leaves drawn and extracted and the input chopper and clock as schematics (``signoff sim tools/chop_parts.toml chop_parts --corner tt --samples 0``, 14 min on one core). Production codes 0 and 0. The bench case gives the chop row's tt figures of that CI run exactly.

.. list-table::
   :header-rows: 1

   * - Part (uV)
     - 0.3 V
     - VDD/2
     - VDD - 0.3 V
   * - Residual
     - -2.113
     - -2.067
     - -2.027
   * - Input chopper's charge into 1 kOhm
     - +0.004
     - -0.001
     - +0.038
   * - Change with the output chopper's pmos switches ten times wider
     - +11.743
     - +10.744
     - +11.459
   * - Rest
     - -13.860
     - -12.810
     - -13.524
   * - Folding cascodes, per mV
     - -11.823
     - -11.716
     - -11.950
   * - Folding cascodes, one sigma
     - -3.061
     - -3.033
     - -3.094
   * - Mirror cascodes, per mV
     - -3.999
     - -3.986
     - -4.003
   * - Mirror cascodes, one sigma
     - -1.649
     - -1.644
     - -1.651
   * - Input chopper 5 ns late
     - +0.608
     - +0.377
     - +0.229
   * - Bridges against the clock's own edges
     - -0.001
     - -0.156
     - -0.222

Spread over mismatch
--------------------

``tools/residual_spread.py`` reads the chop_mc samples of signoff runs, takes each cascode pair's threshold difference from the sample's own deck (an operating point that prints delvto of both devices, with the sample's seed), and fits the residual, averaged over the two trim points, to a systematic part and one sensitivity a pair. On the circuit as built, with all four leaves drawn, the folding cascodes at 605 um² and the mirror cascodes at 576 um², it read CI's 10 samples (the CI run of e19c86e) and 20 samples of seed 1001 (``signoff sim signoff/toddle_rail.toml chop_mc --corner tt --samples 20 --seed 1001`` on commit 2a2c17b, the same circuit):

.. list-table::
   :header-rows: 1

   * - Term
     - Fit over 30 samples
     - Spread over the samples
   * - Systematic
     - -2.09 uV
     -
   * - Folding cascodes
     - -11.45 uV per mV
     - 2.86 uV
   * - Mirror cascodes
     - -3.88 uV per mV
     - 1.42 uV
   * - Rest
     -
     - 1.04 uV
   * - Residual
     - mean -1.17 uV
     - 3.32 uV (30 samples), 3.31 uV (seed 1001, worst 7.21 uV), 3.53 uV (CI's 10, worst 7.20 uV)

With the kit's sigma of each pair (0.259 mV and 0.413 mV) the fit expects a spread of 3.5 uV. Before the mirror cascodes grew from 112 um² to 576 um², a draw of 20 samples of another seed on f341c70 was reported with a spread of 4.2 uV and a worst sample of 13.19 uV; that run is not part of this record.

Two other states of the circuit were fitted the same way. With the folding cascodes at 759 um² (commit f84da2b, leaves drawn; CI's 10 and 20 of seed 1001) the fit gave 11.45 uV and 4.43 uV per mV and a spread of 3.36 uV, and that size was not kept (``doc/failures.rst``). With the folding cascodes at 605 um², the mirror cascodes at 576 um² and the other leaves as schematics (commit 6056ff7) it gave 12.21 uV and 4.00 uV per mV, a spread of 4.02 uV with a mean of +2.56 uV, and a worst sample of 10.82 uV in CI's 10.

Reading
-------

Without mismatch the residual is about -2.1 uV at every level, and the source resistance adds under 0.04 uV. Widening the output chopper's pmos switches ten times moves the residual by about 11 uV, far more than their I·ΔR, because the wider switches also carry ten times the charge and gate overlap at each edge, so that case no longer separates the switches' resistance from their charge. With mismatch, the folding cascodes are the largest part of the spread, then the mirror cascodes. Their root sum square with the rest, about 3.3 uV to 3.5 uV, puts the 10 uV limit about three sigma from the mean. A skew of 5 ns between the input and output choppers' edges moves the residual by at most 0.61 uV.

Earlier runs
------------

The first record of this bench was made on commit db21a00, with the continuous input chopper, output chopper switches of 40 um, folding cascodes of 202 um² and mirror cascodes of 28 um². There the switch case moved the residual by 3.9 uV to 5.5 uV, and the folding and mirror cascodes gave 10.7 uV and 4.1 uV per mV, at one sigma about 4.9 uV and 7.7 uV. On the final circuit before the drawing, the bench's buffered case failed its operating point (``doc/failures.rst``). On commit 32eb0e5, with the folding cascodes at 759 um², the bench gave a residual of -2.24 uV to -2.14 uV, 11.7 uV to 12.0 uV per mV on the folding cascodes (2.7 uV at one sigma) and 4.0 uV per mV on the mirror cascodes.
