Design review of stage4
=======================

The plan was reviewed twice before the first pass. The first review had eight findings, the
second two cases. The tracking gate bias that replaced the plan's element had a third review of
its own, with ten findings, and the planted faults found one more case. Each row below gives
the failing case, how serious it is, what the design does about it, and what covers it now.
Where the covering bench or run does not exist yet, the row says so and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gate current swamps a diode-stack pseudo-resistor. A 20 um2 input device on a
       four-device ``sg13_hv_pmos`` stack gives about 230 mV of offset at 3 sigma.
     - serious
     - Narrow input devices (2 um by 1 um), and a pair of pseudo-resistors in series whose
       gates and well follow their common node, biased from ``vdd``. The gate-bias study
       chose it over the first cut, a stacked first cut and a diode stack.
     - The offset row over 40 samples at every corner, the gate drops that the op bench
       prints in every sample, and the gate_bias bench over 40 samples at every corner
       (``runs/gate_bias/mismatch/``).
   * - 2
     - The tail's n-well on the tail node forward-biases its source junction and takes the
       supply current to about 810 nA.
     - serious
     - The tail has its own n-well on ``vdd``. Only the pair's well is on the tail node.
     - ``tests/test_netlist.py`` (the tail's and the pair's bulk nets), LVS, and the supply
       current row at every corner.
   * - 3
     - A 50:1 bottom cascode leaves a 0.675 V output window at 85 C.
     - serious
     - The bottom cascode is 7 times its source device in W/L, and the top cascodes 20
       times.
     - The THD row at every corner, after extraction (0.114% to 0.141%), and the per-stack
       margin report (``python -m crisp margins``). The report finds the window short of
       0.25 V by up to 13.5 mV at the hot corners against a 4 UT rule for the cascodes,
       although THD holds there and at the six crossings of ``runs/crossings/``.
   * - 4
     - The gate-bias element and the gate current add noise inside the band.
     - serious for a stretch row
     - None. The noise row is a stretch row and is missed, 94 to 120 uVrms after
       extraction against 40 uVrms.
     - The noise bench at every corner in every signoff run.
   * - 5
     - Cutting the wire to the feedback unit leaves a node with capacitors alone, and
       ngspice fails instead of the gain row.
     - serious
     - The planted fault drops the MIM device and keeps both plates' wires.
     - The faults ``feedback_unit_open_lvs`` and ``feedback_unit_open_gain``, caught by LVS and
       by the gain row (stage4 layout note, Planted faults).
   * - 6
     - A doubled UT can pass the hand model's comparison, because UT cancels in a mirror and
       a refit absorbs it into kappa.
     - serious
     - Stored fits, gm as kappa I over UT, and the cascode voltage as a figure that carries UT.
     - The fault ``thermal_voltage_doubled``, planted by signoff with ``make model-check`` as
       its command (hand model note, Comparison with ngspice).
   * - 7
     - Wildcard pending rows hide a met row that misses again.
     - serious
     - The pending list names every row. Only DRC, LVS and extraction of the first layout
       keep wildcards.
     - signoff's lock check on every CI run.
   * - 8
     - CI targets added to exactly 60 minutes.
     - minor
     - Targets add to 48 minutes on 2 cores.
     - The timings in the CI note.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The THD bench ends before the output's DC level settles under signal, so a drifting
       output passes. The first-cut element shows a worse form of it: at ff_hot with 0.7 Vpp
       at the output, the cycle mean of ``out`` falls from 0.60 V to 0.43 V within ten
       periods and the output swings down to 0.11 V (a transient of 600 ms outside CI).
     - Under the THD drive the cycle means of ``out``, ``gp`` and ``gn`` over the last
       period must lie within 1 mV of their means 40 periods earlier. The tran bench prints
       the drift of ``out`` and the gate_bias bench those of ``gp`` and ``gn``, and a project
       row holds each. The element now follows its own common node.
     - The rows ``out_settling``, ``gp_settling`` and ``gn_settling`` at every corner, and the
       benches' stand-in tests at 0.9 mV and 1.1 mV of drift in each of the three nodes.
   * - 2
     - Gain and THD are judged without mismatch, so a block at 4.075 with 0.3% of unit
       mismatch passes the gain row and misses in a sample.
     - The project's configuration adds the row ``gain_mismatch``, which holds every one of
       40 mismatch samples at every corner to the gain limits. THD over 40 mismatch samples
       at every corner runs outside CI, on the schematic (at most 0.191%).
     - The row ``gain_mismatch`` in every signoff run, and ``runs/tran_mismatch/`` for THD.

