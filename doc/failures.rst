Design failures
===============

Each entry gives what was seen, its cause and the fix, with the run that showed it.

Bias held at zero current during the supply ramp
------------------------------------------------

The first bias block used wide-swing cascoded diodes for both references, with the cascode gate nbc made from a PMOS unit whose gate pb came from the cascoded NMOS branch. The operating point converged, but the startup deck (``benches/startup.sp`` run in a scratch folder with plain ngspice at tt) ended 252 mV away from its input at 100 us, with nbc at 0.23 V, pb near vdd and the reference pin driven to 12.7 V by the ideal bench current. The cascode gates and the PMOS reference fed each other, so zero current was a second stable state.

The references are now plain diodes fed from iref, and the cascode gates are made from plain units. Nothing in the bias can then hold itself at zero. The cost is a unit error from channel-length modulation, measured at tt in the bias block's own testbench: 0.980 uA for an NMOS unit and 1.034 uA for a PMOS unit under their cascodes. The same startup deck then settled 0.08 us after the ramp.

Dependent parameters are not re-evaluated by alterparam
-------------------------------------------------------

The loop and step benches first selected their input level through a parameter that depended on an index parameter changed by ``alterparam``. ngspice 45 re-evaluates only the parameter that ``alterparam`` names, so every level ran at the first one. The benches now set the level parameter itself, with expressions in braces.

Transconductance falling at the top rail at fast_hot
----------------------------------------------------

The first gm run at every corner (``signoff sim signoff/toddle_rail.toml gm``) gave a flatness of 1.71% at tt and 2.95% at slow_cold, but 6.94% at fast_hot, with Gm falling from 121.8 uS at 1.95 V of common mode to 117.1 uS at 3.15 V and 112.3 uS at 3.6 V. The folding sources sat at the unit's density with a saturation voltage of 0.236 V, so the folding nodes could not rise above vdd - 0.234 V, and at vcm = vdd the direct pair, whose VGS is only about 0.4 V at ff and 85 C, kept 0.158 V across it.

The folding sources now run at a quarter of the unit's density from a local gate (saturation voltage 0.161 V at fast_hot) and the folding cascodes at four times the unit cascode density. Short runs of the gm deck at fast_hot with the summing stage changed by hand gave 116.0 uS at 3.6 V and 118.9 uS at 3.2 V, with the folding sources 24 mV inside saturation at fast_hot, 73 mV at tt and 121 mV at slow_cold. The remaining slope of Gm between 2 V and 3.2 V is not explained yet. The CI runs of commits 72e9902 and d7a76db gave 5.065% at fast_hot, which meets the 6% row with little margin, with the worst point now at vcm = 0.

Loop bench stuck by its inductor break at slow_cold
---------------------------------------------------

With the loop broken by a 1 GH inductor and a 1 F capacitor, the operating point at 0.5 V and slow_cold failed every stepping method, and the transient op that ngspice falls back on left the inductor unsettled: out at 2.99 V and fb at 6 mV, which read as -156 dB of open-loop gain. The loop is now opened by a series voltage source between out and fb, where the gate on fb is the far higher impedance, so the dc path is the follower's own.

Gm at the rails read low through the output load
------------------------------------------------

The gm bench first closed the follower with its 20 kohm load to mid-supply. At vcm = 0 the output could not sink the 82 uA that the load asks for, so the pairs saw tens of millivolts of differential input and Gm read 20% low. The gm bench keeps only the 20 pF, so the output reaches both rails with no load current.

Flatness could not place the handover
-------------------------------------

With the load fixed, the worst deviation at tt sat at vcm = 0 for every code, so the eight codes differed in flatness by 0.01% and the search took code 0, the latest handover. Codes within 0.05% of the flattest now count as equally flat, and the one whose handover middle lies nearest 1.1 V, the centre of the 3.0 V, -20 C window, is taken.

The gm bench measured its own loop
----------------------------------

The gm bench drove inp alone with inn tied to out, so the pairs saw 1 V of common-mode ac and the bench read Gm / (1 + T·dVos/dVcm). With 20 pF and no resistive load the follower's output also stood on a rail at vcm = 0 and vcm = vdd, where the summing stage saturated. The fast_hot figure of 5.065% and the slope above 2 V that this page once left unexplained were both the bench's. The whole amplifier now finds its dc points in a servo that keeps the output at mid-supply, and the input stage is then driven differentially at each point with its folding nodes held at the voltages that the summing stage gave them. The same corner now reads 0.26% (``signoff sim signoff/toddle_rail.toml gm --corner fast_hot``), and the crossing ff, bcs, 3.0 V, 85 C reads 0.267% (``make crossings``).

