Hand model
==========

The hand model predicts what ngspice gives for a sizing of the capacitive-feedback stage, from
device fits that are stored with the project. It is the part of the tool that sizes by
reasoning, and the optimiser and the stretch studies lean on it, so it is held to ngspice on
six sizings of four shapes, whose supply currents differ by more than a factor of six.

Device fits
-----------

``python -m crisp fits`` (``make fits``) sweeps every MOS device of the kit that the block uses
at each of the seven corners, with source and bulk together and the drain 0.6 V from the
source. Each sweep runs through spicelib in a folder of its own with one ngspice thread. The
thin-oxide devices are swept at finger widths of 0.15, 0.4, 1, 3 and 10 um and lengths of 1,
1.6, 4 and 10 um, the thick-oxide ones at 0.3, 0.6, 1, 3 and 10 um by 1, 2, 4 and 10 um. Each
geometry is fitted to the EKV interpolation

``I = Ispec F((kappa (Vg - Vt0) - Vs) / UT)``, with ``F(x) = ln^2(1 + e^(x/2))``

and every voltage taken from the bulk, over ``|V_GS|`` of 0.1 V to 0.6 V for the thin oxide and
0.2 V to 0.7 V for the thick oxide. In weak inversion this is ``I0 e^(kappa Vg/UT)`` with
``I0 = Ispec e^(-kappa Vt0/UT)``. The fit also stores, at inversion levels from 0.01 to 3, the
ratio of the simulated gm/ID to the EKV figure ``(kappa/UT) (1 - e^-sqrt(IC)) / sqrt(IC)``, the
gate capacitance, and the gate current and its slope. The stored gate capacitance is the
model's intrinsic ``cgg`` (gate to source, drain and bulk) plus the overlaps to source and
drain (``cgsol`` and ``cgdol``). Without the overlaps it was 17% short for a 1.4 um by 1.3 um
input device.

The thin-oxide devices are also swept in the drain, from 0 to 0.9 V, at the gate voltage of
each stored inversion level. The fit stores gds/ID at 14 values of ``|V_DS|``, closely spaced near
the knee between 0.05 V and 0.2 V, where gds/ID falls by a decade. In saturation the thin-oxide
NMOS keeps a gds/ID of 0.4 to 0.8 per volt even at 4 um (an Early voltage near 1.5 V), about
ten times the PMOS figure at the same length. The EKV form alone gives only the reverse
current's part of gds, which vanishes a few UT above the knee.

The fits go to ``model/fits.json``, which names the command that wrote it. Nothing else
refits, so a change in the model's own constants shows in the comparison instead of being
absorbed into kappa. A device between the stored geometries is interpolated in log W and log L,
with Ispec taken per square, capacitances and gate currents per um2 and gds/ID as it is. gds/ID
is interpolated in log between the stored drain voltages and levels, and held at the end values
outside them.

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

The figures are from ``model/fits.json`` as written by ``make fits`` with the code of de3e222
(the gate sweep is that of 447836a, so the current fits did not change). The long
thin-oxide PMOS devices show a strong narrow-width effect: the tail (2.8 um by 10 um) carries
5.96 times the bias stack's current, where W/L gives 7 (119.36 nA against 20.04 nA at tt in
``runs/currents/``). The stored Ispec per square carries it, and the model finds the tail
within 1.3% on all six sizings.

``tests/test_model.py`` holds kappa to a slope taken by hand from two points of a gate sweep,
the stored gds/ID to a slope of ln ID taken by hand from two points of a drain sweep (1 um by
4 um NMOS at level 0.1 and 0.3 V), and the stored gate capacitance to the gate's ac current of
a one-device deck at the fit's own bias, within 5%, at a stored geometry and at 1.4 um by
1.3 um in two fingers.

Amplifier
---------

From a sizing and a corner, ``crisp.model.predict`` works through the block in this order.