Third review
------------

The third review took the specification and the tracking gate bias at 25f83ef and tried to
break the element at the limits. Its own decks were not kept, so every figure below comes from
the probe decks in ``runs/review3/``, run on the schematic at 578cfde (the node shunt at
799f07c), and from the runs named in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In a few mismatch samples ngspice's fallback for the operating point, a 10 us
       transient, stopped at a point that was not a DC solution (feed mirror off, gain near
       zero, supply current negative), and the benches reported it as a figure.
     - serious
     - Every deck lengthens the fallback to 2 s in 1 ms steps (3b34dfb).
     - The op, ac and gate_bias benches over 40 samples at every corner
       (``runs/gate_bias/mismatch/``), and the mismatch rows of every signoff run.
   * - 2
     - The element rectifies part of the swing. Under 0.7 Vpp at ff_hot the cycle mean of
       ``out - gn`` moves from 13.0 mV to 58.0 mV and ``out`` settles 31.6 mV above its DC
       level. Over 40 mismatch samples at every corner the settled mean of ``out`` spreads
       from 533 mV to 701 mV.
     - moderate
     - None yet. THD holds at 0.191% or less in every sample, and no row of the
       specification judges the settled mean.
     - Rectification probe, and the tran bench over mismatch (``runs/tran_mismatch/``).
   * - 3
     - THD has little margin in swing at ss_cold: 0.33% at 0.9 Vpp, and 1.89% at 1.0 Vpp,
       where the output reaches only 0.97 Vpp.
     - moderate
     - None. The specification's swing is 0.7 Vpp, where THD is 0.136%.
     - THD-against-swing probe at ss_cold, tt and ff_hot.
   * - 4
     - The n-side replica sink leaves saturation on every cycle at ss_cold. ``vpr_n`` sits
       142 mV above ``vss`` at DC and falls to 43.8 mV under 0.7 Vpp, against the sink's
       saturation voltage of 86.8 mV.
     - moderate
     - None yet. Its effect is inside the THD and settled-mean figures of rows 2 and 3.
     - Headroom probe at ss_cold.
   * - 5
     - The noise row misses by more than a factor of 2, and the element is part of it. From
       1 Hz the input pair gives 62% to 64% of the noise power, the pseudo-resistors 18% to
       19%, the cascode load 17% to 18% and the gate-bias chain at most 1.3%. Most of the
       pseudo-resistors' noise lies below ``fhp``. Integrated from ``fhp`` the input noise is
       67 to 81 uVrms, against 93 to 121 uVrms from 1 Hz.
     - stretch row
     - None. The bench integrates from 1 Hz, as the row states.
     - Noise-split probe at tt, ff_hot and ss_cold, with its tests
       (``tests/test_noise_split.py``).
   * - 6
     - Recovery is slow. With ``gn`` held at 1.2 V and released, ``out`` is back within
       10 mV after 997 ms at ss_cold and 765 ms at tt. Power-up takes 430 ms and 364 ms. No
       second stable state was seen.
     - moderate
     - None. The specification has no start-up or recovery row.
     - Recovery and start-up probes at ss_cold and tt.
   * - 7
     - A 20 ms overload burst at tt aborts the transient with "timestep too small" at
       ``ibias`` when the largest step is 100 us. With a 10 us step it finishes and ``out``
       recovers in 15.3 ms. At ss_cold the burst finishes and recovers in 19.3 ms, and a dip
       of ``vdd`` to 0.3 V recovers in 34.4 ms.
     - minor, bench only
     - None. No bench of the specification overloads the block.
     - Overload and supply-dip probes.
   * - 8
     - The replica sinks carry 1.08 nA at ss_cold and 1.14 nA at tt, not the 1.4 nA of their
       ratio to the reference.
     - minor
     - The gate-bias note gives the measured currents.
     - Headroom probe, and ``runs/currents/``.
   * - 9
     - The element's common node is also its n-well, and the kit has no n-well diode model,
       so well leakage is not simulated. At ff_hot 3 pA from ``mid_p`` or ``mid_n`` takes
       ``gp - vref`` to -26.5 mV and 6 pA to -35.0 mV, past the 30 mV limit.
     - minor
     - None. The tolerance is written here for the layout review.
     - Leakage probe at ff_hot and tt.
   * - 10
     - The bench fixture's comment gave 0.1 mV for the effect of the 1e14 ohm node shunt.
       Over 40 samples at ff_hot the shunt enlarges each gate drop by 0.6 mV to 1.2 mV.
     - minor
     - The comment gives the measured figure (9bd312f).
     - Node-shunt runs in ``runs/review3/``.