Operating points from the transient fallback
--------------------------------------------

When the steer turns a tail off, that pair's common source and isolated well were held only by junction leakage, and ngspice reached some points of the noise, follower and gm benches only through its transient operating point. Each common source now has a keeper of about 27 nA at tt. The keepers alone made the noise bench at slow_cold worse (two points failed outright where one had fallen back), because gmin stepping still failed on the pairs' high-impedance nodes. Every configuration now also sets ``rshunt=1e12``, after which the noise bench at slow_cold reached every point directly, and the command benches fail on any "Transient op started" in a log.

Closed-loop ac points failed to converge at fast_hot
----------------------------------------------------

The first version of the new gm bench ran an ac analysis of the whole closed-loop amplifier at each common mode. Every point needed its own operating point from scratch, about 1.1 s each with gmin stepping, and eight points above 2.3 V at fast_hot failed altogether ("AC operating point failed"). The closed loop is now solved once as a dc sweep, which converges from point to point, and the ac analysis runs on the input stage and bias alone with the folding nodes and inn held at that sweep's values. The gm bench at fast_hot went from failing after 6 minutes to 93 s.

No crossover code left at low resistance
----------------------------------------

The crossover string stepped vxo by about 40 mV a code, so the bcs rppd corner needed code 0, the end of the range (fast_hot, and ss with bcs passives). The segments were scaled by 1.7 (34 um, 68 um and 136 um of 0.5 um rppd) and the base shortened to keep the typical code in the middle. The search now picks codes 2 to 5 over the locked and crossing corners.

Start-up stopped by the well diode at sf_cold
---------------------------------------------

With the reference and the supply ramping together in 1 us, the start-up deck at sf, 3.0 V, -20 C with the input at vdd - 0.2 V stopped at 154 ns with "Timestep too small" in the isolbox's diode model. A 20 ns limit on the time step carries it through the ramp, and the case settles in 7.25 us.

Extracted netlist with every finger a device
--------------------------------------------

Magic writes each finger of the drawn stage as its own device (577 in all), and the first dc sweep of the extracted stage inside the amplifier at tt reached its first point only through the transient fallback. ``layout/extract.py`` now joins parallel fingers into one device of ng fingers with their areas and perimeters added, as the schematic writes them (97 devices, fingers of different widths kept apart), and the same sweep converges directly.

Offset bench through the transient fallback
-------------------------------------------

Once a transient operating point counted as a failure, the offset bench failed in one of 20 mismatch samples at tt (sample 7), where the unity-gain follower's operating point at one trim point was found only by the fallback. Holding the amplifier in the gm bench's dc servo, with the output at mid-supply and the offset read as inn - inp, passed all 20 samples on the extracted input stage but failed 13 of 20 on the schematic, always at a lone point near vdd solved from scratch (``signoff sim signoff/toddle_rail.toml offset --schematic --corner tt``). Every measurement is now a dc sweep from vcm = 0, where the first operating point is easy, to the point wanted, and the same command then passed all 20 schematic samples.

Trim codes of the wrong sign from the model
-------------------------------------------

The first trim solved on the model read each DAC unit with the opposite polarity to the offset v(inn) - v(inp), so every code added to the offset instead of removing it. The offset bench gave 1.90 mV to 2.71 mV trimmed offset over three samples at tt (``signoff sim signoff/toddle_rail.toml offset --corner tt --samples 3``), and the model's own prediction was 2 mV away from the transistors. The polarity is now taken from the sign of the dc transconductance with 1 mV across the inputs, in the same block sweep as the DAC units, and the same command gave 0.086 mV to 0.265 mV.

No specific current at fast_hot
-------------------------------

