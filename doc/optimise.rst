Optimiser
=========

``python -m crisp optimise designs/stage4.toml`` (``make optimise``) sizes stage4 with an Optuna
study. It minimises the worst-corner supply current, with any current drawn out of ``vref``
counted, subject to every binding row of the specification at all seven corners on the
schematic. One trial is one candidate sizing. The tool emits its netlist and decks and runs
them through the project's runner, one folder and one ngspice thread a run, with the runs of a
trial spread over the cores. The trials themselves run one after another, so a study repeats
exactly from its seed.

Study
-----

The study file (``runs/optimise/stage4.study.toml``) holds the seed (4), the number of trials
(200), the objective row, the number of mismatch samples, the rules of the hand model's start
and the search space. The rows and corners come from ``signoff/stage4.toml`` and the limits file
it includes, so the study holds exactly the limits that signoff holds. Stretch rows are left
out.

.. list-table:: Search space of the recorded study
   :header-rows: 1

   * - Field
     - Range (um)
     - Hand-made sizing (um)
   * - ``bias_sink`` width per finger (2 fingers, 10 um long)
     - 0.5 to 10
     - 10
   * - ``top_source`` width (10 um long)
     - 0.15 to 2
     - 0.7
   * - ``top_cascode`` width (1.6 um long)
     - 0.3 to 10
     - 2.24
   * - ``tail`` width (10 um long)
     - 0.3 to 8
     - 2.8
   * - ``pair`` width per finger (2 fingers)
     - 0.5 to 5
     - 1
   * - ``pair`` length
     - 0.5 to 4
     - 1
   * - ``bottom_source`` width (5 um long)
     - 0.3 to 3
     - 1
   * - ``bottom_cascode`` width (4 um long)
     - 1 to 10
     - 5.6

Every value is on the kit's 5 nm grid, and the sizing reader holds each candidate to the kit's
ranges. The tool can also search the reference current (now a field of the sizing,
``[bias] reference_na``), the unit capacitor, any length and any finger count. The recorded
study holds the reference current, the unit capacitor and the gate-bias network at the values
that the gate-bias study chose. Together they set the pseudo-resistor's conductance against the
unit, which must sit in a narrow window: too high and the gain at 200 Hz falls below 3.92 at
tt, too low and the gate drops from the input devices' gate current give a large offset at
ff_hot. A first study that searched them too (``runs/optimise/stage4_wide.study.toml``) spent
most of its 48 trials on that window and found two feasible trials, at 312.7 nA and 333.9 nA,
against 257.9 nA for the hand-made sizing. It was stopped there, and its log is kept in
``runs/optimise/stage4_wide.csv``.

Evaluation
----------

Each trial runs the op, ac and loop benches at the seven corners, and the op bench over ten
mismatch samples at each corner (seeds 1 to 10, drawn with the kit's mismatch models as signoff
draws them). The tran bench, the long one, runs only for a candidate that meets every row of
these, so a candidate that misses a fast row costs about 7 s and one that reaches the tran bench
about 35 s on eight cores. The rows judged are the supply current, gain, bandwidth, phase
margin, THD and offset of the specification, and the project's supply current over mismatch and
settling of ``out``. The offset row is estimated as the mean and three sample standard
deviations of the ten samples, and the supply current over mismatch as their greatest. The
gain over mismatch and the settling of ``gp`` and ``gn`` (gate_bias bench) are left to the
judgement of the chosen sizing.

Optuna gets the objective and one constraint value a row and corner: how far the figure lies
past its limit, over the row's span (or its limit for a one-sided row). A figure on its limit is
met. A missing or unparsed figure, a bench that was not run and a failed run count as far past
the limit, so such a trial is infeasible and never dropped. The runner fails a run that warns
of failed gmin stepping even where the op bench's transient fallback then converges, which is
stricter than signoff. The sampler is Optuna's TPE with the study's seed, multivariate.

Every trial is one line of ``runs/optimise/stage4.csv``, appended as it finishes: the trial,
the seed, the parameters, the judged figure of every row at every corner (the end of a sampled
row nearer its limit), the benches run, the verdict, the worst-corner current, the seconds and
the first error. The study's storage is ``build/optimise/stage4/study.db``, so a study that is
stopped continues from it (a trial cut off mid-run is run again). The sampler's random state is
not stored, so the trials after a restart differ from those of an unbroken run. The command
prints each trial as it finishes, with the best feasible current so far, and writes the best
feasible sizing to ``designs/stage4_optimised.toml``.

