stage4 gate bias
================

Each input gate of ``stage4`` is held at its DC level by an element that joins it to its
reference, ``gp`` to ``vref`` and ``gn`` to ``fb``. The element must carry the gate current of
the input device with a small drop, stay far stronger than the gate's own conductance, keep the
corner it makes with the feedback unit low, and stay linear while the output swings 0.7 Vpp.
The first pass held the element's gate at a fixed voltage, so the element turned on hard over
one half cycle, pumped charge onto ``gn`` and moved the output's DC level by 170 mV to 200 mV.
We replaced it with an element whose gates and well follow its own common node.

Element
-------

Each side is two ``sg13_hv_pmos`` pseudo-resistors in series. Their n-well is their common node
(``mid_p``, ``mid_n``), and their gates sit on ``vpr``, one replica gate-source voltage below a
buffered copy of that node. The copy ``buf`` is made by an NMOS source follower on ``mid`` and a
matched NMOS diode that shifts its output back up. The replica is a wide ``sg13_hv_pmos`` diode
from ``buf`` to ``vpr``, carrying a small mirror of the reference current. Each pseudo-resistor
therefore sees the replica's source-gate voltage at any level of ``mid``, so its conductance
does not change over the swing, and the two halves in series conduct alike in both directions.

.. list-table:: Devices of one side, and the shared feed
   :header-rows: 1

   * - Role
     - Device
     - W / L (um)
     - Current at tt (nA)
   * - pseudo-resistors ``xpseudo_pa``, ``xpseudo_pb``
     - ``sg13_hv_pmos``
     - 0.6 / 2 each, in series
     - carries the gate current only
   * - follower ``xfollower_p``, level shifter ``xlevel_p``
     - ``sg13_lv_nmos``
     - 0.15 / 10 each, matched
     - 2.82 and 3.03
   * - follower sink ``xfollower_sink_p``
     - ``sg13_hv_nmos``
     - 6 / 10
     - 5.85
   * - feed ``xfeed_p``
     - ``sg13_hv_pmos``
     - 4.4 / 10
     - 4.17
   * - replica ``xreplica_p``
     - ``sg13_hv_pmos``
     - 75 / 1, ten fingers, well on ``buf_p``
     - 1.14
   * - replica sink ``xreplica_sink_p``
     - ``sg13_hv_nmos``
     - 1.4 / 10
     - 1.14
   * - feed sink and feed reference (shared)
     - ``sg13_hv_nmos``, ``sg13_hv_pmos``
     - 4 / 10 each
     - 3.79

The sinks are mirrors of the 20 nA reference diode (``sg13_hv_nmos`` 20 / 10, two fingers).
The feed is sized so that the level shifter and the follower carry equal currents
(feed = replica + level, follower sink = follower + level), because a current imbalance
between them shifts ``buf`` away from ``mid`` and scales the conductance exponentially. The
narrow sinks carry about 15% less than their ratios. The element draws 17.8 nA from ``vdd`` at
tt and nothing from ``vref`` (``runs/currents/stage4_tt.txt``).

Requirements
------------

The architecture asks the element to hold four requirements at every corner and in every
mismatch sample. The table gives the worst figure of the chosen element on the schematic.
Drops, ``fhp`` and the feedback factor are over 40 mismatch samples at every corner
(``signoff sim signoff/stage4.toml gate_bias --schematic --samples 40 --corner C`` at
3b34dfb, recorded in ``runs/gate_bias/mismatch/``). THD is at the seven corners without
mismatch (``runs/gate_bias/study.py``, candidate ``tracking_pair_2um``).

.. list-table::
   :header-rows: 1

   * - Requirement
     - Limit
     - Worst
     - Where
   * - ``gp - vref``
     - within 30 mV
     - -19.2 mV
     - ff_hot, mismatch
   * - ``out - gn``
     - within 30 mV
     - 17.3 mV
     - ff_hot, mismatch
   * - DC feedback factor
     - at least 0.8
     - 0.907
     - ff_hot, mismatch
   * - ``fhp`` across one feedback unit
     - at most 20 Hz
     - 15.9 Hz (lowest 5.8 Hz at ss_hot)
     - ff_cold, mismatch
   * - THD at 0.7 Vpp, whole block
     - 0.3% for the element's share
     - 0.137%
     - fs_hot

The element's share of THD is below the whole block's figure. With the element replaced by
100 Gohm resistors (candidate ``ideal_100g``, a diagnosis and never a design) the amplifier alone
gives 0.035% to 0.091%, so the element adds at most about 0.1%.