At fast_hot the pair device's gm/I, read from d ln(I)/dVGS, rises with current all through weak inversion (22.2 /V at 7 nA, 23.8 /V at 2.2 uA) and falls only above about 3 uA, so it is higher at 2.6 uA than at 1.3 uA. The slope factor of the kit's model falls as the gate voltage rises, which the EKV form with one n cannot follow, and the fit drove I_spec to its bound of 1e8 times the largest current. The bound is now a million times the largest current, the bench prints the inversion coefficient at the full tail instead of I_spec, and the model's Gm at fast_hot still agreed within 0.22% (``signoff sim signoff/toddle_rail.toml model --corner fast_hot``).

Temperature-flat DAC step that moved the unit over the corners
--------------------------------------------------------------

To meet the stretch row offset_drift, the DAC units' gates were lifted above the unit reference by a fixed current through an rppd resistor, so that the units carry more current the colder the part and the step 2 u n U_T stays flat. The fifth attempt held the step within 1.3% from -20 C to 85 C and met the drift row on the schematic, but the model bench on the same schematic fitted the unit at 0.595% of its tail at slow_cold and 0.342% at fast_hot (``signoff sim signoff/toddle_rail.toml model --schematic --corner slow_cold``, and fast_hot, on branch driftexp), 32% and 24% off the 0.45% that the dac_unit row holds to 10%. The cause is the design's aim itself: a flat step needs a unit that falls as 1/(n T), and the resistor's process spread adds to it. The circuit keeps the drawn DAC, and the drift row stays printed as unmet with the analysis in the drift attempts record.

Fault builds racing on the kit's temporary file
-----------------------------------------------

In the CI run of commit 2b30ced the fault steer_gates_swapped failed to build, so signoff could not judge it: while both faults' copies drew their layouts at once, the kit's KLayout cell library of one deleted ``via_stack_code_pre.py`` in the shared temporary folder before the other had loaded it (``FileNotFoundError`` in the fault's build log). The CI run of commit 291c1a4 had passed with the same faults. ``layout/input_stage.py`` now points Python's temporary folder at a folder of its own before it loads the library, and three layouts drawn at once all finished.

Output and mirror choppers breaking before they make
----------------------------------------------------

Wired on the phases as the input chopper is, the output and mirror choppers opened during the clock's non-overlap gap, and fp, fn, the cascodes' sources and the mirror drains floated on their 6.5 uA branch currents. A follower at VDD/2 with ideal bench phases at 20 kHz and 2.5 mV of offset from the direct DAC gave a chopped mean of -21.6 uV at tt (a scratch deck, not kept). Both choppers now take the phases as xb, x, sb and s, so their switches overlap through the gap, and the same deck gave -4.31 uV.

Folding cascodes at the same W/L
--------------------------------

Grown to 200 um² at W/L 7 (37.8 um by 5.4 um), the folding cascodes' threshold rose by about 28 mV, and fp fell to VDD - 0.153 V at fast_hot, below the folding sources' vdsat of 0.161 V. At W/L 10 (44.8 um by 4.5 um, 202 um²) fp sits at VDD - 0.187 V there, and the loop bench gives 69.3 deg of phase margin at tt and 67.1 deg at fast_hot (``signoff sim signoff/toddle_rail.toml loop``, on branch summing at 8f329bf).

A second subcircuit in the chopper's file
-----------------------------------------

A variant of the chopper with single-device switches, written as a second subcircuit in ``cells/chopper.spice``, was refused by signoff ("the schematic of summing_stage has no .subckt chopper_pmos"), and a ``.if`` on an instance parameter was not evaluated per instance. The choppers near a rail now use the one cell with its partner devices at minimum size.

Chopping clock's non-overlap gap
--------------------------------

The first delay stage of the phase generator (4 um gates into 3 um loads) gave only 12.4 ns of gap at fast_hot (``signoff sim signoff/toddle_rail.toml chop_clock --corner fast_hot``, on branch clock). The long-gate delay barely changes over process, supply and temperature, so the stage was lengthened to 7 um gates with 4.5 um gate loads, which give 42.7 ns at fast_hot and 38.1 ns at slow_cold.

Class-AB crowbar in power-down
------------------------------

With gp pulled to vdd and gn to vss, the stack nodes of the class-AB bias decayed in subthreshold and held the control pair on between the two pulls, which drew 2.27 uA 100 us after entry, still falling (``signoff sim signoff/toddle_rail.toml pd --corner tt``, on branch powerdown). stackp is now pulled to vdd and stackn to vss as well, and the same bench gives 1.9 nA.

Operating point with the chopping clock in the netlist
------------------------------------------------------

With the clock's latches, the choppers and the power-down logic all in the netlist, the offset bench's first point at vcm = 0 failed gmin and source stepping at tt and reached ngspice's transient fallback, which the benches refuse, although each change alone had passed. A vntol of 10 uV in the offset decks let the same point converge at tt, and it stays far below the trim's 0.3 mV step. The chopped transients at fast_hot still failed their operating point, with the iref node driven to NaN while the series switch was off during gmin stepping, so the chopped bench now starts from zero with every supply and pin ramping in 1 us, as the start-up bench does, at reltol 1e-5. The ramp and the vntol were both removed once the clock had an operating point of its own and the sweeps started at mid-supply (below).

Chopped follower stopped by the well diode's model
--------------------------------------------------

The chopped follower (1 kHz sine from 0.3 V to VDD - 0.3 V, clk at 40 kHz) stops with "timestep too small" at a clock edge, each time in a junction of a pair's isolated well (the p-well to deep n-well diode of the kit's isolbox, parts dinner, dinrevh or dinrevl), at 210 us to 710 us at tt. Tried at tt and each stopped the same way: reltol 1e-4 and 1e-5, largest steps of 0.2 us and 0.1 us, clk edges of 20 ns, trtol of 1 and 20, the sparse solver, gmin of 1e-11, maxord 2, and a start from a supply ramp. With a largest step of 20 ns the run reached 1.635 ms before it stopped (7.5 minutes), and its error over the part of the second period that it covered peaked at 36.5 mV at 1.035 ms, with the input near 0.33 V, against the row's 10 mV. That peak has not been read point by point, so whether it is a chopping spike, a slewing error or the circuit's is open. The chopped bench, with the output held at mid-supply, runs through the same edges. The row chop_function stayed in ``signoff/pending`` until the pads and the step limit near the clk edges, described below, let the bench run, and the 36.5 mV was found to be mostly the pin's own kick, since the row then compared out with v(inp).