The hand model's start
----------------------

Where the study file has a ``[start]`` table, a study of 600 trials on the hand model proposes
the first trial: the least predicted worst-corner current among the candidates whose loop
crossover is at least 15 kHz, whose cascode drops are at least 4 UT, whose gate-bias corner is
8 Hz to 20 Hz at every corner, and whose input pair keeps the hand-made sizing's gate area. It
takes about a minute.

Recorded study
--------------

The study of record is ``python -m crisp optimise designs/stage4.toml --best
designs/stage4_optimised.toml`` at 517592d, seed 4, 200 trials, logged in
``runs/optimise/stage4.csv``. It ran on eight cores in about 80 minutes, part of that time
beside the study without the start and a mutation run. Of the 200 trials, 76 missed a row of
the fast benches and stopped there (median 6.8 s), and 124 ran the tran bench and met every
row (median 32.1 s). The trials spent 4635 s in evaluation. Nineteen trials logged a failed
run, 13 of them a mismatch sample that warned of failed gmin stepping.

.. figure:: optimise_trials.png

   Worst-corner supply current of every trial of ``runs/optimise/stage4.csv`` against the
   trial number, with the hand-made sizing's 257.9 nA on the schematic
   (``runs/optimise/judge_stage4.txt``). Written by ``runs/optimise/plot.py``.

The hand model proposed trial 0 from 600 trials of its own: 138.6 nA predicted at the worst
corner, against 138.4 nA in ngspice. The candidate missed the offset row, at -101.4 mV (ff_hot)
and +24.0 mV (ff_cold), and two of its mismatch samples failed. The model holds only the input
pair's gate area. It has no mismatch of the mirrors, whose source devices the candidate had cut
to 1.5 um2 (top) and 2.2 um2 (bottom), and its gate current of the pair is a listed miss of the
hand model note.

.. list-table:: Evaluations to the first feasible sizing, seed 4
   :header-rows: 1

   * - Study
     - First feasible trial
     - Evaluations
     - Its worst-corner current (nA)
   * - with the hand model's start (``runs/optimise/stage4.csv``)
     - 18
     - 19
     - 296.5
   * - without it (``runs/optimise/stage4_nostart.csv``, ``--no-start --stop-at-feasible``)
     - 12
     - 13
     - 212.8

Both runs are single draws of the same sampler, so the difference says little about starts in
general. At this seed the model's start did not shorten the search.

The least current of the feasible trials was 143.9 nA (trial 152). Its ``top_source`` width of
0.175 um could not be drawn, because the kit's PCell leaves the contacts off a finger under
0.3 um that is not a multiple of 10 nm. The layout generator stopped on it, and the sizing
reader now refuses such a finger, so the candidate would have been an infeasible trial. Five
feasible trials had such a width. Writing the best sizing again from storage passed them over
(``build/optimise/stage4_rewrite.out``), and ``designs/stage4_optimised.toml`` is trial 194 at
144.1 nA. The study file still lets ``top_source`` take a 5 nm step, so a new study would spend
trials on widths that the reader refuses.

.. list-table:: Trial 194 against the hand-made sizing
   :header-rows: 1

   * - Device
     - Hand-made (um)
     - Trial 194 (um)
   * - ``bias_sink``, 2 fingers
     - 20 by 10
     - 7.47 by 10
   * - ``top_source``
     - 0.7 by 10
     - 0.2 by 10
   * - ``top_cascode``
     - 2.24 by 1.6
     - 1.25 by 1.6
   * - ``tail``
     - 2.8 by 10
     - 5.67 by 10
   * - ``pair``, 2 fingers
     - 2 by 1
     - 1.29 by 2.275
   * - ``bottom_source``
     - 1 by 5
     - 0.555 by 5
   * - ``bottom_cascode``
     - 5.6 by 4
     - 9.56 by 4

By the hand model at tt, the optimiser cut the bias stack from 20 nA to 7.0 nA, each top
source from 32.7 nA to 3.3 nA and the tail from 120.3 nA to 80.6 nA (131.8 nA in all, against
131.9 nA in ngspice). The longer input devices hold the offset, and the bandwidth falls to
13.9 kHz at ff_hot.

Judgement on the schematic
--------------------------

``runs/optimise/judge.sh sim`` runs every bench of ``signoff/stage4.toml`` on the schematic of
a sizing, copied over ``designs/stage4.toml`` in a scratch clone, at all seven corners, with the
op and ac benches over 40 mismatch samples. The hand-made sizing's run is
``runs/optimise/judge_stage4.txt`` (clone of a310c28), and trial 194's is
``runs/optimise/judge_stage4_optimised.txt`` (clone of 20f637a).

