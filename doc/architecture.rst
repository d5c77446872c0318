Architecture as built
=====================

toddle-rail is a rail-to-rail input, class-AB output amplifier on IHP SG13G2, built from sg13_hv devices for 3.0 V to 3.6 V and -20 C to 85 C. Two NMOS pairs in deep weak inversion share one constant tail. The direct pair sees the inputs as they are, and the shifted pair sees them through PMOS source followers. A common-mode detection switch hands the tail from the shifted pair to the direct pair between about 0.86 V and 1.34 V of common mode, so the input-stage transconductance stays nearly constant from VSS to VDD. A folded-cascode summing stage drives a Monticelli class-AB output stage. Every block is one hand-written SPICE subcircuit in ``cells/``. The input stage, the summing stage, the output stage and the bias are drawn, each by a short KLayout script in ``layout/``, and every row simulates their extracted netlists inside the schematic top level.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Contents
   * - toddle_rail
     - vdd vss inp inn out iref xo2 xo1 xo0 td4..td0 ts4..ts0 pd chop clk
     - the blocks below, the input chopper between the pins and the input stage, and wire load estimates on the nets between them
   * - bias
     - vdd vss iref xo2 xo1 xo0 pd nb nbc pb pbc vxo
     - NMOS and PMOS reference diodes fed from IREF through a series switch, the cascode gates, the crossover string, bypass capacitors and the power-down clamps
   * - chop_clock
     - vdd vss clk chop pd s sb x xb
     - clk gate, divide-by-two flip-flop with reset, and the non-overlapping phases s and x with their complements
   * - chopper
     - vdd vss a b ya yb s sb x xb
     - 2 × 2 crossbar of switches, s high straight and x high crossed, with width parameters, for the output and mirror choppers
   * - input_chopper
     - vdd vss a b ya yb s sb x xb
     - the same crossbar of transmission gates between the pins and the input stage, with half-size dummies on the opposite phase
   * - input_stage
     - vdd vss inp inn fp fn nb nbc pb pbc vxo td4..td0 ts4..ts0
     - both pairs in isolated p-wells, the followers, the steer and the two trim DACs
   * - follower
     - vdd vss in out pb
     - PMOS follower in its own n-well, 20 uA from one PMOS source
   * - steer
     - vdd vss sp sn vxo nb nbc pb pbc ref_d ref_s tail_d tail_s
     - replica detector, PMOS steer pair, cascoded diodes and the two cascoded tails
   * - trim_dac
     - vdd vss ref nbc fp fn s b3 b2 b1 b0
     - sign and 4-bit magnitude, units of 1/220 of its own pair's tail
   * - summing_stage
     - vdd vss fp fn gp gn nb nbc pb pbc stackp stackn s sb x xb
     - folded cascode with the floating current source in the mirror's input branch, the output chopper at the folding nodes and the mirror chopper
   * - output_stage
     - vdd vss gp gn out nb pb stackp stackn pd
     - class-AB control pair, translinear stacks, output devices, Cc and Rz, and the power-down pulls

The bias conventions are shared by every block. An NMOS unit (w = 4 um, l = 4 um) with its gate on nb sinks 1 uA, and a PMOS unit of the same size with its gate on pb sources 1 uA. A cascode of w = 4 um and l = 1 um per microampere on nbc or pbc holds its unit's drain about 0.3 V from the rail. The trim pins are static, high at vdd.

Operation
---------

Both pairs are sg13_hv_nmos devices of w = 600 um, l = 0.6 um in 60 fingers (W/L = 1000, W·L = 360 um²), at gm/ID of 29 /V. Each pair sits in an isolated p-well with its body on its own common source, and the isolbox diode is in the schematic. The followers (w = 80 um, l = 5 um) lift the inputs by 0.95 V at tt and 1.04 V at slow_cold, which covers the shifted pair's VGS plus its cascoded tail's headroom plus 0.1 V.

The replica detector copies the shifted common mode one NMOS VGS lower. The PMOS steer pair compares it with vxo and splits 2 uA between two cascoded NMOS diodes. The two tails, ten units each, are mirrored from the diodes, so they sum to 10 uA whatever the split. The DAC of each pair samples its pair's tail at one tenth, so a code's correction scales with that pair's share and fades out with it. A keeper of about 27 nA at tt (w = 0.3 um, l = 10 um on nb) sits on each common source, so a pair whose tail is steered off still has a dc path through its source and isolated well.

The crossover string is 4 uA from PMOS units in about 290 kohm of rppd (at code 3) referred to VSS. XO[2:0] short binary segments at the string's foot, so code 7 gives the lowest vxo. One code moves vxo by 71 mV with typical rppd, 79 mV with wcs and 64 mV with bcs (a dc run of the bias alone with tt devices at 3.3 V and 27 C, from 1.427 V at code 0 to 0.927 V at code 7 with typical rppd), and moves the handover by 77 mV to 95 mV in the gm bench's search at the three locked corners. Because the followers' VSG and the replica's VGS track, the right vxo moves little between transistor corners, and the code mainly absorbs the rppd spread. With the leaves drawn, the search chose code 4 at tt, 5 at slow_cold (wcs rppd) and 2 at fast_hot (bcs rppd), and codes 2 to 5 at the crossing corners (``doc/crossings.rst``), so at least two codes are left on each side.

