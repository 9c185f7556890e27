Hand model
==========

The hand model predicts what ngspice gives for a sizing of the capacitive-feedback stage, from
device fits that are stored with the project. It is the part of the tool that sizes by
reasoning, and the optimiser and the stretch studies lean on it, so it is held to ngspice on
three sizings whose supply currents differ by more than a factor of two.

Device fits
-----------

``python -m crisp fits`` (``make fits``) sweeps every MOS device of the kit that the block uses
at each of the seven corners, with source and bulk together and the drain 0.6 V from the
source. Each sweep runs through spicelib in a folder of its own with one ngspice thread. The
thin-oxide devices are swept at finger widths of 0.15, 0.4, 1, 3 and 10 um and lengths of 1,
1.6, 4 and 10 um, the thick-oxide ones at 0.3, 0.6, 1, 3 and 10 um by 1, 2, 4 and 10 um. Each
geometry is fitted to the EKV interpolation

``I = Ispec F((kappa (Vg - Vt0) - Vs) / UT)``, with ``F(x) = ln^2(1 + e^(x/2))``

and every voltage taken from the bulk, over |V_GS| of 0.1 V to 0.6 V for the thin oxide and
0.2 V to 0.7 V for the thick oxide. In weak inversion this is ``I0 e^(kappa Vg/UT)`` with
``I0 = Ispec e^(-kappa Vt0/UT)``. The fit also stores, at inversion levels from 0.01 to 3, the
ratio of the simulated gm/ID to the EKV figure ``(kappa/UT) (1 - e^-sqrt(IC)) / sqrt(IC)``, the
gate capacitance ``cgg`` (gate to source, drain and bulk together), and the gate current and
its slope.

The fits go to ``model/fits.json``, which names the command that wrote it. Nothing else
refits, so a change in the model's own constants shows in the comparison instead of being
absorbed into kappa. A device between the stored geometries is interpolated in log W and log L,
with Ispec taken per square and capacitances and gate currents per um2.

.. list-table:: Worst rms error of ln(I) over the fitted span, over every geometry
   :header-rows: 1

   * - Device
     - tt
     - worst corner
   * - ``sg13_lv_nmos``
     - 0.015
     - 0.043 (ss_cold)
   * - ``sg13_lv_pmos``
     - 0.043
     - 0.064 (ss_cold)
   * - ``sg13_hv_nmos``
     - 0.057
     - 0.072 (ff_cold)
   * - ``sg13_hv_pmos``
     - 0.041
     - 0.051 (ff_cold)

The figures are from ``model/fits.json`` as written by ``make fits`` at 447836a. The long
thin-oxide PMOS devices show a strong narrow-width effect: the tail (2.8 um by 10 um) carries
5.96 times the bias stack's current, where W/L gives 7 (119.36 nA against 20.04 nA at tt in
``runs/currents/``). The stored Ispec per square carries it, and the model finds the tail
within 1.3% on all three sizings.

Amplifier
---------

From a sizing and a corner, ``crisp.model.predict`` works through the block in this order.

- The reference diode's gate voltage carries the sizing's reference current (20 nA in the
  three sizings here), and every thick-oxide sink on ``ibias`` carries what its fit gives at
  that gate.
- The PMOS bias stack is solved for its gate voltage with both devices carrying the bias current,
  the source device taken with its drain term at its own V_DS. The top sources are solved at
  that gate, and the tail is taken saturated at it.
- The input pair carries half the tail current each, and its gm is ``kappa I/UT``, with the
  model's own ``UT = kT/q``, times the EKV factor at the pair's inversion level and the stored
  gm/ID ratio.
- The bottom mirror is solved for its gate voltage with the source device carrying the pair's
  and the top source's current and the cascode the top source's. The voltage across each
  self-biased stack's source device follows. Far in weak inversion it comes to
  ``UT ln(1 + k Ics/Icasc)``, the form of the design review, finding 11.
- The gate divider is the reference paper's equation 2 (Section 3.2) with no stored charge:
  ``Csum`` is the four units and the input device's ``cgg`` (its gate-to-source, drain and bulk
  capacitances), and the feedback factor is ``Cu/Csum``. The unit capacitance is the kit's area
  figure (1.5 fF/um2) times the MIM corner.
- The output carries the 1 pF load and the feedback unit in series with the rest of ``gn``.
- The loop crossover is ``beta gm f / (2 pi Cout)``, where ``f`` is the fold factor. The
  self-biased source device of the output side sits only a few UT above its drain, so its drain
  conductance takes part of the current that the folding node asks of the cascode, and only
  about 92% of the pair's differential current reaches ``out`` at tt. Without ``f`` the
  crossover came out 9% to 15% high on the three sizings. A probe of the loop bench with
  sensing sources in the folded mirror (``runs/model/fold_probe.py``) gives 0.917 at 30 kHz
  against the model's 0.922, with the output side's source device passing 0.839 of the diode
  side's signal current.