Chopping clock without an operating point of its own
----------------------------------------------------

The phase generator made each phase wait for the other through cross-coupled NOR gates. With chop and pd low and no rshunt, the clock alone failed dynamic and true gmin stepping at every corner, and under the whole corner header source stepping failed too ("trouble with node xclock.pdb"). Its divider alone converged at once. In the amplifier the same loop made the dc_path deck fail at every corner, sent sample 1 of gm_mismatch and 11 of the drift row's 20 samples to the transient fallback, and was hidden elsewhere by a ``.nodeset`` on the phases in every bench.

Gating the four cross inputs and the last stage of each phase line with run, so that the stopped loop is open, was tried first. In scratch decks of the clock alone without rshunt, the clock still failed both gmin steppings at tt and ff (source stepping found the point) and failed every method at ss and -20 C, because run is not a hard zero while gmin stepping moves every node, so the gated loop closes again on the way. The phases are now made from q and a copy of q delayed by the two long-gate stages: each phase rises once q and the delayed copy agree and falls as soon as q leaves it. No loop remains between the phases, and the last stages stay gated by run. The clock alone now converges by dynamic gmin stepping with chop low and with pd high at every corner (bench clock_op), and the gap is 39.6 ns at tt and 41.8 ns at fast_hot with a duty error of 0.017 % (``signoff sim signoff/toddle_rail.toml chop_clock``). Every ``.nodeset`` is gone from the benches.

First points of the dc sweeps
-----------------------------

Without the nodeset, the first point of the offset and gm sweeps at vcm = 0 still failed gmin and source stepping in some cases (tt sample 3 of the offset bench with its trimmed codes, the drift bench at -20 C, and the gm code search at the crossing ff_low), with ngspice naming the direct pair's isolated well diode. In scratch copies of those decks the point converged once either the crossed pmos or the crossed nmos switches of the input chopper were taken out, so the homotopy passes through states where the input chopper's crossed branch conducts. Two things made the points hard. A common mode at a rail turns one pair's tail off, which leaves that pair's common source and well on its keeper alone. And the first point of a dc sweep gets ngspice's itl2 of 50 iterations for each gmin step, where an op gets itl1 of 100: in tt sample 1 of the offset bench the dc sweep's first point at 1.65 V and 1.7 V failed while a plain op at the same levels converged by dynamic gmin stepping, and with itl2 at 100 the dc point converged too. The gm and offset sweeps now start at mid-supply and run down to 0 V and up to VDD from there, with itl2 at 100, and the crossing ff_low's gm search then ran (0.27 %, ``signoff sim tools/crossings.toml gm --corner ff_low``).