The folding sources carry 12 uA each (half the tail plus 7 uA). They run at a quarter of the unit's density from a local gate made by one nb unit, so they stay saturated with the folding nodes 0.18 V to 0.25 V below vdd, and the direct pair keeps 0.2 V to 0.37 V across it at vcm = vdd. The output devices (w = 130 um, l = 1 um) idle near 30 uA. Miller capacitors of 7.0 pF (cap_cmim) with 3.9 kohm nulling resistors (rppd) go from the output to gp and to gn.

Modes
-----

pd and chop are static pins in the vdd domain, and clk is a clock at twice the chopping frequency (20 kHz to 100 kHz, 40 kHz nominal).

In power-down (pd high) the bias opens iref with a series NMOS and clamps nb and nbc to vss and pb and pbc to vdd, so every current of the input, summing and output stages stops. The output stage pulls gp and stackp to vdd and gn and stackn to vss, so out is high-impedance and the class-AB control pair cannot conduct between the two pulls. The clock gates clk at its first NAND. The input stage is unchanged, since all its currents come from the bias lines.

In the chopped mode (chop high) the clock divides clk by two in a master-slave flip-flop. Each phase rises once the flip-flop's output and a copy of it delayed by two long-gate stages agree, and falls as soon as the output leaves it, which gives about 40 ns of gap at every corner with no loop between the phases. The input chopper swaps inp and inn ahead of both pairs and their followers. The output chopper swaps the folding nodes fp and fn against the folding cascodes' sources, so the pairs, the trim DACs and the folding sources are inside the chop. The mirror chopper swaps the drains of the summing stage's two mirror devices against their cascodes. The output and mirror choppers take the phases as xb, x, sb and s, so they make before they break, because they carry the branch currents. The input chopper, a cell of its own with 3 um and 6 um transmission gates and half-size dummies on the opposite phase, breaks before it makes. The folding cascodes stay outside, at 759 um² and W/L 40 each, from a gate of their own one rppd drop below vdd, and the mirror cascodes outside the mirror chopper are 576 um² each. Their threshold differences move the chopped offset by about 11.5 uV and 3.9 uV per mV, which makes them most of its spread over mismatch (``doc/records/chop_parts.rst``). The floating source and the class-AB stage are outside too, and their offsets are divided by the gain ahead of them. The trim stays applied, so the ripple at the chopping frequency is twice the trimmed offset.

With chop low or pd high the clock holds s high and x low at its last stages and the amplifier is the continuous one. The divider is held in reset while stopped, so every chopped run starts in the straight phase, and the stopped clock has a single operating point.

Trim pins
---------

The trim pins are static, driven from the host chip's trim register in the vdd domain (high is vdd). No logic acts during a run.

.. list-table::
   :header-rows: 1

   * - Field
     - Pins
     - Codes
     - Step
     - Range
   * - Crossover
     - xo2 xo1 xo0
     - 0 to 7, binary; 7 gives the lowest vxo
     - 64 mV to 79 mV of vxo, 77 mV to 95 mV of handover
     - chosen at 3.3 V and 27 C for each part, held over supply and temperature
   * - Direct pair offset
     - td4 td3 td2 td1 td0
     - sign and magnitude; td4 high draws the correction from fp; 0 and 16 add nothing
     - 0.45% of the direct tail, about 0.3 mV of input offset
     - ±15 steps
   * - Shifted pair offset
     - ts4 ts3 ts2 ts1 ts0
     - as td
     - 0.45% of the shifted tail, about 0.3 mV of input offset
     - ±15 steps

Circuit and testbench details
-----------------------------

* The bias references are plain diodes and the cascode gates come from plain units. A first version with cascoded reference diodes had a second stable state at zero current during the supply ramp. The plain references cost a unit error of -2% (NMOS) and +3.4% (PMOS), measured at tt.
* The summing stage makes a local gate for its folding sources from one nb unit, because sources at the unit's density could not leave the direct pair enough drain voltage at fast_hot.
* steer and trim_dac carry nbc and pbc for their cascodes, and the summing and output stages share the class-AB stack gates stackp and stackn, because the floating current source copies the control pair.
* The handover is 0.20 V to 0.28 V wide (10% to 90%). The PMOS steer pair's slope factor and the replica's gain set it.
* Offset is read as inn - inp of the whole amplifier in the same dc servo as the gm bench, so the output idles at mid-supply at every common mode and the finite gain adds no error that moves with common mode. Each reading is a dc sweep from vcm = 0 to the point wanted, because lone points near vdd solved from scratch reached the transient fallback in some mismatch samples.
* The gm bench first closes the whole amplifier in a dc servo that shifts inn by the common mode's distance from mid-supply, so the output idles at mid-supply and both pairs are balanced from VSS to VDD, and sweeps the common mode by dc in 10 mV steps. It then runs the input stage and the bias alone at each level's dc point, with the folding nodes held at the voltages that the summing stage gave them, and reads the short-circuit Gm at 1 kHz under a differential drive of ±0.5 through 1 kohm on each input. Levels are 50 mV apart, and 10 mV apart from 0.2 V below the handover to 0.2 V above it.
* The crossover code search uses only the shifted pair's share of the tail and the follower gain, both from dc sweeps at 3.3 V and 27 C. It takes the code whose handover middle lies nearest 1.1 V among those whose handover ends at least 0.4 V below the common mode where the follower gain has fallen 1%. The bench finds the tail devices in the netlist by their connections (gate on the diode, source on vss), so the same probes serve the schematic and an extracted netlist.
* Every bench runs with ``rshunt=1e12``, set once in the configuration's spice options. It puts 1 Tohm from every node to ground (3.6 pA at 3.6 V), because ngspice's gmin stepping fails at some common modes on the pairs' high-impedance nodes even with the keepers.