- The gain error at 200 Hz is taken from the loop gain of an integrator, ``fc/200 Hz``, and the
  imbalance error is the capacitance difference over ``Csum``.
- Each pseudo-resistor sits at V_DS = 0 with its well on the common node, at the replica's
  source-gate voltage less the offset between the matched follower and level shifter (2.9 mV at
  tt, from their currents). Its conductance is ``Ispec F'/UT``, and the two are in series. The
  corner is ``g/(2 pi Cu)``, and the DC feedback factor of the gate bias is
  ``g/(g + |dIg/dVg|)``, with the gate slope of the input device from the fits.
- The closed loop refers a current ``i`` into either gate to the input as
  ``i/(2 pi f 4 Cu)`` at every frequency, because below the gate-bias corner the signal gain falls
  with the noise gain. The element's noise (``4kTg``) and the gate current's shot noise
  (``2q|Ig|``) on both gates are integrated over 1 Hz to 10 kHz on that basis.

Comparison with ngspice
-----------------------

``make model-check`` runs ``python -m crisp compare`` on ``designs/stage4.toml`` and two
sizings under ``runs/model/`` that differ from it only in the bias sink: a quarter of the
reference current (``stage4_low``) and 2.5 times it (``stage4_high``). Every PMOS mirror, and
so the pair and both cascode stacks, follows. For each it runs the op bench with probes on the
stacks and the pair, the loop bench, and the gate_bias bench without its transient, on the
schematic at tt, and holds eight figures to 15%: the supply current, gm of ``xpair_n``, the
loop crossover and the voltage across the source device of each of the five self-biased stacks.
The other figures are reported beside them and hold nothing. The last line is
``MODEL CHECK PASS`` or ``MODEL CHECK FAIL``, and ``make test`` runs it.

The table is the run recorded in ``runs/model/comparison.csv`` and ``runs/model/comparison.txt``
(``python -m crisp compare --csv runs/model/comparison.csv`` at dd5f978, the build folders
named in its last column).

.. list-table:: Held figures at tt, model against ngspice
   :header-rows: 1

   * - Figure
     - stage4
     - stage4_low
     - stage4_high
   * - supply current (nA)
     - 243.3 / 242.7, +0.2%
     - 86.4 / 86.9, -0.6%
     - 554.6 / 551.2, +0.6%
   * - gm of an input device (uS)
     - 1.724 / 1.735, -0.7%
     - 0.440 / 0.446, -1.3%
     - 3.846 / 3.864, -0.5%
   * - loop crossover (kHz)
     - 30.3 / 30.1, +0.8%
     - 7.77 / 7.65, +1.6%
     - 67.5 / 67.5, 0.0%
   * - bias stack source V_DS (mV)
     - 111.6 / 105.1, +6.2%
     - 89.1 / 81.7, +9.0%
     - 140.9 / 136.6, +3.1%
   * - top source V_DS, ``b`` side (mV)
     - 111.7 / 105.3, +6.1%
     - 89.2 / 81.7, +9.1%
     - 141.1 / 136.9, +3.1%
   * - bottom source V_DS, ``a`` side (mV)
     - 115.7 / 108.3, +6.8%
     - 103.5 / 96.5, +7.2%
     - 130.8 / 123.7, +5.7%
   * - bottom source V_DS, ``b`` side (mV)
     - 115.7 / 116.3, -0.5%
     - 103.5 / 106.3, -2.7%
     - 130.8 / 130.8, 0.0%

Every held figure is within 15%, the worst at 9.1%. The top ``a`` side follows the ``b`` side
within 0.2 mV and is in the CSV file. The model puts the same drop on both bottom stacks, while
ngspice gives the ``b`` side 8 mV more, because its cascode's drain is ``out`` and the ``a``
side's is the diode.

.. list-table:: Reported figures at tt for stage4, model against ngspice
   :header-rows: 1

   * - Figure
     - Model
     - ngspice
     - Difference
   * - tail current (nA)
     - 120.3
     - 119.4
     - +0.8%
   * - unit capacitance (pF)
     - 1.4415
     - 1.4465
     - -0.3%
   * - element conductance (pS)
     - 87.7
     - 88.0
     - -0.3%
   * - low-frequency corner (Hz)
     - 9.68
     - 9.68
     - +0.05%
   * - DC feedback factor of the gate bias
     - 0.959
     - 0.986
     - -2.8%
   * - loop gain at 200 Hz
     - 151.7
     - 126.3
     - +20%
   * - net gate current of ``xpair_n`` (pA)
     - 0.156
     - 0.0026
     - a factor of 60

