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