Pins without capacitance
------------------------

The chopped bench at tt stopped at chop's rising edge ("trouble with node iref" or "chop"), and the power-down bench at fast_hot at pd's rising edge (5.0015 us, node iref), at either tolerance setting. iref was fed by an ideal current source, and chop and pd reached gates alone through 1 kohm, so those nodes had no capacitance and the step collapsed at their first edge. Every bench now loads each driven pin (inp, inn, iref, pd, chop and clk) with a pad's 1 pF behind its source resistance, and the power-down leakage cases start in power-down, because forcing out through 1 mohm while the amplifier was still on stopped them 1.8 ns in. The power-down bench at fast_hot then gives 5.42 nA of supply current and 1.05 nA of output leakage (``signoff sim signoff/toddle_rail.toml pd --corner fast_hot``).

Chopped transients stopped at clk edges
---------------------------------------

With the pads in place, the chopped follower still stopped with "timestep too small" exactly at a clk edge, 210 us into the run at tt, each time naming a diode of an isolated well (``signoff sim signoff/toddle_rail.toml chop_follower --corner tt``). It stopped at other edges with clk shifted by 12.3 ns, with trapezoidal integration (at 710 us), with a largest step of 20 ns, and with the well diodes replaced by capacitors in a scratch copy, where the named node became iref. With ideal phase sources in place of the clock it ran to 2 ms. A bench source that reaches no node of the circuit, with a breakpoint every 10 ns from 20 ns before each clk edge to 100 ns after it, carried the follower through 2 ms at tt, slow_cold and fast_hot at reltol 1e-4. The chopped benches place such breakpoints at a tenth of their largest step, and rerun a level at reltol 1e-5 and abstol 1e-13 if it still stops. The cause inside the simulator was not found, so a user's chopped transient needs the same step limit near the clk edges.

Input pin kicked by the output chopper
--------------------------------------

The chopped follower's pin jumped by 26.5 mV at each edge with the old input chopper (10 um and 20 um switches) and 18.3 mV with the new one (3 um and 6 um with half-size dummies) in scratch runs at tt. The dummies alone changed it by 0.5 mV. With the output chopper's pmos switches at 10 um in place of 40 um the kick fell to 6.2 mV, because their charge moved fp and fn by about 170 mV and the direct pair's gate-drain capacitance carried it to the gates and out through the closing input switch. Those switches are now 20 um, and the chopped follower gives a tracking error of 6.45 mV at tt and 6.75 mV at fast_hot against the source, where it gave 10.8 mV and 11.9 mV with 40 um (scratch runs with the step limit above).

Folding cascodes' flicker noise and their gate
----------------------------------------------

At fast_hot with the input near VDD the folding cascodes gave 56.5 nV/rtHz each at 1 Hz, outside the choppers, because the direct pair and the idle shifted pair raise the conductance at fp and fn there. Four times their area at W/L 10 on pbc took the phase margin at fast_hot to 54 deg, since their gm stays at 48 uS while their capacitance grows. They were then given W/L 40 (806 um²) on a gate of their own, a diode at their density one rppd drop from vdd, and the mirror cascodes four times their area. Fed through the rppd alone, the diode lost its dc path during gmin stepping, and the loop and noise benches' operating point at VDD - 0.5 V failed at fast_hot, as nb once did. The rppd now sits below the diode, 620 um long so fp stays 0.19 V (fast_hot) to 0.23 V (slow_cold) below vdd as before, and the same point converged by dynamic gmin stepping. The sign-off run of commit 9b50c30 still lost two operating points near VDD at fast_hot, the step bench's at VDD - 0.5 V and the chopped bench's at VDD - 0.3 V, both failing every stepping method. In a scratch copy of the step deck the point converged with the folding cascodes at 202 um², failed at W/L 40 with two and four times that area, and converged at W/L 40 with three times, and at W/L 20 and 30 with four times, where fp sat only 0.15 V and 0.18 V below vdd at fast_hot, against the folding sources' vdsat of 0.16 V. The cascodes are now 605 um² (155 um by 3.9 um) at W/L 40, and the CI run of f63c410 measured every row at every corner with them. The outside share at fast_hot is then 39.8 nV/rtHz and chop_noise 51.8 nV/rtHz. Operating points close to a rail, where one pair's tail is steered off, remain the amplifier's weakest for ngspice.