The review also tried what held. A 10 mV step on ``vdd`` at tt moves ``out`` by 0.27 uV once
settled (small-signal), and THD stays at or under 0.14% up to 0.8 Vpp at all three corners
probed. Neither the review nor the probes tried the extracted netlist, other values of
``ibias`` or ``vref``, noise or loop gain over mismatch, or latch-up.

Found by the planted faults
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A planted fault crashed a bench instead of failing its row. The shorted feedback
       pseudo-resistor merges ``gn`` into ``fb``, and the tran bench probed ``xdut.gn`` for its
       settling check, so ngspice stopped at every corner and signoff counted no catch,
       although the patched stage gives 1.43% THD at ss_cold. The bench also printed THD
       only when settled, so a drift hid the figure.
     - The tran bench probes ``out`` alone and always prints ``thd``. The settling of ``out``
       is a figure of the tran bench, and that of ``gp`` and ``gn`` a figure of the gate_bias
       bench under the same drive, each held by its own row.
     - The fault ``pseudoresistor_shorted_thd`` (fails ``spec:thd``), the rows
       ``out_settling``, ``gp_settling`` and ``gn_settling`` in every signoff run, and the
       bench test of a stand-in without ``gn``.

Found while building
--------------------

The plan writes the drop across a self-biased cascode's source device as
``UT ln(1 + k Icasc/Ics)``. For two subthreshold devices on one gate, with the cascode ``k``
times wider in W/L, the drop is ``UT ln(1 + k Ics/Icasc)``, where ``Ics`` is the source
device's current. Only this form gives the plan's own figure of about 3 UT for the bottom
stack (k = 7, Ics = 3 Icasc). An early schematic with 1 um bottom cascodes put 68 mV on the
diode-side folding node at tt, against 79 mV from this form and 31 mV from the plan's (the
deck and its output are in ``runs/cascode/``). The hand
model solves each stack with the EKV form of its fitted devices, which comes to this form far
in weak inversion (a test holds it there), and its stack voltages are within 9.1% of ngspice on
three sizings (hand model note).

The optimiser's best trial had a ``top_source`` finger of 0.175 um, which the sizing reader took
and the layout generator refused: the kit's MOS PCell draws a finger under 0.3 um without
contacts unless its width is a multiple of 10 nm (0.155 um and 0.295 um fail as well, 0.17 um,
0.18 um and 0.29 um draw). The sizing reader now refuses such a finger, with tests just either
side, and the optimiser passes over a stored trial that the reader refuses (optimiser note).

The kit's ``cap_cmim`` model hangs a 55 mOhm resistor and an inner node on the top plate. With
the top plates on the gates, which the plan asks for as the plate with the smaller parasitic to
the substrate, the sixteen units on each gate of stage16 left ngspice's operating point
ill-conditioned: failed fallbacks in one to three of 280 mismatch samples a corner, and offsets
tens of millivolts apart between equivalent decks of one sample. stage16's schematic puts the
bottom plates on the gates, against the plan, and its op and ac benches then solve every sample
by Newton. stage4's offset row moves by 0.06 mV between the two orientations. Which plate the
layout of stage16 puts on its gates is open (stage16 note).

Found by a trial as a new user
------------------------------