.. list-table:: Worst figure of each row on the schematic, ``signoff sim``
   :header-rows: 1

   * - Row
     - Limit
     - Hand-made
     - Trial 194
   * - supply current (nA)
     - at most 350
     - 257.9 (ss_hot)
     - 144.1 (ss_hot)
   * - supply current, 40 samples (nA)
     - at most 350
     - 269.4
     - 151.6
   * - gain (V/V)
     - 3.92 to 4.08
     - 3.9718 (ff_hot)
     - 3.9876 (ff_hot)
   * - gain, 40 samples (V/V)
     - 3.92 to 4.08
     - 3.9697
     - 3.9847
   * - bandwidth (kHz)
     - at least 10
     - 23.80 (ff_hot)
     - 13.89 (ff_hot)
   * - phase margin (deg)
     - at least 55
     - 89.62 (ss_cold)
     - 88.76 (ss_cold)
   * - THD (%)
     - at most 1
     - 0.137 (fs_hot)
     - 0.198 (ss_hot)
   * - offset, 3 sigma of 40 samples (mV)
     - -20 to 20
     - -17.43 (ff_hot)
     - -19.04 (ff_hot)
   * - settling of ``out``, ``gp``, ``gn`` (mV)
     - at most 1
     - 0.068, 0.012, 0.012
     - 0.025, 0.0019, 0.0019
   * - noise, stretch (uVrms)
     - at most 40
     - 121.2 (ff_hot), missed
     - 111.5 (ff_hot), missed
   * - PSRR, stretch (dB)
     - at least 40
     - 82.4 (ff_hot)
     - 85.3 (ff_hot)

Trial 194 meets every binding row and every project row on the schematic at all seven corners.
The study's ten-sample estimate of the offset at ff_hot was -19.50 mV, and signoff's 40 samples
give -19.04 mV. Its margins are small where the study pressed: 0.96 mV on the offset and 3.9 kHz
on the bandwidth.

After extraction
----------------

``runs/optimise/judge.sh run`` lays a sizing out with the generator and runs ``signoff run
signoff/stage4.toml`` on it in a scratch clone, with the sizing copied over
``designs/stage4.toml``. The records under ``runs/optimise/`` were written by its two forms when
they were still two scripts, ``judge.sh`` and ``signoff_run.sh``, at the clones they name. For trial 194 (clone of 20f637a, ``runs/optimise/signoff_stage4_optimised.md``)
DRC, LVS, extraction, the LEF and the rebuilt views passed, and every binding and project row
was met on the extracted netlist. The hand-made sizing's figures are those of the signoff run
at ae23000 in the stage4 note, and its area that of the run at 94021bd.

.. list-table:: Worst figure of each row after extraction, ``signoff run``
   :header-rows: 1

   * - Row
     - Hand-made
     - Trial 194
   * - supply current (nA)
     - 257.9 (ss_hot)
     - 144.1 (ss_hot)
   * - supply current, 40 samples (nA)
     - 268.6
     - 152.5
   * - gain (V/V)
     - 3.970 (ff_hot)
     - 3.987 (ff_hot)
   * - gain, 40 samples (V/V)
     - 3.966
     - 3.976
   * - bandwidth (kHz)
     - 22.5 (ff_hot)
     - 13.2 (ff_hot)
   * - phase margin (deg)
     - 89.5
     - 88.5 (ss_cold)
   * - THD (%)
     - 0.139
     - 0.170 (ss_hot)
   * - offset, 3 sigma of 40 samples (mV)
     - -15.0 (ff_hot)
     - -17.0 (ff_hot)
   * - noise, stretch (uVrms)
     - 120 (ff_hot), missed
     - 110.9 (ff_hot), missed
   * - PSRR, stretch (dB)
     - 80.4 (ff_hot)
     - 82.1 (ff_hot)
   * - area, stretch (um2)
     - 42,042, missed
     - 42,459, missed

The run's verdict was SIGNOFF FAIL, on the faults check alone, for two reasons outside the
design. The patch of ``tail_width_doubled`` edits the line ``w = 2.8`` of the hand-made sizing
file, which the generated file does not hold, so it did not apply. The fault
``thermal_voltage_doubled`` needs ``make model-check`` to pass without the fault, and with trial
194 as ``designs/stage4.toml`` it failed: the hand model's crossover was 17.9% above the loop
bench's. The other six faults were caught. The model has since been mended with fitted drain
conductances, and trial 194 is one of the sizings of its comparison (hand model note).

