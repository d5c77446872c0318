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

The threshold terms are the change per mV times the kit's mismatch sigma of the difference between the two devices of a pair, delvto over √(W·L) times √2, with delvto 4.5 mV·um for HV PMOS and 7 mV·um for HV NMOS. This is 0.448 mV for the folding cascodes (44.8 um by 4.5 um) and 1.871 mV for the mirror cascodes (28 um by 1 um). Both pairs lie outside their choppers. The rest is the residual less the source and switch parts.

Runs
----

Both runs are of commit db21a00, with the input stage extracted and the other blocks as schematics. That commit still had the continuous input chopper of 10 um and 20 um switches, the output chopper's pmos switches at 40 um, folding cascodes of 202 um² and mirror cascodes of 28 um², so the figures below describe that circuit. ``make chop-parts`` on the final circuit stopped at the operating point of its buffered case, which reached ngspice's transient fallback, so the final circuit's parts are not recorded yet.

.. list-table::

   * - tt, three levels
     - ``signoff sim CONFIG chop_parts --corner tt --samples 0``, where CONFIG includes signoff/toddle_rail.toml and adds the bench entry chop_parts with the command ``env PYTHONPATH=. build/venv/bin/python benches/chop_parts.py``
   * - tt, sample 8
     - ``env PYTHONPATH=. build/venv/bin/python benches/chop_parts.py --rails`` with SIGNOFF_HEADER and SIGNOFF_NETLIST set to the header (seed 8, mos_tt_mismatch) and netlist that ``signoff sim signoff/toddle_rail.toml chop_mc --corner tt --samples 10 -j 1`` wrote for its sample 8

Sample 8 is the worst of the 10 samples of chop_mc (15.383 uV). signoff runs mismatch samples from sample 1 on, so sample 8 was run alone in its own folder. Its bench case gives chop_mc's figures for that sample exactly (+15.383 uV and +12.951 uV).

Results at tt
-------------

Production codes 0 and 0.

.. list-table::
   :header-rows: 1

   * - Part (uV)
     - 0.3 V
     - VDD/2
     - VDD - 0.3 V
   * - Residual
     - +4.879
     - +3.632
     - +2.427
   * - Input chopper's charge into 1 kOhm
     - -0.596
     - +0.005
     - +0.114
   * - Output chopper's switches
     - +4.498
     - +3.948
     - +5.461
   * - Rest
     - +0.977
     - -0.321
     - -3.149
   * - Folding cascodes, per mV
     - -10.788
     - -10.699
     - -10.954
   * - Folding cascodes, one sigma
     - -4.835
     - -4.795
     - -4.910
   * - Mirror cascodes, per mV
     - -4.137
     - -4.133
     - -4.211
   * - Mirror cascodes, one sigma
     - -7.738
     - -7.732
     - -7.878
   * - Input chopper 5 ns late
     - +1.692
     - +1.752
     - +0.500
   * - Bridges against the clock's own edges
     - +0.507
     - +0.013
     - +0.242

Results in sample 8
-------------------

Production codes 6 (shifted) and 3 (direct).

.. list-table::
   :header-rows: 1

   * - Part (uV)
     - 0.3 V
     - VDD - 0.3 V
   * - Residual
     - +15.383
     - +12.951
   * - Input chopper's charge into 1 kOhm
     - -0.641
     - +0.081
   * - Output chopper's switches
     - +4.786
     - +5.558
   * - Rest
     - +11.238
     - +7.311
   * - Folding cascodes, per mV
     - -10.792
     - -11.025
   * - Folding cascodes, one sigma
     - -4.837
     - -4.941
   * - Mirror cascodes, per mV
     - -3.849
     - -3.880
   * - Mirror cascodes, one sigma
     - -7.199
     - -7.259
   * - Input chopper 5 ns late
     - +1.874
     - +0.599
   * - Bridges against the clock's own edges
     - +0.595
     - +0.389

Reading
-------

Without mismatch the residual is mostly the output chopper's switch term, 3.9 uV to 5.5 uV, and the source resistance adds at most 0.64 uV. Mismatch adds the two cascode pairs outside the choppers. A 1 mV threshold difference moves the residual by 10.7 uV to 11.0 uV on the folding cascodes and by 3.8 uV to 4.2 uV on the mirror cascodes, in both runs, so one sigma of each pair is about 4.9 uV and 7.2 uV to 7.9 uV. Their root sum square, up to 9.3 uV, leaves no room under the 10 uV limit for the switch term. In sample 8 the rest of 11.2 uV is of that size. The phases reach both choppers on the same nets in the schematic, so the skew is a matter of layout, at up to 0.37 uV per ns of delay on the input chopper.