Drawing the summing stage
-------------------------

The first drawing of the summing stage failed drc in three places. Each segment of the cascode-gate rppd carried its own pSD and EXTBlock, which left gaps of 0.04 um at 0.9 um pitch (pSD.b, EXTB.b), so one pSD and one EXTBlock now cover the whole string. The gate extensions of 0.3 um fingers were placed for a wider finger pitch than the PCell draws, which is l + 0.38 um down to 0.3 um fingers (Cnt.f, Gat.d). The via stacks of the bypass MIM had pads of 0.3 um on Metal3 and Metal4, under the minimum area (M3.d, M4.d), and are now 0.4 um. The mirror devices were refingered from 7 to 8 fingers, because seven fingers a device cannot be placed common-centroid in one row.

Drawing the bias
----------------

The first placement of the bypass MIMs failed TM1.b between the vxo and nbc capacitors, because the kit's 36.5 um cmim PCell draws its TopMetal1 0.02 um past the MIM edge while the smaller ones keep it 0.3 um inside. The MIMs are now 2.0 um apart, with Metal5 filling the gap between plates on the same supply. The first TopMetal1 landings left each TopVia1 half outside TopMetal1, and the kit's deck did not flag it, because its TV1.d enclosure check only looks at via edges inside TopMetal1. The strap now ends in a pad 0.82 um around each landing. The crossover string first lay half under the vxo plate, and it now lies wholly under it, so every segment has the same metal above.

Crossover code moved by the drawn string
----------------------------------------

With the drawn bias in the amplifier, the gm bench's search at tt chose code 4 where the table held 3, and trim_table read 1 (``signoff sim signoff/toddle_rail.toml gm --corner tt --samples 0`` with the bias extracted). Each of the string's 20 drawn segments has its own two contact heads of about 70 Ohm, so the part of the string in use at code 3 carries about 2.1 kOhm more than the four schematic segments, which raises vxo by about 8 mV and moves the handover by about 10 mV. At tt the code was already nearly a tie, 41 mV and 45 mV from the handover's centre for codes 3 and 4. ``make trim-table`` was rerun on the drawn leaves, and the table now holds code 4 at tt, with the other locked and crossing corners unchanged. The base segment went from 440 um to 442 um (13 units of 34 um), which moved the handover by 5 mV on the schematic and did not change the code.

Planted faults on the drawn leaves
----------------------------------

pd_gn_clamp_missing and output_chopper_phases_exchanged first patched only the schematics. Once their leaves were drawn, the extraction's match stopped on the patched schematic, which signoff counts as a crash and not as a catch, or the rows simulated the unpatched drawing. Each patch now edits the leaf's layout script in the same way, so the copy's layout still matches its patched schematic. On scratch copies ``make output_stage`` and ``make summing_stage`` matched the patched schematics, and with only the schematic patched they stopped at the match.

Bridged phases of the parts bench at the operating point
---------------------------------------------------------

``make chop-parts`` stopped at the operating point of its buffered case, which redraws the input chopper's four phases through XSPICE bridges (``build/signoff/chop_parts.sim.chop_parts``, buffered_0, every stepping method and the transient op failed). XSPICE's digital nodes start at zero, so during the operating point the bridges held all four phases low. Both pmos pairs of the input chopper then conducted and shorted the two input pins while the bench's servo held the output at mid-supply. A scratch copy of the case with the four phases fixed at 0 V failed gmin and source stepping in the same way, and with the phases fixed straight it converged by dynamic gmin stepping. The copy now takes s and xb inverted from the delayed sb and x, so all four phases stand straight at the operating point, and the skewed copy is built the same way.

Slow supply ramp started with uic
---------------------------------

