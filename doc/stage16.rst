stage16
=======

``stage16`` is the gain-of-16 retarget of ``stage4``: the same capacitive-feedback folded
cascode, with sixteen ``cap_cmim`` units on each gate. Its sizing is ``designs/stage16.toml``.
The tool emits its netlist, its benches, its layout and its signoff configuration from the code
that emits stage4's, with the block name and the unit count taken from the sizing. The layout
is described in the stage16 layout note.

Every binding row is met on the netlist extracted from the layout at all seven corners, with the
offset over 40 mismatch samples a corner and the gain and supply current over the same samples
(signoff run at cdf11c0, recorded in ``runs/stage16/signoff/``, SIGNOFF PASS). Of the stretch rows, supply
rejection is met, and input noise and area are missed. A draw of 300 samples of a seed that
signoff never takes finds gain samples under the gain row's limit at ff_cold (see `Mismatch
draw`_).

Specification
-------------

The limits are the locked ``stage16`` limits: gain 15.68 to 16.32 V/V at 200 Hz, and every
other row as for stage4 (supply current at most 350 nA, bandwidth at least 10 kHz, phase margin
at least 55 degrees, THD at most 1% at 0.7 Vpp out, output offset within 20 mV as the mean and
3 sigma of 40 samples). The project adds, as for stage4, the gain and the supply current of
every mismatch sample at every corner, and the settling of ``out``, ``gp`` and ``gn`` under the
THD drive.

Circuit
-------

``in`` drives all sixteen units on ``gp``. ``fb`` drives one unit on ``gn`` and fifteen go to
``vss``. Both gates carry sixteen units and the same pair device, so the gate capacitance and
the pseudo-resistors load both alike and the ideal gain is 16 whatever their size. The
feedback factor at 200 Hz is one unit over the sixteen on ``gn`` and the pair's gate, 0.0624
by the hand model.

The bottom plate of every unit faces the gate (``gate_plate = "bottom"``, see `The plate on the
gate`_). The devices are stage4's but for these:

.. list-table:: Devices that differ from stage4
   :header-rows: 1

   * - Role
     - stage4
     - stage16
     - Why
   * - unit capacitor
     - 31 um by 31 um, top plate on the gate
     - 16 um by 16 um, bottom plate on the gate
     - load on ``out`` and gate-bias corner; simulation
   * - tail
     - 2.8 / 10
     - 3.9 / 10
     - crossover with a feedback factor of 1/16
   * - input pair
     - 2 / 1, two fingers
     - 1.4 / 1.3, two fingers
     - gate leakage, see `Offset`_
   * - bottom source, bottom cascode
     - 1 / 5, 5.6 / 4
     - 2 / 10, 30 / 10 in three fingers
     - the amplifier's gain at 200 Hz, see `Gain`_
   * - follower and level shifter
     - 0.15 / 10
     - 0.15 / 2
     - less gate leakage on the common node
   * - replica sink
     - 1.4 / 10
     - 0.45 / 10
     - element conductance for the smaller unit
   * - pseudo-resistor
     - 0.6 / 2
     - 0.3 / 1
     - element conductance for the smaller unit

Widths and lengths are in um, the width over all fingers.

Sizing
------

The hand model set the direction: with sixteen units on a gate the crossover is
``gm / (2 pi C_load) / 16``, where ``C_load`` is the 1 pF load and the feedback unit in series
with the other fifteen. With stage4's devices and sixteen units, the model put the crossover at
5.3 to 8.2 kHz with stage4's 31 um unit and at 10.4 to 17.7 kHz with a 10 um unit, and the
gate-bias corner ``fhp = G / (2 pi Cu)`` at 54 to 75 Hz on a 12 um unit
(``runs/stage16/model.py``, output ``runs/stage16/model_first_look.txt``). The unit is therefore
small, the element's conductance lower, and the tail wider. The first cut below came from
that and from schematic runs at single corners that are not kept (the lengths of the bottom
cascode, the follower and the pseudo-resistor among them). It and the steps from it were judged
by signoff sim on the schematic, the op and ac benches over 40 mismatch samples at every
corner (``runs/stage16/steps.sh``, output ``runs/stage16/steps.txt``, clone of df0371b):

.. list-table:: Sizing steps, worst corner of each row (ff_hot but where named)
   :header-rows: 1

   * - Step
     - Supply (nA)
     - Gain (V/V)
     - Gain, every sample (V/V)
     - Bandwidth (kHz)
     - Offset (mV)
   * - first cut: 14 um unit, tail 3.6 / 10, replica sink 0.35 / 10, pair 1 / 1, bottom cascode 11.2 / 8
     - 290.5 (ss_hot)
     - 15.681
     - 15.652, missed
     - 10.98
     - -19.86
   * - 16 um unit, replica sink 0.45 / 10, tail 3.9 / 10
     - 303.7 (ss_hot)
     - 15.698
     - 15.669, missed
     - 11.03
     - -16.87
   * - bottom cascode 30 / 10 in three fingers
     - 303.7 (ss_hot)
     - 15.813
     - 15.763 (ff_cold)
     - 11.49
     - -17.12
   * - pair 1.4 / 1.3: ``designs/stage16.toml``
     - 303.7 (ss_hot)
     - 15.815
     - 15.764 (ff_cold)
     - 11.62
     - -17.87
   * - the same with a 12 um unit, replica sink 0.34 / 10
     - 303.5 (ss_hot)
     - 15.787
     - 15.722
     - 13.04
     - -21.00, missed
   * - the same with a 20 um unit, replica sink 0.56 / 10
     - 303.9 (ss_hot)
     - 15.825
     - 15.767 (ff_cold)
     - 10.20
     - -15.70

The first cut met every row on the nominal schematic but held the gain only 0.001 V/V inside its
limit, and the gain of the worst mismatch sample missed it by 0.028 V/V. The first step bought offset margin with a
larger unit and a more conductive element; the second bought the gain (see `Gain`_).

The unit
~~~~~~~~

A smaller unit loads ``out`` less, so the same pair current gives more bandwidth, and takes less
area. A larger unit lets the element be more conductive for the same ``fhp``, which shrinks the
gate drops that leakage makes at ff_hot and their spread over mismatch, and lowers the noise of
the element referred to the input. The last two steps above show the trade with the other devices held and the
element scaled with the unit: from 12 um to 20 um the bandwidth at ff_hot falls from 13.0 to
10.2 kHz and the offset from -21.0 to -15.7 mV. The 16 um unit keeps 1.6 kHz and 2.1 mV from
the two limits. The 32 units of stage16 cover 8,192 um2 of MIM against stage4's 7,688 um2 for 8 units.

Gain
~~~~

The gain at 200 Hz is 16 over ``1 + 1/T``, with ``T`` the loop gain there, times the roll-off of
the gate-bias corner, ``1 / sqrt(1 + (fhp / 200 Hz)^2)``. The loop gain at 200 Hz is not the
integrator of a stage with a pole far below 200 Hz: its phase is -61 to -70 degrees
(``runs/stage16/loop_phase.sh``, output ``runs/stage16/loop_phase.txt``), so the amplifier's
own pole lies near 100 Hz and the real part of ``1/T``, about 16 over the amplifier's gain at
DC, lowers the gain at first order. By hand at ff_hot: ``T`` = 48.78 at -64.17 degrees gives
``|1 + 1/T|`` = 1.00910, so 15.856, and ``fhp`` = 14.59 Hz takes 0.27% more: 15.814 V/V,
against 15.815 V/V from the ac bench. At tt: 62.69 at -65.34 degrees and 10.95 Hz give
15.869 V/V, against 15.870 V/V. The output resistance of the bottom side sets the
amplifier's gain at DC; a bottom cascode of 30 / 10 in place of 11.2 / 8 raised the gain at
ff_hot from 15.70 to 15.81 V/V (steps above). On the committed sizing, a top cascode of 5.6 / 4 left it at
15.814 V/V and a pair 2 um long at 15.806 V/V (``runs/stage16/steps.sh probes``, output
``runs/stage16/probes.txt``).

Offset
~~~~~~

The output offset is the pair's and mirrors' mismatch plus the difference of the two gate
drops, each the leakage into a gate node over the element's conductance. At ff_hot the drops
are -8.4 mV on ``gp`` and 3.7 mV on ``gn`` (run at df0371b) and their spread over mismatch sets
the row there: -17.87 mV against -20 mV. The drop on ``gp`` is +2.9 mV at tt and -8.4 mV at
ff_hot, consistent with two leakages of the pair's gate with opposite signs: the overlap with the drain pulls the gate
down, in proportion to W, and the tunnelling from the channel pulls it up, in proportion to
W L. No bench separates the two. In place of the 1.4 um by 1.3 um pair, a 2 um by
2 um pair missed the offset row at -23.5 mV at sf_cold and a 1.4 um by 2 um pair at -21.3 mV
(probes above), and the 1 um by 1 um pair of the earlier steps came to -17.1 mV. The
1.4 um by 1.3 um pair was kept for its larger gate area and 0.13 kHz more bandwidth, at 0.7 mV
of offset. The follower was shortened to 2 um so that its gate leaks less onto the common node
of the elements; no run separates that change.

Gate bias
~~~~~~~~~

The element's conductance is 21.5 to 34.4 pS and ``fhp`` 8.1 to 15.7 Hz over the corners (run at
df0371b). ``gp`` and ``gn`` settle with a time constant of ``16 Cu / G``, 0.16 to 0.32 s, and the
drifts of ``out``, ``gp`` and ``gn`` over the last 40 periods of the THD drive are under
0.16 mV at every corner.

Hand model against the schematic
--------------------------------

``runs/stage16/model.py`` prints the hand model's figures (``runs/stage16/model.txt``). Against
the run at df0371b: supply current 305.9 against 303.7 nA at ss_hot and 264.3 against 262.7 nA at
ff_hot; crossover 11.72 kHz against a bandwidth of 11.62 kHz at ff_hot and 14.86 against
14.65 kHz at tt; ``fhp`` 12.1 against 14.6 Hz at ff_hot and 9.6 against 9.1 Hz at ss_cold. The
model has no term for the amplifier's finite gain, so it gives no gain error; the hand
calculation above does.

The plate on the gate
---------------------

The kit's ``cap_cmim`` model puts a 55 mOhm resistor between its top plate and an inner node.
With the top plates on the gates, as in stage4, each gate node of stage16 had sixteen such
nodes hung on it through 18 S, beside its own tens of picosiemens. ngspice's operating point
was then ill-conditioned: in one to three of 280 mismatch samples at a corner gmin stepping,
source stepping and the transient fallback all failed, and for one failing sample three
equivalent decks (other step of the fallback, no shunt resistors, a larger shunt) gave offsets
of -19.2, -20.2 and +27.3 mV. With the sixteen units replaced by ideal capacitors, or with the
plates swapped, the same samples solved by Newton and agreed within 0.01 mV. With the bottom
plates on the gates, the op and ac benches of stage16 ran all 280 samples without a fallback
(run at df0371b). The sizing field ``gate_plate`` sets the plate, and the layout draws the bottom
plates on the gates. The plan asks for the plate with the smaller parasitic to the substrate, the
top plate, on the gates. With the bottom plate there, its capacitance to the substrate lands on
both gates alike, which keeps the gain but couples the substrate into both gates: 116.6 fF of
``gp`` and 135.0 fF of ``gn`` go to ``vss`` in the extraction (stage16 layout note, Gate nets).

stage4 keeps its top plates. Its op bench over 40 samples at every corner gives an offset row of
-17.37 mV with the top plates on the gates and -17.31 mV with the bottom plates, and gate drops
0.3 to 0.5 mV apart (``runs/stage16/plate/``), so its figures stand.

Figures at every corner
-----------------------

The tables are generated by ``make corners`` from the record of the signoff run at cdf11c0, on
the netlist extracted from the layout. The first gives signoff's worst figure of each row, where
it fell and signoff's status, with the margin from that figure to the nearer limit. In the
second, offsets are mean - 3 sigma to mean + 3 sigma of 40 samples, and the mismatch rows give
the least and greatest sample.

.. include:: stage16_corners.rst

After extraction
----------------

Against the schematic's sign-off run at eb801ea, the extracted netlist keeps the gain within
0.005 V/V at every corner (15.821 against 15.815 V/V at ff_hot, 15.872 against 15.870 V/V at tt),
and loses 6% to 7% of bandwidth (10.80 against 11.62 kHz at ff_hot), because the 148 fF of wiring
on ``gn`` lowers the feedback factor and the wiring on ``out`` adds to its load. The offset row
moves from -17.87 to -18.13 mV at ff_hot, a margin of 1.87 mV. The least gain of the 40 samples
at ff_cold is 15.763 V/V, as on the schematic (15.764 V/V), with 0.083 V/V of margin.

The gain came out 0.27% low in the first run of the layout, from the couplings of ``gn`` to the
inner nets of its own gate bias, which carry about half of ``out``. Two empty tracks under the gate
tracks gave it back (stage16 layout note, Gate tracks). ``python -m crisp quality`` predicts
+0.014% from the wiring on the two gates with an ideal amplifier.

Solver
------

Before the first sign-off run of the layout, ``runs/stage16/solver/count.py`` ran the op and ac
benches over 40 samples at every corner on the extracted netlist with the benches' options as
committed, and sorted the runs by how ngspice reached the operating point
(``runs/stage16/solver/extracted.txt``, at cdf11c0). All 280 op and 280 ac runs converged after
dynamic gmin stepping, as the schematic's do. None needed true gmin or source stepping or the
transient fallback, and none failed. The same count on the first layout, at d82219d, had 3 op
and 3 ac runs at ss_hot converge by Newton alone and the rest likewise.

Mismatch draw
-------------

``runs/optimise/draw.py designs/stage16.toml ff_hot,ss_cold,ff_cold 30 runs/stage16/draw/seed30
--extracted --gain`` draws 300 samples of signoff sim's seed 30, which signoff run never takes, on
the extracted layout: the op bench at the two corners of the largest offsets in the sign-off run
(ff_hot and ss_cold) and at ff_cold, where the gain row is lowest, and the ac bench at the same
samples (``runs/stage16/draw/seed30.txt``, at b98a14d, the layout of the sign-off run).

Every 40-sample set of the offset holds the row at the three corners (seven sets a corner, the
last 20 samples in none). The worst set reaches -17.93 mV at ff_hot, and the mean and 3 sigma of
all 300 there are -17.34 mV.

Three gain samples of 300 at ff_cold fall under the row's 15.68 V/V: 15.602, 15.605 and
15.666 V/V (samples 300070, 300144 and 300282). The same samples are the lowest at ff_hot
(15.718 V/V) and ss_cold (15.782 V/V). Signoff's own 40 samples hold the gain row with 0.083 V/V
to spare, so the row is met as specified, but about one stage in a hundred would miss it at
ff_cold. The cause of the tail is not traced here. The plan's design review found a tail of the
same kind in stage4 from the spread of the gate-bias corner over mismatch (finding 21).

Misses and open points
----------------------

- Input noise (stretch row, at most 40 uVrms): 76.7 to 97.7 uVrms after extraction, ff_hot worst.
  Not studied for stage16; stage4's noise is 62% to 64% the input pair's.
- Area (stretch row, at most 40,000 um2): 42,863 um2, set by the width of the NMOS row (stage16
  layout note, Area).
- The output window of the 4 UT rule of ``python -m crisp margins`` is short at tt, ss_hot, ff_hot
  and fs_hot, worst 0.307 V to 0.950 V at ss_hot (``runs/margins/stage16.txt``). THD meets its
  row after extraction, 0.096% to 0.194%, taken with the benches' 1e14 ohm shunt on every node.
  stage16's THD depends on that shunt and is higher without it, though within the row at the seven
  corners.
- Gain over mismatch: three of 300 samples of an own draw at ff_cold miss the gain row, least
  15.602 V/V (`Mismatch draw`_), while signoff's 40 samples hold it. The locked pending list has
  no row for it, so it is listed here, for a sizing study of stage16.
- stage16 has no planted faults of its own; stage4's are not repeated on it.
- The project's ngspice runner voids a run whose gmin and source stepping failed even where the
  transient fallback converged, which is stricter than signoff.
- The optimiser's sizing (below) is not adopted; the hand-made sizing keeps more margin.

Optimiser study
---------------

``python -m crisp optimise designs/stage16.toml --best designs/stage16_optimised.toml --trials
100`` (study file ``runs/optimise/stage16.study.toml``, seed 16, eleven parameters, with the code
of e4ccc86) started from the hand-made sizing as its first trial, judged the op
and ac benches over 10 mismatch samples a corner, and ran 100 trials, the study file's 150 cut
to 100 for the time: 24 feasible (``runs/optimise/stage16.csv``), 2,625 s of evaluation on six
cores shared with other runs. The best, trial 97, draws 261.4 nA at worst against 303.7 nA for
the hand-made sizing. It halves the top sources (0.31 / 10 against 0.7 / 10), takes a 17.5 um
unit, and moves the gate bias: a longer follower (6.15 um) and pseudo-resistor (1.88 um) and
a replica sink twice as wide (0.94 / 10).

.. figure:: optimise_stage16_trials.png

   Worst-corner supply current of each trial, from ``runs/optimise/stage16.csv``; written by
   ``runs/optimise/plot.py``.

Judged by signoff sim on the schematic with 40 samples a corner
(``runs/optimise/judge.sh sim``, output ``runs/optimise/judge_stage16_optimised.txt``), trial 97
meets every binding row: supply 261.4 nA (272.9 nA the worst sample), offset -18.72 mV, gain
15.850 V/V (15.782 V/V the worst sample), bandwidth 10.63 kHz, phase margin 88.8 degrees, THD
0.19%. It keeps 1.3 mV from the offset limit and 0.63 kHz from the bandwidth limit, against
2.1 mV and 1.62 kHz for the hand-made sizing, which stays ``designs/stage16.toml`` until the
layout's parasitics are known. The study's first runs, before a candidate kept the sizing's
gate plate, drew the top plates on the gates and were discarded.
