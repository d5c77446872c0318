Model of errors and noise
=========================

The model describes the input stage by a handful of parameters that are fitted, at each corner and in each mismatch sample, to block simulations of the netlist that signoff gives the bench. In the models configuration that is the drawn input stage's extracted netlist. The model lives in ``toddle_rail/model.py`` and its fits and block runs in ``benches/model.py``. The symbols below are the ones the code uses.

Transconductance
----------------

Both pairs work in weak inversion with the body tied to the common source. The gm/I of a pair device carrying a current I follows the EKV interpolation

.. math::

   \frac{g_m}{I} = \frac{2}{n U_T \left(1 + \sqrt{1 + 4 I / I_{spec}}\right)} \left(1 + b\,V_{cm}\right)

with slope factor n, specific current I_spec, thermal voltage U_T = kT/q and body term b, the relative change of gm/I per volt that the pair's source moves with the common mode. The body term reads zero while the body sits on the source. A pair with current I_P has a differential transconductance gm_P = (gm/I)(I_P/2) · I_P/2.

The steer hands the tail from the shifted pair to the direct pair along a logistic curve, and each common source also carries its keeper current I_K:

.. math::

   s(V_{cm}) = \frac{1}{1 + e^{(V_{cm} - V_h)/V_w}}, \qquad
   I_T(V_{cm}) = I_{T0} \left(1 + k_T (V_{cm} - V_h)\right)

.. math::

   I_S = s I_T + I_K, \qquad I_D = (1 - s) I_T + I_K

The shifted pair sees the input through the followers, whose small-signal gain is A_F(V_cm) = A_0 + A_1 V_cm over the range where the shifted pair conducts. The input stage's transconductance is then

.. math::

   G_m(V_{cm}) = A_F(V_{cm})\, g_{m,S}(I_S) + g_{m,D}(I_D)

Offset and trim
---------------

Each side has its own input-referred offset, V_S for the followers and the shifted pair and V_D for the direct pair, which moves with common mode by a slope c_S or c_D. The slopes are a property of each mismatch sample. In sample 167 of the offset Monte Carlo the input stage's own offset falls by 0.28 mV a volt across the shifted pair's region and by 0.40 mV a volt across the direct pair's, and the whole amplifier's untrimmed offset follows it within 13 uV, so the slopes belong to the input stage. The sides add in proportion to their parts of Gm, w_S = A_F g_mS / Gm and w_D = g_mD / Gm. Each DAC adds u · k · I_X to the folding nodes' difference current, where k is its signed step count and I_X the tail current of its own pair, so one step moves the input offset by u · I_X / Gm:

.. math::

   V_{os}(V_{cm}) = w_S (V_S + c_S V_{cm}) + w_D (V_D + c_D V_{cm})
                  + \frac{u_S k_S (I_S - I_K) + u_D k_D (I_D - I_K)}{G_m}

In weak inversion one step is about 2 u n U_T, 0.3 mV at tt for u = 0.45%, whatever the tail share. The production trim measures the untrimmed offset on the transistor bench at VSS + 0.3 V and VDD - 0.3 V, where one pair acts alone. The model turns the two readings into V_S and V_D, with the slopes of the same sample, and solves the step counts that null the offset at both points. Every pair of codes within three steps of those is then tried on the model, and the pair with the smallest predicted worst offset over common mode is kept, so an offset that moves across a pair's region is centred on zero instead of nulled at one end. Codes are clamped to ±15 steps. The offset bench applies the codes to the transistors and prints both the measured and the predicted worst trimmed offset, and the largest difference between the two curves.

Noise
-----

The model gives the input noise density at 10 kHz from each block's noise current at the folding nodes:

.. math::

   i_n^2 = (A_F g_{mS})^2 v_F^2 + T_S \frac{I_S}{I_{S0}} + F_S \left(\frac{I_S}{I_{S0}}\right)^2
         + T_D \frac{I_D}{I_{D0}} + F_D \left(\frac{I_D}{I_{D0}}\right)^2 + i_R^2, \qquad
   v_n = \frac{i_n}{G_m}

v_F² is the followers' noise at the shifted pair's gates. T and F are the thermal and flicker noise currents of each pair at its reference current I_0, where it acts alone. Thermal noise follows the current in weak inversion and flicker noise its square. i_R² covers every other device of the amplifier and the bench's load, blended between its values near the two rails by the tail share.

Block runs
----------

The model bench runs these simulations at the corner, in the corner's mismatch sample.

.. list-table::
   :header-rows: 1

   * - Block run
     - Parameters
   * - input stage and bias, dc sweep of common mode from 0 V to VDD in 10 mV, folding nodes held at the amplifier's mean folding voltage
     - V_h, V_w, I_T0, k_T, I_K, A_0, A_1
   * - the same sweep with 1 mV across the inputs, and with each DAC at 8 steps
     - the polarity of Gm, u_S, u_D, and c_S and c_D from the input stage's own offset (the folding nodes' difference current over the signed dc Gm) where each pair acts alone
   * - each pair's device alone, body on source, drain 0.5 V above the source, gate swept at source 0 V and VDD - 0.8 V
     - n and I_spec from gm/I at a quarter, half and the whole tail, b from the two source levels
   * - .noise of the amplifier as a follower at 10 kHz and 100 kHz, at 0.1 V, VDD - 0.1 V and the handover's middle, contributors grouped by block
     - v_F², T_S, F_S, T_D, F_D, i_R²

The pair devices are taken from the netlist by their connections, so the extracted device with its own junction areas is the one fitted. The third noise point is not used in the fit and checks the noise model.

The bench compares the model's Gm with the input stage's short-circuit Gm from the same sweep as the gm bench (closed-loop dc point at each level, folding nodes held, differential drive at 1 kHz) and prints the worst difference over common mode from VSS to VDD as ``model.gm_error_pct``. The row model_agreement holds it at 2%. It also prints every fitted parameter, so a change of the circuit shows in them, and the project row dac_unit holds each fitted DAC unit within 10% of 0.45% of its own pair's tail.