A start-up deck with a 1 ms supply ramp, started with uic, was reported to stop 2.06 us into the ramp at slow_cold near 6 mV of supply ("timestep too small", node fp), while the same deck started from the operating point at zero supply settled. The stop was not reproduced here. Scratch copies of the start-up deck at slow_cold ran through 5 us to 1.1 ms with uic in every variant tried: with and without rshunt, with and without the pads on inp and iref, with the bench reference constant or ramped, with the input at 0.2 V, mid-supply and VDD - 0.2 V, with the schematic or the extracted input stage, with the mirror cascodes of f341c70, with trapezoidal integration at reltol 1e-3, and as the bench's own loop on f341c70 with its 10 us case set to 1 ms (``signoff sim signoff/toddle_rail.toml startup --corner slow_cold`` in a worktree of f341c70). The cause of the reported stop is therefore not known. The start-up bench's 1 ms case starts from the operating point at zero supply, which the report found to work, and the datasheet asks the same of a user's slow-ramp deck.

Chopped bench's operating point near a rail on the drawn leaves
---------------------------------------------------------------

With the four leaves drawn, the chopped bench's operating point at VDD - 0.3 V failed dynamic gmin, true gmin and source stepping at tt, and the transient op failed as well (``make chop-parts``, bench_2, on commit fe1102d). The same deck converged by dynamic gmin stepping with the schematic summing stage in place of the drawn one, and by source stepping with only the output stage or only the bias as a schematic, with all three converged points within 0.5 mV of each other at fp and common_s. Neither the cascode-gate rppd's length (600 um to 660 um), nor rshunt, nor itl1 at 400, nor gminfactor, nor a stronger keeper on the pairs' common sources made the point converge by dynamic gmin stepping every time. The point sits where the shifted pair's tail is steered off, with common_s 0.11 V below fp, and the stepping methods reach it or not from one netlist detail to the next. A dc sweep of the input from mid-supply to VDD - 0.3 V converged at every step, and mid-supply alone converged by dynamic gmin stepping. The chopped bench's input now starts at mid-supply and reaches its level at 2 us, before chop rises at 5 us, and the datasheet tells a user's deck near a rail to do the same. The cause at the right depth is the pair's weak common source when its tail is steered off, in the drawn input stage.

Larger folding cascodes for the chopped offset's spread
-------------------------------------------------------

The folding cascodes were taken from 605 um² to 759 um² (174 um by 4.36 um at W/L 40), which cut the chopped offset's spread over 30 samples with the leaves drawn from about 4.0 uV to 3.36 uV (``tools/residual_spread.py``, ``doc/records/chop_parts.rst``). Every row at tt and the loop and step benches at fast_hot passed with the schematic summing stage, but in the sign-off run of commit 32eb0e5, with the summing stage drawn, the loop bench's operating point at VDD - 0.5 V failed every stepping method at fast_hot, so ugb, phase_margin and open_loop_gain had no value there. This is the same weak point as above, which an earlier change of these cascodes met at 806 um². The cascodes are back at 605 um². With that size and the leaves drawn, an in-tree run of the spec rows started on commit fe1102d, whose chopped benches already started their input at mid-supply, measured and met every row at every corner except startup at fast_hot, where the bench's measure found no crossing on the slow ramp (mended in commit f9dfa17). The spread stays near 4 uV. The mirror cascodes keep their 576 um² (from 112 um²), which took their part of the spread from about 3.8 uV to 1.7 uV.

Power-down fault masked on the drawn leaves
-------------------------------------------

In the sign-off run of commit 32eb0e5 the planted fault pd_gn_clamp_missing was no longer caught: with gn's power-down pull removed, pd_leakage read 0.0063 nA at tt and 0.895 nA at fast_hot against 10 nA (``build/signoff/toddle_rail/faults/pd_gn_clamp_missing``). The leakage cases start in power-down, so the floating gn settled where the leakages of the drawn devices put it, low enough to keep the output nmos off. With the mirror cascodes back at 112 um² in a scratch copy it still read only 2.85 nA. A user enters power-down from operation, where gn sits near 0.64 V. The pd bench now has a third leakage case that enters power-down at 5 us with the amplifier running and pulls out to VDD - 0.3 V through 1 kOhm from 20 us. Without the fault it reads 0.056 nA at fast_hot (``signoff sim signoff/toddle_rail.toml pd --corner fast_hot`` on commit e19c86e). With the fault, in a scratch copy of the faulted run's deck, gn stayed at 0.94 V and out drew 1.03 mA.