The hand-made sizing stays ``designs/stage4.toml``. Trial 194 meets every row that it meets, at
56% of its worst-corner current, and is a little better in noise and worse in area. It keeps
3.0 mV of offset margin after extraction against 5.0 mV, and 3.2 kHz of bandwidth margin
against 12.5 kHz, where the plan chooses the signed-off sizing for margin and for the stretch
rows. Adopting it would also need the hand model to hold its crossover and the planted faults
to be rewritten for its sizing file. Both sizings are kept side by side.

Tests
-----

``tests/test_optimise.py`` holds the constraint function to a figure just past and just inside
each limit, a figure on its limit, the offset estimate just either side of 20 mV and with its
mean, either end of a sampled row past a limit, the worst corner and the worst end of a
two-sided row with unequal values in both orders, and a missing, non-finite, textual, unrun or
failed figure, each of which makes the trial infeasible. It runs the study on a stand-in block
(failed trials logged with their error, a stopped study continued from storage, a log without
its storage left untouched, the model's start as trial 0), and two trials of the real block at
tt twice side by side, which must give identical parameters. That last test takes about 50 s.

``runs/optimise/mutate.py`` breaks the constraint code in copies of the project and runs the
tests on each. At 3b76b88 every one of 16 was caught. With the margins, the study's own samples
and the front, at 151892a, every one of 23 was caught (``runs/optimise/mutations.txt``).

Front of current against noise
------------------------------

The study of record minimises current alone, judges the offset on seeds 1 to 10 (samples 1 to
10 of signoff's fixed draw) and holds every row at its bare limit. The second study,
``runs/optimise/stage4_front.study.toml``, draws the front of two objectives instead: the
worst-corner supply current and the worst-corner input noise of the noise bench (1 Hz to
10 kHz). Its samples, margins and budget are named in the study file.

- The op bench runs 30 mismatch samples a corner with the seeds 260001 to 260030, the draw of
  ``signoff sim --seed 26``. signoff run's fixed draw takes the seeds 1 to 40, so the sizing is
  chosen on samples that its sign-off never sees. A test runs the study's first sample beside
  signoff sim with and without ``--seed 26``.
- Every binding and project row is held inside its limit by a design margin, for example 20 nA
  of supply current, 2 kHz of bandwidth, 0.3% of THD and 5 mV of offset. The limits themselves
  are the specification's. The offset margin follows from the standard error of a 3 sigma taken
  on 40 samples (11%) and on the study's own 30 (13%). A sizing whose true mean plus 3 sigma is
  16 mV holds every 40-sample set of a 300-sample draw with about 90% chance, and 15 mV covers
  the study's estimate to one standard error.
- The noise bench, like the tran bench, runs only for a trial that meets the fast rows with
  their margins. The gp and gn settling rows and the gain of every sample are left to signoff
  sim on the chosen sizing.
- The search space adds the bottom mirror's length and a longer pair to the eight widths of the
  study of record. The gate bias, the reference current and the unit capacitor are held.
- The budget is 300 nA at the worst corner, 14% under the row.

Before the study one trial of each kind was timed on 8 cores with nothing else running: 11.0 s
with the fast benches alone (the hand-made sizing, which misses the offset margin at ff_hot) and
29.0 s with the tran and noise benches too (the same sizing with the margins set to zero). The
trial count was set to 250 from these. The study (seed 26, code of f8753df) ran from 07:58 to
10:00, about two hours, while other runs shared the machine, so its median trials took 14.1 s
and 40.3 s. Its log is ``runs/optimise/stage4_front.csv``, its progress lines
``runs/optimise/stage4_front_progress.txt``.

Of the 250 trials 135 were feasible, the first at trial 12. Of the 115 others, 77 had a run
that failed, mostly one mismatch sample whose gmin stepping failed or whose ngspice exited 1,
which the project's runner counts as a failed trial even where the transient fallback
converged. The rest missed the offset margin (most often at ff_hot), the bandwidth margin or
the supply margin.

.. image:: ../runs/optimise/stage4_front.png
   :alt: worst-corner supply current against worst-corner input noise of every trial

The plot is made by ``runs/optimise/plot_front.py`` from the log. The front is flat: from
136.4 nA to 180.2 nA the worst-corner noise falls only from 103.0 uVrms to 95.5 uVrms, and no
feasible trial reaches under 95 uVrms. The pair of the front grows from the hand-made fingers
of 1 um by 1 um to about 1.4 um by 2.8 um, no further, so the noise that the searched devices
can move is small beside the rest. The noise split of the stretch rows takes this up.

All 16 trials of the front lie under the budget. ``runs/optimise/front_check.py`` runs the
hand model's comparison on each (``runs/optimise/stage4_front_model_check.txt``), and every one
passes with nothing listed. This is a record, not a gate.

.. list-table:: Front of the study, in order of current
   :header-rows: 1

   * - Trial
     - Worst-corner current (nA)
     - Worst-corner noise (uVrms)
     - Model check
   * - 136
     - 136.4
     - 103.0
     - pass
   * - 248
     - 141.2
     - 99.3
     - pass
   * - 198
     - 141.6
     - 99.1
     - pass
   * - 219
     - 143.7
     - 97.8
     - pass
   * - 214
     - 147.0
     - 97.6
     - pass
   * - 217
     - 149.3
     - 97.1
     - pass
   * - 197
     - 150.5
     - 97.0
     - pass
   * - 181
     - 151.3
     - 96.9
     - pass
   * - 170
     - 156.0
     - 96.6
     - pass
   * - 222
     - 164.3
     - 96.6
     - pass
   * - 208
     - 166.4
     - 96.5
     - pass
   * - 232
     - 168.3
     - 96.1
     - pass
   * - 247
     - 172.1
     - 96.0
     - pass
   * - 230
     - 175.6
     - 95.8
     - pass
   * - 228
     - 179.3
     - 95.8
     - pass
   * - 249
     - 180.2
     - 95.5
     - pass

The chosen point
----------------

The point of least worst-corner noise under the budget was taken first and held to both tests
of the choice, so no other was drawn. It is trial 249: 180.2 nA and 95.5 uVrms at the worst
corner on the schematic.

- Its 300-sample draw of ``signoff sim --seed 27``, a seed that neither the study nor signoff run
  takes, at its two worst offset corners in the study (ff_hot and ff_cold), holds the offset
  row on every one of the seven disjoint 40-sample sets: the worst set gives -14.73 mV at
  ff_hot, and the 300 samples -12.80 mV (``runs/optimise/draws/front_trial249_seed27.txt``,
  made by ``runs/optimise/draw.py``). Trial 23, drawn first while the study was still
  running, also held (worst set -14.99 mV).
- ``runs/optimise/judge.sh sim`` with the samples of the same seed meets every binding and
  project row on the schematic at every corner (``runs/optimise/judge_front_trial249.txt``).
  The judgement takes seed 27 instead of signoff's fixed draw, so the sizing is not chosen on
  the samples that sign it off.
- The hand model's comparison passes on it with nothing listed, and it joins the sizings of
  that comparison as ``runs/model/stage4_front249.toml``.

``python -m crisp optimise designs/stage4_hand.toml --study runs/optimise/stage4_front.study.toml
--trial 249 --out designs/stage4.toml`` writes it as ``designs/stage4.toml``, naming the command
and the study in its first line. The configuration that the tool emits from it is the committed
``signoff/stage4.toml`` unchanged. The hand-made sizing moves to ``designs/stage4_hand.toml``.

The planted fault that doubles the tail (its width and finger count together, 7.54 um in two
fingers) raises the supply current to 298.8 nA at ss_hot on the schematic, inside the 350 nA
row, so signoff's faults check misses it. It stands in ``signoff/pending`` with these figures.
The sizing was chosen for noise and margins alone, and is not made weaker to catch the fault.

The output window of the 4 UT rule (stage note, Headroom) is shorter on this sizing than on
the hand-made one: 0.333 V to 0.890 V at ss_hot against the 0.25 V to 0.95 V that the THD row
swings. The study held THD with its margin but not this rule. THD stays at or under 0.17% after
extraction, and the shortfall stands in ``signoff/pending`` as ``crisp:margins:stage4``.

Side by side
~~~~~~~~~~~~

Each cell gives signoff's worst figure of the row and its distance to the nearer limit, after
extraction. The signed-off sizing is from its sign-off run at 151892a (``runs/stage4/signoff/``
as committed there), the hand-made one from ``runs/stage4/signoff_hand/`` (the sign-off run at
d630f6b, when it was ``designs/stage4.toml``) and trial 194 from
``runs/optimise/signoff_stage4_optimised.md`` (a clone of 20f637a). All three layouts have full
dummy rows. The dummy rows were cut to 16 um at 6533132, and the stage note gives the sign-off
run of that layout.

.. list-table:: Three sizings after extraction
   :header-rows: 1

   * - Row
     - trial 249, signed off
     - hand-made
     - trial 194, least current
   * - supply current, reference current included (nA)
     - 180.2, margin 169.8
     - 257.9, margin 92.1
     - 144.1, margin 205.9
   * - closed-loop gain at 200 Hz (V/V)
     - 3.987, margin 0.067
     - 3.970, margin 0.050
     - 3.987, margin 0.067
   * - closed-loop -3 dB bandwidth (kHz)
     - 18.76, margin 8.76
     - 22.48, margin 12.48
     - 13.15, margin 3.15
   * - loop-gain phase margin, from a probe at the feedback pin (deg)
     - 88.7, margin 33.7
     - 89.5, margin 34.5
     - 88.5, margin 33.5
   * - THD at 0.7 Vpp output, 200 Hz (%)
     - 0.161, margin 0.839
     - 0.140, margin 0.860
     - 0.170, margin 0.830
   * - output offset, mean plus and minus 3 sigma of 40 mismatch samples (mV)
     - -13.016, margin 6.984
     - -14.988, margin 5.012
     - -16.962, margin 3.038
   * - input-referred noise, 1 Hz to 10 kHz (uV)
     - 91.7, margin -51.7
     - 119.7, margin -79.7
     - 110.9, margin -70.9
   * - supply rejection at 1 kHz (dB)
     - 88.5, margin 48.5
     - 80.4, margin 40.4
     - 82.1, margin 42.1
   * - layout area, bounding box (um2)
     - 43,425, margin -3,425
     - 42,042, margin -2,042
     - 42,459, margin -2,459
   * - closed-loop gain at 200 Hz, every mismatch sample (V/V)
     - 3.977, margin 0.057
     - 3.966, margin 0.046
     - 3.976, margin 0.056
   * - supply current with the reference current and any current out of vref, every mismatch sample (nA)
     - 189.4, margin 160.6
     - 268.6, margin 81.4
     - 152.5, margin 197.5
   * - drift of the cycle mean of out over the last 40 periods at 0.7 Vpp (mV)
     - 0.050, margin 0.950
     - 0.082, margin 0.918
     - 0.040, margin 0.960
   * - drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp (mV)
     - 0.004, margin 0.996
     - 0.012, margin 0.988
     - 0.007, margin 0.993
   * - drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp (mV)
     - 0.004, margin 0.996
     - 0.012, margin 0.988
     - 0.007, margin 0.993


.. list-table:: 300-sample draws of the offset at each sizing's two worst corners, on the schematic
   :header-rows: 1

   * - Sizing
     - Draw
     - Worst 40-sample set (mV)
     - Sets past 20 mV
   * - trial 249
     - ``--seed 27``, ff_hot and ff_cold
     - -14.73 (ff_hot)
     - none of 14
   * - hand-made
     - ``--seed 27``, ff_hot and fs_hot
     - -22.80 (ff_hot)
     - 3 of 14
   * - trial 194
     - ``--seed 20261225``, ff_hot and fs_hot
     - -23.24 (ff_hot)
     - 1 of 14

The hand-made sizing passed the offset row on signoff's fixed draw (-14.99 mV after extraction)
but misses it on three of seven fresh 40-sample sets at ff_hot on the schematic, where its 300
samples give -19.60 mV. The signed-off sizing keeps 6.98 mV of offset margin after extraction
and holds every fresh set. It spends 77.7 nA less than the hand-made sizing at its worst
corner and 36.2 nA more than trial 194, and its noise is 28 uVrms lower than the hand-made
sizing's at ff_hot. The bandwidth margin falls from 12.5 kHz to 8.8 kHz and the area grows by
1,383 um2, because the longer bottom sources and the larger pair widen the transistor rows.

stage16
-------

The study of stage16 (``runs/optimise/stage16.study.toml``) has no ``[start]`` rules, so its
first trial is the sizing it starts from, the hand-made ``designs/stage16.toml``; ``--no-start``
leaves that out too. It judges the op and ac benches over 10 mismatch samples a corner, so the
gain of every sample is held as well. Its run, its best trial and that trial judged by signoff
sim are in the stage16 note. A candidate keeps the starting sizing's gate plate (a test holds
it); the study's first runs, before that was so, drew the top plates on stage16's gates and were
discarded. The tests also hold the first trial to the sizing's values, refuse a sizing value
outside the study's range, and read a configuration that includes a list of files.