The conductance runs from 53 pS to 131 pS over corners and mismatch. It is highest in the cold
corners, because the replica sets the gate-source voltage for a fixed current and a
subthreshold device's conductance at that current goes as one over the thermal voltage. Within a
corner it spreads by a factor of about 2.3. We take this to be threshold mismatch of the
1.2 um2 pseudo-resistors, but no run has isolated it. The replica sink was cut from 2 um to
1.4 um wide to leave room for the spread. With the 2 um sink (c784467, recorded in
``runs/gate_bias/mismatch_sink_2um/``) ``fhp`` reached 25.2 Hz at ff_cold, 23.1 Hz at sf_cold
and 21.3 Hz at ss_cold over 40 samples.

Under signal the output settles. Over 240 periods of 200 Hz from the operating point the cycle
mean of ``out`` is 581 mV (ss_cold) to 628 mV (ff_hot), and it moves by under 0.1 mV over the
last 40 periods at every corner. The first pass settled at 390 mV to 444 mV.

The settled mean still moves away from ``vref``, because the element conducts unequally over
the two halves of the swing and so rectifies part of it. At ff_hot the cycle mean of
``out - gn`` moves from 13.0 mV at DC to 58.0 mV under 0.7 Vpp, past the 30 mV that the gate
drops are held to at DC, and ``out`` settles 31.6 mV above its DC level. At ss_cold it settles
18.3 mV below (``runs/review3/``, rectification probe, at 578cfde). Over
40 mismatch samples at every corner (``runs/tran_mismatch/``, schematic, at d1c9136) the
settled mean spreads from 533 mV (ss_cold) to 701 mV (ff_cold), with a sigma of 21 mV to 34 mV
a corner. Every sample settled within 0.65 mV over 40 periods, and THD stayed at or under
0.191%. A mean of 701 mV puts the top of a 0.7 Vpp swing at 1.05 V. No row of the
specification judges the settled mean, so the spread is recorded here and in the design
review.

Study
-----

The study runs the op, gate_bias, tran and noise benches on each candidate at the seven
corners (``.venv/bin/python runs/gate_bias/study.py``, results in
``runs/gate_bias/study.csv``, rerun at 94021bd). It lists a THD as settled only where the
drifts of ``out``, ``gp`` and ``gn`` are all known and each is within the limit of its
settling row in ``signoff/stage4.toml`` (1 mV), and as unsettled otherwise. The candidates are:

- ``first_pass``, the netlist at 22b120b: one ``sg13_hv_pmos`` 0.3 / 10 whose gate sits on a
  replica diode fed from ``vref``, the bias-controlled pseudo-resistor of the architecture.
- ``stacked_first_pass``, the same with each element split into four 0.3 / 2.5 devices in
  series, which splits the swing.
- ``diode_stack``, two diode-connected ``sg13_hv_pmos`` 0.3 / 10 back to back on each gate.
- ``tracking_pair_2um``, the chosen element with the 2 um input devices.
- ``tracking_pair_4um``, the chosen element with 4 um input devices.
- ``ideal_100g``, 100 Gohm resistors, for the amplifier's own THD only.

.. list-table:: Range over the seven corners
   :header-rows: 1

   * - Candidate
     - ``gp - vref`` (mV)
     - ``fhp`` (Hz)
     - Feedback factor
     - THD (%)
     - Settled ``out`` (mV)
     - Input noise (uVrms)
   * - ``first_pass``
     - -4.0 to 0.4
     - 4.4 to 22.5
     - 0.976 to 1.046
     - 2.17 to 4.05
     - 390 to 444
     - 80 to 164
   * - ``stacked_first_pass``
     - -3.3 to -0.3
     - 4.8 to 27.8
     - 1.00 to 1.01
     - 6.43 to 7.15
     - 330 to 363
     - 81 to 192
   * - ``diode_stack``
     - -83 to -77
     - 0.007 to 0.058
     - 0.066 to 0.48
     - none settled
     - 433 to 570
     - 83 to 94
   * - ``tracking_pair_2um``
     - -14.8 to -1.5
     - 8.0 to 11.4
     - 0.936 to 0.996
     - 0.120 to 0.137
     - 581 to 628
     - 93 to 121
   * - ``tracking_pair_4um``
     - -30.1 to -1.5
     - 8.0 to 11.2
     - 0.877 to 0.994
     - 0.099 to 0.136
     - 581 to 665
     - 76 to 112
   * - ``ideal_100g``
     - -66 to 0.2
     - 1.0 to 1.2
     - 0.699 to 0.975
     - 0.035 to 0.091
     - 586 to 600
     - 76 to 100

Notes on the table:

- A feedback factor above 1 in the first pass is a measurement artefact. The element's
  conductance depends on the level of ``out`` there, so the small-signal ratio at 1 mHz is not
  the ratio of conductances.
