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