- The reference diode's gate voltage carries the sizing's reference current (20 nA in the
  sizings here), and every thick-oxide sink on ``ibias`` carries what its fit gives at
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
  ``Csum`` is the four units and the input device's gate capacitance with its overlaps, and
  the feedback factor is ``Cu/Csum``. The unit capacitance is the kit's area figure
  (1.5 fF/um2) times the MIM corner.
- The output carries the 1 pF load and the feedback unit in series with the rest of ``gn``.
- The folded mirror is solved as a small-signal network with ``out`` at ``vref``: the mirror
  gate and the two folding nodes, the EKV gate and source transconductances of the source
  devices and cascodes, the fitted drain conductance of every source device, cascode and input
  device at its own V_DS, and the top sources' cascoded output conductance on the diode node.
  Two figures come out of it. The fold factor is the mirror's output current over the pair's
  differential current with ``out`` held, and the output conductance is the current into
  ``out`` per volt with the pair's currents held, the top side's cascoded conductance added.
- The loop is single-pole: ``T = beta gm f R / (1 + j 2 pi f' R Cout)``, with ``f`` the fold
  factor, ``R`` the output resistance and ``f'`` the frequency. The crossover, the loop gain at
  200 Hz and the closed-loop gain at 200 Hz, ``4 |T/(1 + T)|`` times the roll-off of the
  gate-bias corner ``1/sqrt(1 + (fhp/200 Hz)^2)``, follow from it. The imbalance error is the
  capacitance difference over ``Csum``.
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

``make model-check`` runs ``python -m crisp compare`` on six sizings, each a file that no study
writes.

.. list-table:: Sizings of the comparison
   :header-rows: 1

   * - Sizing
     - Shape
   * - ``stage4_hand``
     - the hand-made sizing of stage4, ``designs/stage4_hand.toml``
   * - ``stage4_front249``
     - the signed-off sizing, trial 249 of the study of the front (optimiser note), written by
       ``python -m crisp optimise --trial 249``: pair 1.42 um by 2.845 um a finger, bottom mirror
       0.45 um by 10 um
   * - ``stage4_trial194``
     - trial 194 of the optimiser's study (``designs/stage4_optimised.toml``): pair 1.29 um by
       2.275 um a finger, top sources at a ninth of their cascode's W/L share of the current,
       bottom mirror 0.555 um by 5 um under a 9.56 um by 4 um cascode
   * - ``stage4_trial85``
     - trial 85 of the same study, its feasible trial with the largest tail: pair 0.835 um by
       2.89 um a finger, bias sink at 46% of the reference, tail 7.47 um by 10 um
   * - ``stage4_low``, ``stage4_high``
     - the hand-made sizing with the bias sink at a quarter and 2.5 times the reference

``runs/model/trial_sizing.py`` writes the two trials from the study's log onto the hand-made
sizing, as the optimiser builds a candidate, and a test holds the committed files to it. For
each sizing the comparison runs the op bench with probes on the stacks and the pair, the ac
bench, the loop bench, and the gate_bias bench without its transient, on the schematic at tt,
and holds nine figures to 15%: the supply current, gm of ``xpair_n``, the loop crossover, the
loop gain at 200 Hz and the voltage across the source device of each of the five self-biased
stacks. The other figures are reported beside them and hold nothing; the closed-loop gain at
200 Hz is reported in percent of the ideal gain of 4. The last line is ``MODEL CHECK PASS`` or
``MODEL CHECK FAIL``, and ``make test`` runs it.

A held figure that analysis shows the model cannot reach on one sizing may stand in
``runs/model/listed_misses.toml`` with its cause. The comparison prints it and leaves it out of
its verdict, and fails once the figure comes back within 15%, until it is taken off the list.
The supply current, gm and the stack voltages can never be listed, so the planted fault of the
doubled UT is always judged on them, and at least three sizings must hold the supply current,
gm and the crossover with nothing listed. The list is empty at 45290b1, and
``crisp:model:listed_misses`` stands in ``signoff/pending`` only while it holds an entry.

The table is the run recorded in ``runs/model/comparison.csv`` and ``runs/model/comparison.txt``
(``python -m crisp compare --csv runs/model/comparison.csv`` at 45290b1, the build folders
named in its last column). Each cell gives the model, ngspice and the difference.

.. list-table:: Held figures at tt, model against ngspice
   :header-rows: 1

   * - Figure
     - stage4_hand
     - stage4_front249
     - stage4_trial194
     - stage4_trial85
     - stage4_low
     - stage4_high
   * - supply current (nA)
     - 243.3 / 242.8, +0.2%
     - 169.1 / 169.6, -0.3%
     - 131.8 / 131.9, -0.0%
     - 190.7 / 191.2, -0.2%
     - 86.36 / 86.91, -0.6%
     - 554.6 / 551.2, +0.6%
   * - gm of an input device (uS)
     - 1.724 / 1.735, -0.7%
     - 1.432 / 1.437, -0.4%
     - 1.045 / 1.048, -0.3%
     - 1.546 / 1.554, -0.6%
     - 0.4401 / 0.446, -1.3%
     - 3.846 / 3.864, -0.5%
   * - loop crossover (kHz)
     - 30.2 / 30.11, +0.3%
     - 24.23 / 24.28, -0.2%
     - 16.59 / 16.58, +0.0%
     - 25.21 / 25.23, -0.1%
     - 7.609 / 7.646, -0.5%
     - 67.69 / 67.5, +0.3%
   * - loop gain at 200 Hz
     - 129 / 126.3, +2.1%
     - 119.8 / 119.6, +0.2%
     - 82.23 / 81.84, +0.5%
     - 122.9 / 121.8, +0.9%
     - 37.56 / 37.65, -0.2%
     - 193.5 / 184, +5.2%
   * - bias stack source V_DS (mV)
     - 111.6 / 105.1, +6.2%
     - 103.3 / 96.36, +7.3%
     - 93.32 / 85.8, +8.8%
     - 96.29 / 88.89, +8.3%
     - 89.08 / 81.7, +9.0%
     - 140.9 / 136.6, +3.1%
   * - top source V_DS, ``a`` side (mV)
     - 111.7 / 105.5, +5.9%
     - 158.3 / 147.2, +7.6%
     - 113.8 / 103.7, +9.8%
     - 92.23 / 84.75, +8.8%
     - 89.17 / 81.85, +8.9%
     - 141.1 / 137.2, +2.8%
   * - top source V_DS, ``b`` side (mV)
     - 111.7 / 105.3, +6.2%
     - 158.3 / 147.1, +7.7%
     - 113.8 / 103.6, +9.9%
     - 92.23 / 84.62, +9.0%
     - 89.17 / 81.74, +9.1%
     - 141.1 / 136.8, +3.1%
   * - bottom source V_DS, ``a`` side (mV)
     - 115.7 / 108.3, +6.8%
     - 165.3 / 154.5, +7.0%
     - 192.6 / 178, +8.2%
     - 187.1 / 176.2, +6.2%
     - 103.5 / 96.54, +7.2%
     - 130.8 / 123.7, +5.7%
   * - bottom source V_DS, ``b`` side (mV)
     - 115.7 / 116.3, -0.5%
     - 165.3 / 162.2, +1.9%
     - 192.6 / 191.7, +0.5%
     - 187.1 / 186.8, +0.2%
     - 103.5 / 106.3, -2.7%
     - 130.8 / 130.8, -0.0%

Every held figure is within 15%, the worst at 9.9% (top stack of trial 194). The model puts the
same drop on both bottom stacks, while ngspice gives the ``b`` side 7 to 14 mV more, because its
cascode's drain is ``out`` and the ``a`` side's is the diode. The model's closed-loop gain at
200 Hz is within 0.06% of 4 of the ac bench's on every sizing (99.48% of 4 against 99.50% on
the hand-made sizing), so its gain error of 0.5% at tt follows the loop gain and the gate-bias
corner as the bench does.