A fresh clone of f23eee7 was tried by following the README with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A block name was used as a path and a subcircuit name unchecked. ``block = "../../x"``
       made ``python -m crisp netlist`` write ``x.spice`` two folders above ``netlist/``, and
       ``block = "stage 4"`` emitted a broken ``.subckt`` line.
     - The sizing reader refuses a name that is not a letter followed by letters, digits and
       underscores, before anything is written.
     - ``tests/test_sizing.py`` (six bad names, an empty and a missing one, two new plain
       names) and ``tests/test_commands.py``, which runs every subcommand that reads a sizing
       and the layout generator on ``../../x`` and finds nothing written.
   * - 2
     - The README's ``python -m crisp config designs/stage4.toml`` wrote a schematic-only
       configuration over the committed one, without layout, LEF or faults, because the
       Makefile passed ``--layout`` and ``--include`` from lists of its own.
     - ``blocks.toml`` says once which blocks are laid out and what each configuration
       includes. The Makefile and the config command both read it, and the command has no
       such options.
     - ``tests/test_commands.py`` runs each emit command of the README in a commit of the
       tracked files and finds ``git status`` clean, and finds a stale committed netlist.
       ``tests/test_blocks.py`` holds the Makefile's block lists to the table.
   * - 4
     - stage4's results table was typed by hand from a sign-off run 46 commits back, of which
       ``runs/`` held no record, and stage16's generated table used the rows' internal names
       and uneven digits.
     - ``runs/signoff_record.sh`` runs signoff in a clone and commits signoff's own
       ``table.md``, ``values.csv`` and spec check under ``runs/BLOCK/signoff/``.
       ``python -m crisp corners`` formats both blocks' tables from these records, quoting
       signoff's worst value, place and status.
     - ``tests/test_records.py`` (formatting, the margin to the nearer limit in both orders,
       missing and garbled records, and the committed tables equal to the generator's).
   * - 5
     - stage16's settling rows had been made stretch rows, which gate nothing, because the
       locked pending list could not hold them while stage16 has no layout.
     - The rows are binding in every configuration and stand in ``signoff/pending`` with
       their schematic figures until the layout exists.
     - ``tests/test_config.py`` and signoff's lock check of the pending list.

Found in the hand model on the optimiser's sizing
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The comparison held the model on three sizings of one shape, scaled in current, so no
       term that depends on a ratio of devices was tested. On trial 194 the crossover was 17.9%
       high: its cascode carries a tenth of the source device's current, and the source
       device's drain conductance, 25 times the EKV figure, takes a third of the signal.
     - Drain sweeps of the thin-oxide devices stored as gds/ID. The folded mirror is solved
       with them, which gives the fold factor and the output resistance, and the loop gain at
       200 Hz is a held figure. The comparison runs five sizings of three shapes from files
       under ``runs/model/`` that no study writes.
     - ``make model-check`` in every CI run, the fold probe record and its test in
       ``tests/test_model.py``, and the stored gds/ID held to a drain sweep by hand.
   * - 2
     - ``make model-check`` failed on any held figure outside 15%, so a new sizing that the
       model misses broke CI and the planted fault's clean build.
     - A committed list of misses with their causes, printed and left out of the verdict. A
       listed figure back within 15% fails, and the supply current, gm and the stack voltages
       can never be listed.
     - ``tests/test_model.py`` (a listed miss, one back within the hold, an unlisted miss beside
       a listed one, fewer than three whole sizings, and bad lists).
   * - 3
     - The stored gate capacitance was the model's intrinsic ``cgg`` alone, 17% under the gate's
       ac current for a 1.4 um by 1.3 um input device.
     - The fits add the overlaps to source and drain.
     - A test holding the stored figure to the ac current of a one-device deck within 5%.

Found before the study of the front
-----------------------------------

Both were found on the schematic in a scratch clone of f23eee7 with trial 194 copied over
``designs/stage4.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The optimiser's study judged its mismatch rows on the seeds 1 to 10, which are samples 1
       to 10 of signoff's fixed draw, so a sizing chosen on them was partly fitted to the
       40-sample row that judges it.
     - The study file names a sample seed. The study of the front draws the seeds 260001 to
       260030, the draw of ``signoff sim --seed 26``, which signoff run never takes.
     - ``tests/test_optimise.py``: the study's seeds against signoff's 1 to 40, and its first
       sample at tt run beside ``signoff sim`` with ``--seed 26`` (equal) and with the fixed
       draw (none of 40 equal).
   * - 2
     - Trial 194 held the offset row by the draw: 3 sigma of -19.0 mV on signoff's 40 samples at
       ff_hot, while one of the seven 40-sample sets of a 300-sample draw gave 23.2 mV.
     - The study holds every row inside its limit by a design margin named in the study file.
       The offset margin of 5 mV follows from the standard error of a 40-sample sigma (11%)
       and of the study's own 30 samples (13%).
     - The margin tests of ``tests/test_optimise.py`` (just past and just inside each kind), and
       the 300-sample draws of the front's points when the sizing is chosen.

Found when the tool's sizing was adopted
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The kit's ``w`` is a device's total width over ``ng`` fingers. A patch that doubled ``w``
       alone gave most tails of the study a finger over 10 um, which the sizing reader refuses,
       so the fault's build crashed, and a crash is no catch.
     - The patch of ``tail_width_doubled`` doubles ``w`` and ``ng`` together (3.77 um in one
       finger becomes 7.54 um in two).
     - signoff's faults check, which builds the patched sizing in every run.
   * - 2
     - Whether the doubled tail fails the supply row depends on the sizing. On trial 249 it
       draws 298.8 nA at ss_hot, inside the 350 nA row.
     - The sizing was chosen for noise and margins only. The miss stands in
       ``signoff/pending`` with its figures, and the design is not made weaker to catch it.
     - The pending row ``stage4:faults:tail_width_doubled``, which signoff fails to hold once
       the fault is caught.

Found in the plan of the stretch attempts
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - An attempt with its own sizing file would be judged on the old design: the planted
       faults' patches and builds name ``designs/stage4.toml``, and runs side by side in one
       tree empty each other's ``build/signoff/``.
     - ``runs/stretch/attempt.sh`` judges each attempt by a whole sign-off run in a clone of
       its own beside the project, with the attempt's sizing copied over
       ``designs/stage4.toml``, its generator patch applied, the views rebuilt and a
       ``TMPDIR`` of its own.
     - The records under ``runs/stretch/``, each with the command, the change and signoff's
       own tables.
   * - 2
     - Noise can be bought with area: doubling the units lowers the noise and adds about
       29,000 um2, and would be adopted because the old sizing misses the area row too.
     - Every attempt records both stretch rows. An attempt is adopted only if it meets its row,
       passes every row that the signed-off sizing passes and leaves the other stretch row no
       worse; a trade is stated with both figures in the stretch-row note.
     - The table of attempts in the stretch-row note.

Found in the stretch attempts
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The kit's ``cmim`` draws its TopMetal1 plate around a grid of vias centred on the MIM, so
       the plate's inset from the MIM edge changes with the side, from 0.05 um outside the edge
       (44 um) to about 0.57 um inside. The fences and the dummy ties assume 0.36 um. The first
       try of the noise_cap attempt, with 44 um units, failed TM1.b in 52 places in its
       sign-off run.
     - ``crisp/layout.py`` reads the plate's inset from the PCell and refuses a side that leaves
       less than 0.36 um, naming the nearest sides that keep it. The attempt was run again with
       43.9 um units.
     - ``tests/test_layout.py``: 30.955 um (inset 0.355 um, 12 places of TM1.b under the old
       generator) and a 44 um length are refused, 30.96 um is drawn.
   * - 2
     - Magic numbers the internal nodes of an extraction differently from run to run, and the
       order sets ngspice's pivots. The sign-off run at 6533132 lost ss_cold sample 38 to an
       operating point at NaN that another extraction of the same GDS solved, so a run could
       fail or pass by chance.
     - Every bench sets ``pivrel=1e-2``. On 500 own ss_cold samples of four extraction orders
       and the noise_cap extraction it failed none of 2,500 operating points, against 5 for
       ngspice's default pivoting and 3 for ``pivtol=1e-20``.
     - ``runs/solver/ss_cold_3001.txt`` and ``runs/solver/corners_1001.txt``; the sign-off
       runs at 0c32e0c. A sample that no setting solves would still fail a sign-off run.

Found in laying out stage16
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - stage16's sixteen 16 um units a gate in stage4's arrangement, two rows of checkerboard,
       make a core of 16 columns, about 360 um wide. With the bottom plate on the gates a
       checkerboard cannot join a gate's units on Metal5, because they touch only at corners.
     - The core is eight columns of four, each column of one gate, in a pattern that a mirror
       swaps and whose columns of each gate average to the centre (``crisp/array.py``). Each
       gate's units then see the same kinds of neighbours. In the extraction at b98a14d,
       ``gp`` has 116.6 fF to ``vss`` and 146.2 fF in all, ``gn`` 135.0 fF and 148.1 fF.
     - ``tests/test_array.py`` (centroid and neighbours for every even count up to 40, either
       plate) and ``tests/test_layout.py`` (the same, read from the drawn GDS of 4 and 16
       units with either plate); ``make quality`` in CI, 1.83 fF apart against 5 fF.
   * - 2
     - A bottom plate on Metal5 sits over whatever runs beneath it. The first drawing of the
       top plates ran the ``in`` straps along the rows over the ``gn`` units, and Magic gave
       1.0 fF from ``in`` to ``gn`` against 0.5 fF.
     - Nothing on Metal1 to Metal4 runs under a gate unit. Each column leaves on Metal4 from
       the rim of its lowest unit to its gate's Metal3 bus under the bottom dummy row, and the
       top plates' straps run along the columns over units of their own gate, to headers in
       the dummy rows. ``in`` to ``gn`` is 0.000 fF and ``out`` and ``fb`` to ``gp`` 0.018 fF.
     - ``tests/test_layout.py`` (no Metal1 to Metal4 under a gate unit of the bottom-plate
       core); ``make quality`` in CI.
   * - 3
     - In the first sign-off run of the layout, at d82219d, the gain after extraction was
       0.26% to 0.29% under the schematic's at every corner, and one ff_cold sample of 40
       missed the gain row at 15.630 V/V. The channel laid ``buf_n`` and ``vpr_n``, which carry
       about half of ``out``, right under ``gn``'s track, and their 2.9 fF and 0.9 fF into
       ``gn`` acted as feedback capacitance. The quality check counted only ``out`` and ``fb``.
     - stage16 keeps two empty tracks under the gate tracks (``gate_track_gap`` in the block
       table): 0.92 fF from ``buf_n``, and the gain within 0.005 V/V of the schematic's at
       every corner. ``make quality`` prints each gate's coupling to its own gate bias.
       stage4 keeps its channel, whose 2.8 fF costs about 0.1% of its gain by the same
       reasoning; this was not run.
     - ``runs/stage16/gate_tracks/`` (no, one and two empty tracks, and the gain with groups of
       capacitors left out); the gain rows of stage16's sign-off run in CI.
   * - 4
     - stage4's TopMetal2 gate straps ended 1 um past their last unit's centre, and left four
       TopVia2 cuts wholly outside TopMetal2. The kit's deck, as signoff runs it, checks TV2.d
       only where a TopMetal2 edge crosses a cut, so DRC passed.
     - Every strap runs 0.95 um past its outer cut. stage4's GDS differs from the signed-off
       one only by those strap ends, and its sign-off run at d82219d gives the same verdict.
       The row ``crisp:tool:topvia2_outside`` names the deck's gap.
     - ``tests/test_layout.py``: every cut of both blocks inside both its metals, a case with a
       cut outside, and stage4 against the generator of 2e63cb2.
   * - 5
     - A draw of 300 samples of seed 30 on the extracted stage16 gives three gain samples under
       15.68 V/V at ff_cold (least 15.602 V/V, sample 300070), while signoff's fixed 40 samples
       give 15.763 V/V at least.
     - Not mended. The row is met as specified. The tail is listed in the stage16 note for a
       sizing study, and its cause is not traced.
     - ``runs/stage16/draw/seed30.txt``.

Found in building pga on its schematic
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The short transient (20 periods) against the same bench run for 240 periods, at ss_cold
       and ff_hot and settings 1 and 4. At setting 4 they differ by 0.0148% (ss_cold) and
       0.0016% (ff_hot), within the 0.02% asked. At setting 1 neither length gave a figure with
       a 10 us step, because ngspice stopped on a timestep too small once stages 3 and 4 were
       overdriven.
     - The short run is kept. The bench holds its step to 1 us at settings 1 and 2, where every
       run then finishes. At that step the two lengths differ by 0.0172% (ss_cold) and 0.0048%
       (ff_hot) at setting 1.
     - ``runs/pga/thd_length/results.txt`` and ``setting1.txt``, ``runs/pga/thd_fine_step/``;
       the THD row of the chain's sign-off run in CI.
   * - 2
     - The gain error at 256, line by line: the four stages' loop-gain error is 0.87% to 1.37%
       nominal against the 1.0% budget, each stage 0.19% to 0.35% low against 0.25%; the
       gate-bias loss reaches 0.49% in one stage of a mismatch sample at ff_cold, and the chain
       -2.17% there (seed 2022 of our own draw); the multiplexer 0.002%; coupling is zero on the
       schematic.
     - Not mended here. The chain's stage is to be sized for the chain, with more loop gain at
       200 Hz and a gate-bias corner that stays low over mismatch.
     - ``runs/pga/budget/gain_budget.txt``; the row ``pga:spec:gain_error_mismatch`` in
       ``signoff/pending``.
   * - 3
     - The multiplexer's on resistance and leakage. The first sizing, thin-oxide switches of
       1 um and 2 um by 0.5 um and a thin decoder, leaked 8.9 nA through an off switch at
       ff_hot with 0.6 V across it, and the decoder drew 55 nA there. In that sizing's sign-off
       run, the change from setting 3 to 4 took 374 us at ff_hot, and 320 us to 430 us in three
       mismatch samples of our own.
     - The switch's nMOS and the whole decoder are thick-oxide: off leakage 5.5 pA (0.6 V to
       0 V) and 42.5 pA (to 1.2 V) at ff_hot, 0.06 pA at ss_cold; on resistance 35 kohm to
       570 kohm (ss_cold, mid-rail) against 1 Mohm; decoder 0.06 nA at ff_hot. The same
       change now settles in 16 us at most.
     - ``runs/pga/budget/mux.txt`` and ``currents.txt``; ``runs/pga/switch_check/``; the
       switch and supply rows of the chain's sign-off run in CI.
   * - 4
     - The later stages' clipped outputs reaching ``out`` through the off switches at setting 1.
       On the schematic an off switch couples under 0.1 aF side to side and leaks at most
       42.5 pA from a clipped stage, so three of them inject 0.13 nA into ``out``. THD at
       setting 1 is 0.108% to 0.252% over the corners, against 0.171% to 0.317% at setting 4,
       where no stage clips.
     - None needed on the schematic. The 0.2 fF of the plan is a layout quantity, for the
       extraction.
     - The THD row at setting 1 in the chain's sign-off run in CI.
   * - 5
     - What the overload does to the stages' gate nodes. A 100 mV burst at 256 drives the
       ``gp`` nodes of stages 3 and 4 from the supply to 18 mV below ground at ff_hot, their
       pseudo-resistors' junctions conduct, and ``out`` takes 55 ms to 105 ms to return within
       10 mV, stage 4's gates 57 ms to 139 ms, after an overshoot of up to 86 mV.
     - Characterised only, outside CI; no row judges recovery.
     - ``runs/pga/overload/``.
   * - 6
     - 61 of signoff's 240 op samples and 17 of its 80 ac samples find no operating point. With
       four stage4 cells in one matrix, the top plates on the gate nodes leave each gate's pivot
       at the level of round-off. Bench options did not cure it in samples of our own; the
       bottom plates on the gates, as in stage16, solved every sample tried.
     - Not mended in this chain, whose cells are stage4's. Both mismatch rows stand
       unmeasured in ``signoff/pending``.
     - ``runs/pga/solver/count.txt`` and ``options.txt``.
   * - 7
     - ``crisp.simulate`` voided any run whose log held the word "error", and the ac bench
       prints ``gain_error``.
     - A printed figure is not trouble, whatever its name.
     - ``tests/test_benches.py`` (a figure named with the word, an error line after it, and a
       figure of nan).

Found in what the figures hold under
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - stage16's THD, ``vref`` and the chain's switch settling were given without their
       conditions: the benches' node shunt, 0.6 V, both select lines switched together.
     - Named beside the figures in the datasheets, both notes and ``signoff/pending``.
     - ``tests/test_datasheet.py``.
