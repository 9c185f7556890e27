stage4 layout
=============

The ``stage4`` layout is drawn by ``crisp/layout.py`` from ``designs/stage4.toml`` (the stage note
describes the floorplan). This note covers what the layout adds to the circuit: the wiring on
the two gate nets, the couplings that move the closed-loop gain, and the checks that hold the
layout.

.. image:: stage4_layout.png
   :alt: stage4 layout, capacitor array above the transistor rows

The cell is 223.2 um by 188.4 um (42,042 um2). It passes the kit's DRC deck, LVS with device
sizes, and every binding row on the netlist extracted with resistance, in the signoff run at
ae23000 (SIGNOFF PASS, figures in the stage note).

Gate nets
---------

The gain is set by the ratio of the MIM units, so every parasitic capacitance on ``gp`` and
``gn`` moves it. The architecture's gain error budget holds the wiring of the two gate nets
within 5 fF of each other and the couplings from ``out`` to ``gp`` and from ``in`` to ``gn``
under 0.5 fF each. Every closed-loop bench joins ``fb`` to ``out``, so the coupling from ``fb``
to ``gp`` is counted with that from ``out``.

``make quality`` runs ``signoff extract``, which writes the netlist that signoff simulates
(``build/extracted/stage4.spice``). ``python -m crisp quality`` then sums its capacitors by
the nets they join, and fails on a miss. It also predicts the closed-loop gain with an ideal amplifier from the
charge balance on the two gates, with the units at 1.4415 pF (the kit's 1.5 fF/um2 over
31 um by 31 um).

.. list-table:: Gate-net wiring from the extracted netlist
   :header-rows: 1

   * - Figure
     - Limit
     - a6fca50, before the fences
     - ae23000
   * - wiring on ``gp`` (fF)
     -
     - 90.8
     - 96.6
   * - wiring on ``gn`` (fF)
     -
     - 92.4
     - 98.0
   * - difference (fF)
     - 5
     - 1.58
     - 1.44
   * - ``out`` and ``fb`` to ``gp`` (fF)
     - 0.5
     - 0.62 (miss)
     - 0.13
   * - ``in`` to ``gn`` (fF)
     - 0.5
     - 2.02 (miss)
     - 0.38
   * - ``in`` to ``gp``, beside the input units (fF)
     -
     - 8.45
     - 8.45
   * - ``fb`` to ``gn``, beside the feedback unit (fF)
     -
     - 2.09
     - 2.08
   * - predicted gain error
     -
     - +0.037%
     - +0.029%

Both columns come from ``python -m crisp quality`` on the extraction of the signoff run of
that commit. ``make quality`` on ``signoff extract`` gives the same figures at ae23000. The two largest
terms are the wiring beside the input units, which raises the gain by 0.15%, and the wiring
beside the feedback unit, which lowers it by 0.14%. They nearly cancel. The imbalance and the
two cross couplings move the gain by less than 0.03% each, far inside their 0.5% and 0.3%
budget lines.

The gain formula is held by a test against ngspice (``tests/test_parasitics.py``), on a divider
with an ideal amplifier and parasitics of tens of femtofarads, where the two agree within
1e-5. The extracted gain at tt (3.97898) lies 0.023% below the schematic's (3.97989, ``signoff
sim ... ac --corner tt --schematic``). That difference also carries the loop gain lost to wiring
elsewhere in the stage, so it does not check the gate-net term alone.

Fences
------

In the first layout every gap between units was 2 um, and a gate's TopMetal1 plate faced the
Metal5 bottom plate of the neighbouring unit of the other gate. Magic's extraction gives
TopMetal1 edges a large fringe onto Metal5 (65.9 aF/um, with an 8 um halo), so ``in`` coupled
2.02 fF to ``gn``, and ``fb`` 0.62 fF to ``gp``. In the variants below a Metal5 shield in the
gap hardly lowered that coupling, and a TopMetal1 line did, so we read the model as taking the
fringe out to the facing TopMetal1 edge.