.. list-table:: Reported figures at tt for stage4_hand, model against ngspice
   :header-rows: 1

   * - Figure
     - Model
     - ngspice
     - Difference
   * - closed-loop gain at 200 Hz (% of 4)
     - 99.48
     - 99.5
     - -0.0%
   * - tail current (nA)
     - 120.3
     - 119.4
     - +0.8%
   * - top source current (nA)
     - 32.69
     - 32.77
     - -0.3%
   * - unit capacitance (pF)
     - 1.442
     - 1.446
     - -0.3%
   * - element conductance (pS)
     - 87.7
     - 87.96
     - -0.3%
   * - low-frequency corner (Hz)
     - 9.683
     - 9.678
     - +0.1%
   * - DC feedback factor of the gate bias
     - 0.9587
     - 0.9864
     - -2.8%
   * - net gate current of ``xpair_n`` (pA)
     - 0.1562
     - 0.002623
     - a factor of 60

The DC feedback factor is low by 1% to 13%, most on the signed-off sizing, because the stored gate slope,
taken with the drain 0.6 V from the source, is larger than the slope that the gate_bias bench
implies at the pair's own bias.

The net gate current misses on every sizing, by a factor of 60 at tt on the hand-made sizing
and by factors of 0.33 to 2.3 on the others. It is the difference of the tunnelling currents
from the gate to the source side and to the drain side, which nearly cancel at the pair's own
bias in the block (2.6 fA), while the fits take it with the drain 0.6 V from the source. The
model's gate current, and the gate-bias drop and shot noise built on it, are not to be trusted
until the fits carry the gate current at the pair's own drain voltage.