- The diode stack has no operating point by gmin or source stepping at ss_cold, ff_cold,
  ff_hot and sf_cold, and the study's runner refuses a point found otherwise. Where it ran,
  its conductance was 0.07 pS to 0.5 pS, the drop on ``gp`` was about 80 mV and the output
  drifted by 1.2 mV to 2.5 mV over the last 40 periods, so none of its THD counts as settled.
- The stacked first pass has no operating point at sf_cold, and its gate_bias bench none at
  ff_hot. The settling of its gates at ff_hot is therefore not known, and its THD there
  (7.12%) is listed as unsettled, outside the range in the table.
- The stacked first pass is worse than the first pass. Each device of the stack still has its
  gate on a fixed voltage, and the devices near the swinging end see the most of it.
- The resistors' 10 pS is below the gate slope at ff_hot, so the feedback factor falls to 0.70
  there. The tracking element is about eight times stronger.

The resistors also check the gate_bias bench against a hand figure. It reads 9.97 pS to
10.10 pS for the 100 Gohm resistors, and ``fhp`` of 1.0 Hz to 1.2 Hz against
10 pS / (2 pi 1.45 pF) = 1.10 Hz. The feedback factor of 0.699 at ff_hot gives a gate slope of
10 pS (1 / 0.699 - 1) = 4.3 pA/V, against 4.9 pA/V for a 2 um device in the architecture's
table of gate currents.

Input width
-----------

The element allows 2 um input devices, not 4 um. With 4 um devices the gate current doubles
and the drop on ``gp`` reaches -30.1 mV at ff_hot without mismatch, past the 30 mV limit, and
the feedback factor falls to 0.877. Scaling the 2 um mismatch figures (not simulated), the
drop would reach about -39 mV in mismatch, and holding it inside 30 mV would need about 1.3
times the conductance. That puts ``fhp`` at about 21 Hz in the ff_cold mismatch samples, so
at 4 um the drop and ``fhp`` requirements cannot both be met, by a margin of about 5%. The noise
that 4 um would buy is small, 76 to 112 uVrms against 93 to 121 uVrms, because the element,
the gate current and the mirrors add noise beside the input pair's flicker noise. Both miss the
40 uVrms stretch row by more than a factor of 2. Split by device group with the 2 um devices
(noise-split probe in ``runs/review3/``, at 578cfde), the input pair gives 62% to 64% of the
noise power from 1 Hz to 10 kHz at tt, ff_hot and ss_cold, the pseudo-resistors 18% to 19% and
the cascode load 17% to 18%. Most of the pseudo-resistors' share lies below ``fhp``.

Simulation hazard
-----------------

The gate nodes, the common nodes and the wells sit behind tens of gigaohms, and in a few
mismatch samples ngspice's gmin and source stepping fail. Its fallback, a 10 us transient,
then stopped at a point that was not a DC solution (the feed mirror off, the gain near zero,
the supply current negative). Every deck therefore lengthens that fallback to 2 s in 1 ms
steps and shunts every node with 1e14 ohm. Over 40 samples at every corner the op, ac and
gate_bias benches then gave no such point (``runs/gate_bias/mismatch/``).

Magic numbers the internal nodes of an extraction differently from one run to the next, and the
order of the nodes sets ngspice's pivots. In the sign-off run at 6533132
(``runs/solver/record_6533132.md``) one order left sample 38 at ss_cold at NaN through gmin
stepping, source stepping and the transient fallback, while another extraction of the same GDS
solved it by gmin stepping. The matrix holds the 18 S of the MIM model's plate resistors beside
the picosiemens of the gate nodes. ``runs/solver/pivot.py`` ran the op bench at ss_cold on 500 samples of our own draw
(seeds 3001 to 3500) for four extractions of the stage4 layout and for the extraction of the
noise_cap attempt, under three pivot settings (``runs/solver/ss_cold_3001.txt``):

.. list-table:: Operating points that failed at ss_cold, of 2,500
   :header-rows: 1

   * - Setting
     - Failed
   * - ngspice's default (pivtol 1e-13, pivrel 1e-3)
     - 5
   * - pivtol=1e-20
     - 3
   * - pivrel=1e-2
     - 0

Every bench now sets ``pivrel=1e-2`` (since 0c32e0c). Where both settings solve a sample, the
figures differ by at most 0.57 nA of supply current and 0.15 mV of offset, small against the
350 nA and 20 mV rows. At every corner, 40 samples (seeds 1001 to 1040) of the four extractions
and of the schematic solved under both the default and ``pivrel=1e-2``, within 0.034 nA and
0.18 mV of each other (``runs/solver/corners_1001.txt``). The sign-off run at 097b345 used
pivtol=1e-20. A sample that no setting
solves would still void a sign-off run, because signoff fails a row with a run that gave no
value.