The gaps between core units are now 4.2 um, room for a 1.64 um TopMetal1 fence with its
1.64 um space on each side. The fences lie on ``vss`` and reach the Metal5 of the dummy ring
through TopVia1 at both ends. The gaps beside the dummies stay at 2 um, and the TopMetal2 gate
straps are 2 um wide (the least), so that they cross less of the other gate's bottom plates.

We tried these variants of the generator at a6fca50 in a scratch tree. Each was drawn and
extracted with ``signoff extract signoff/stage4.toml``, and the sums were taken as
``make quality`` takes them. The variants were not kept as scripts.

.. list-table:: Array variants, extracted couplings
   :header-rows: 1

   * - Variant
     - ``in`` to ``gn`` (fF)
     - ``fb`` to ``gp`` (fF)
     - Area (um2)
   * - 2 um gaps (a6fca50)
     - 2.02
     - 0.62
     - 40,888
   * - 2.6 um gaps
     - 1.53
     - 0.48
     - 41,284
   * - 2.6 um gaps, 0.2 um Metal5 fence
     - 1.50
     - 0.47
     - 41,284
   * - 6 um gaps
     - 0.94
     - 0.31
     - 46,885
   * - 4.2 um gaps
     - 1.07
     - 0.34
     - 43,872
   * - 4.2 um gaps, TopMetal1 fence, 3 um straps
     - 0.44
     - 0.17
     - 43,872
   * - 4.2 um gaps, TopMetal1 fence, 2 um straps
     - 0.41
     - 0.15
     - 43,872
   * - 4.2 um between core units, 2 um beside the dummies, fence, 2 um straps (ae23000)
     - 0.38
     - 0.13
     - 42,042

The fences cost 1,154 um2, so the area stretch row (40,000 um2) is missed by 5%, where it was
missed by 2%. These couplings are Magic's model of the layout. No field solver was run.

Guard rings
-----------

``rules/guard_ring.py`` (``make guard-ring``, run in CI on the built GDS) traces ``gp`` and
``gn`` from their names in the GDS to the gates of the input pair, and confirms that a closed
n-tap ring and a closed p-tap ring enclose every one of them. The generator writes the two
names on Metal2, with no pin, beside the straps' via stacks. A ring counts as closed only where
its tap area has a hole, and shapes that meet at a single corner are kept apart. On the layout
at ae23000 it prints:

.. code-block:: text

   closed rings: 1 ntap, 1 ptap
   gp: 2 gates
     gate (107.380, 31.000)-(108.380, 32.000) um
     gate (114.820, 31.000)-(115.820, 32.000) um
     ntap ring (103.160, 28.900)-(120.040, 34.100) um encloses 2 of 2
     ptap ring (101.660, 27.400)-(121.540, 35.600) um encloses 2 of 2
   gn: 2 gates
     gate (109.860, 31.000)-(110.860, 32.000) um
     gate (112.340, 31.000)-(113.340, 32.000) um
     ntap ring (103.160, 28.900)-(120.040, 34.100) um encloses 2 of 2
     ptap ring (101.660, 27.400)-(121.540, 35.600) um encloses 2 of 2
   GUARD RING PASS

The check finds rings from Activ, NWell and pSD alone. It does not confirm that a ring has
contacts or that it is tied to the right net. LVS confirms that the pair's well is on the
tail node, and the n-tap ring is that well's only tie. Nothing confirms the net of the p-tap
ring, because the extraction takes the substrate as ``vss``. The planted fault ``guard_ring_open`` draws the
n-tap ring without its right side, and signoff confirms that the check then fails.

Views
-----

``make lef`` writes the LEF abstract with Magic (``crisp/lef.tcl``) from the GDS. It is
committed as ``lef/stage4.lef``. Signoff's ``lef`` check holds it to the layout, and its
``rebuilt`` check holds it equal to the one built in CI. The picture above is made by ``make
picture`` from the built GDS.