Crossover of the optimiser's sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the drain fits the model put the crossover of trial 194 at 19.55 kHz against 16.58 kHz
from the loop bench, 17.9% high, while the supply current, gm and the stack voltages held. The
fold probe of the loop bench (``runs/model/fold_probe.py``, with sensing sources on every drain
of the folded mirror) traced it to the fold factor: 0.833 in ngspice against the model's 0.980
then, flat from 1 kHz to 100 kHz, so no capacitance is involved. The output side's source
device passed only 0.69 of the diode side's signal current. Its cascode carries 3.6 nA against
43.5 nA in the source device, so the cascode's source conductance (0.13 uS) is small and the
output-side folding node swings about twelve times the pair's signal current over a
microsiemens. The source device's drain conductance at that node was 24.6 nS in ngspice (an
op-point probe), where the EKV form gave about 1 nS at its 190 mV V_DS, and it takes a third of
the signal. With the fitted drain conductance the model's fold factor is 0.8323 against 0.8332,
0.9178 against 0.9174 on the hand-made sizing, 0.8572 against 0.8548 on trial 85 and 0.8912
against 0.9001 on the signed-off sizing (``runs/model/fold_probe.txt``), and the crossover of trial 194 is within 0.1%.

Fault
~~~~~

The planted fault ``thermal_voltage_doubled`` doubles the model's ``UT``. In a patched copy at
de3e222 ``make model-check`` printed ``MODEL CHECK FAIL: 40 of 45 held figures outside 15%``.
gm falls to about half and every stack voltage grows to about twice, while the supply currents
stay within 15%, because the mirrors take their gate voltages from the same fits. signoff
plants it as a fault with ``make model-check`` as its command.

Other figures
-------------

These figures are computed and have no ngspice figure in the comparison. Each is checked in
``tests/test_model.py`` against a hand calculation or a second simulation.

.. list-table:: stage4_hand at tt
   :header-rows: 1

   * - Figure
     - Model
     - Checked against
   * - feedback factor ``Cu/Csum``
     - 0.2497 (gate capacitance 8.0 fF)
     - hand figure, and 0.2497 from ``v(gn)/v(fb)`` in the fold probe
   * - fold factor
     - 0.918
     - the closed form without cascode drain conductance, and 0.917 in the fold probe
   * - output conductance
     - 1.59 nS
     - the hand formula of the cascoded output, and the loop gain at 200 Hz in the comparison
   * - gain error from the loop gain at 200 Hz
     - 0.40%
     - ``1/(2T^2)`` at T = 100 and -90 degrees, and the ac bench's gain in the comparison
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