The loop gain at 200 Hz misses by 3% to 83% over the three sizings, and most on
``stage4_high``. The model has no output resistance, so it takes the loop as an integrator. The
loop bench's figures at tt (126.3 at 200 Hz, crossover at 30.1 kHz) fit a single-pole loop with
its pole near 130 Hz and a DC gain near 230, so at 200 Hz the loop is not yet an integrator. The
gain error the model gives from it (2e-5 at tt) is therefore a lower bound: with the loop's
phase near -57 degrees at 200 Hz, that single-pole loop gives about 0.4%. The DC feedback factor is
low by 1% to 5% because the stored gate slope, taken with the drain 0.6 V from the source, is
about three times the slope the gate_bias bench implies at the pair's own bias.

The net gate current misses on all three sizings, by a factor of 60 at tt on ``stage4``, and
by factors of 0.33 and 2.3 on the other two. It is the difference of the tunnelling currents
from the gate to the source side and to the drain side, which nearly cancel at the pair's own
bias in the block (2.6 fA), while the fits take it with the drain 0.6 V from the source. The
model's gate current, and the gate-bias drop and shot noise built on it, are not to be trusted
until the fits carry the gate current at the pair's own drain voltage.

The optimiser's sizing (``designs/stage4_optimised.toml``) lies outside the three sizings of the
comparison: its top sources carry 3.6 nA against 33 nA. On it the model's crossover is 19.55 kHz
against 16.58 kHz from the loop bench at tt, 17.9% high, while the supply current, gm and the
stack voltages hold within 9.9%. The fold factor takes no account of a cascode that carries a
tenth of the source device's current, which is the likely cause, but it was not probed. An
expected-failure test runs the comparison on that sizing and stands until the model holds it.

The planted fault ``thermal_voltage_doubled`` doubles the model's ``UT``. Run in a patched copy
at 447836a, ``make model-check`` printed ``MODEL CHECK FAIL: 21 of 24 held
figures outside 15%``. gm falls to about half and every stack voltage grows to about twice, while
the three supply currents stay within 15%, because the mirrors take their gate voltages from
the same fits. signoff plants it as a fault with ``make model-check`` as its command, and
caught it in the signoff run of ``CI=true bash .ci/run`` on a fresh clone of c87300d (SIGNOFF
PASS, 8 of 8 faults).

Other figures
-------------

These figures are computed and have no ngspice figure in the comparison. Each is checked in
``tests/test_model.py`` against a hand calculation or a second simulation.

.. list-table:: stage4 at tt
   :header-rows: 1

   * - Figure
     - Model
     - Checked against
   * - feedback factor ``Cu/Csum``
     - 0.2497 (``cgg`` 6.1 fF)
     - hand figure, and 0.2497 from ``v(gn)/v(fb)`` in the fold probe
   * - fold factor
     - 0.922
     - hand formula far in weak inversion, and 0.917 in the fold probe
   * - gain error from the loop gain at 200 Hz
     - 2.2e-5
     - ``1/(2T^2)`` at T = 100
   * - gain error of 5 fF more on ``gn``
     - 0.087%
     - hand figure
   * - gate current of an input device
     - 0.156 pA
     - the op bench's ``ige`` of ``xpair_n`` in the comparison, 2.6 fA: a listed miss
   * - element noise, both gates, input-referred
     - 47.1 uVrms
     - the noise split of the review probes at tt (runs/review3), 45.3 uVrms, +3.9%
   * - gate-current shot noise, both gates, input-referred
     - 8.7 uVrms
     - the same noise split, 19.2 uVrms: a listed miss

The gate-current noise misses by a factor of 2.2 at tt and 2.4 at ff_hot (16.9 uVrms against
41.3 uVrms). The fits hold the drain 0.6 V below the source, where the gate of the input device
sits 0.25 V above its drain, while in the block it sits about 0.48 V above it, and the gate-drain
tunnelling grows fast with that voltage. The test stands as an expected failure until the fits
carry the gate current at the pair's own drain voltage.

Four-stage cascade
------------------

In the programmable-gain chain of the reference paper (Section 2), four gain-4 stages with equal
and independent input noise give the first stage ``G^8 / (G^8 + G^6 + G^4 + G^2)`` of the output
noise power. Its share of the output rms noise is the square root,
``sqrt((1 - 1/16)/(1 - 1/16^4))``, which is 96.8%. ``crisp.model.first_stage_share`` sums the
stages and the test holds it to the closed form.
