stage4 layout
=============

The ``stage4`` layout is drawn by ``crisp/layout.py`` from ``designs/stage4.toml`` (the stage note
describes the floorplan). This note covers what the layout adds to the circuit: the wiring on
the two gate nets, the couplings that move the closed-loop gain, and the checks that hold the
layout.

.. image:: stage4_layout.png
   :alt: stage4 layout, capacitor array above the transistor rows

The cell drawn from the signed-off sizing (trial 249 of the study of the front) is 229.6 um by
159.1 um (36,536 um2). It passes the kit's DRC deck, LVS with device sizes, and every binding row
on the netlist extracted with resistance, in the sign-off run at d82219d (``runs/stage4/signoff/``,
figures in the stage note). The dummy rows above and below the capacitor core have been 16 um
tall since 6533132, which took 30 um off the height of 189.1 um (stage4 stretch rows, Area).
Trial 249's longer bottom sources and pair widen the transistor rows by 6.4 um against the
hand-made sizing's 223.2 um (its cell was 223.2 um by 188.4 um, 42,042 um2, with full dummy
rows). The figures of the sections below, up to the layout checks, were taken on the hand-made
sizing at the commits they name, and ``make quality`` on the signed-off layout is given at the
end of the next section.

Two faults of the generator showed first on this sizing and were mended at 904c510. A pin
whose centre fell between grid points, as a length of an odd number of 5 nm steps puts it
(the pair's 2.845 um), gave a Metal1 stub of 0.155 um once its edges snapped (M1.a). Two stubs
of one net (``vfeed``) that landed 0.335 um apart each took a via, 0.145 um apart (V1.b). Pin
centres are now on the grid, and stubs of one net closer than the via pitch share a via.

The TopMetal2 gate straps ended 1 um past the centre of their last unit, while its outer TopVia2
cut lay 2 um past it, so four cuts lay wholly outside TopMetal2. The kit's deck checks TV2.d
only where a TopMetal2 edge crosses a cut, and passed them. Since d82219d every strap runs
0.95 um past its outer cut, and a test holds every cut of the drawn blocks inside both its metals.
The cell is otherwise the one signed off at 0c32e0c (``tests/test_layout.py`` compares the two),
and the sign-off run at d82219d gives the same verdict and figures within 0.03 mV of offset.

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

On the signed-off layout ``make quality`` at 6533132 gives 96.40 fF of wiring on ``gp`` and
97.76 fF on ``gn`` (1.36 fF apart against the 5 fF limit), 0.13 fF from ``out`` and ``fb`` to
``gp``, 0.38 fF from ``in`` to ``gn``, and a predicted gain error of +0.028%. With full dummy
rows at 904c510 the same run gave 98.41 fF and 99.77 fF and the same couplings. The shorter
bottom dummy row shortens the vertical gate straps. The core and its strap rows are those
of the hand-made layout.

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

Design rules
------------

Signoff's DRC runs the kit's KLayout decks on the cell in three passes, one thread each. The
groups below are those that the logs of the sign-off run list.

.. list-table::
   :header-rows: 1

   * - Pass
     - Deck
     - Rule tables
   * - front end
     - ``ihp-sg13g2.drc``, deep mode
     - NWell, PWell:block, nBuLay, Activ, ThickGateOx, GatPoly, pSD, Cont, ContBar and the
       fillers of Activ and GatPoly, the NPN substrate tie, the Schottky diode, latch-up
   * - back end
     - ``ihp-sg13g2.drc``, flat
     - Metal1 to Metal5, the vias, TopMetal1 and TopMetal2, their fillers, Passiv, MIM, pad,
       solder bump, copper pillar, seal ring, metal slits, LBE, pins, off-grid, angle and
       forbidden layers
   * - extra
     - ``sg13g2_maximal.drc``, flat
     - the extra rules of NWell, PWell:block, nBuLay, nBuLay:block, Activ, Activ:filler and LBE

Two groups of the kit are left out, and every run says so in its own words:

- "density rules run only on cells with density = true". The configuration does not set it
  for stage4. Density belongs to the finished tile, where fill is added around and over the
  block. Run once outside signoff with the kit's ``run_drc.py --density_only`` on the GDS of
  this issue, the block alone fails the minimum of every layer it barely uses (Metal1 1.17%
  against 35%), and also the maximum of Metal5, at 62.47% against 60% (M5.k), because the MIM
  plates cover most of the cell. Fill cannot lower that figure, so the tile around the block
  must carry less Metal5. The same run on the GDS at 6533132, with the shorter dummy rows, gives
  Metal5 at 55.15%, inside the maximum, and Metal1 at 1.44%.
- "antenna rules are not run". Antenna ratios follow the wiring of the whole tile, which
  reaches the block's pins. Run once outside signoff with ``run_drc.py --antenna_only`` on the
  same GDS, the block alone gave no violation.

Latch-up and wide-metal spacing
-------------------------------

Two of the kit's rules are measured by own scripts as well as by the kit's deck. Both run in CI
on the built GDS, print the place of the worst case and fail on a miss or on a file they cannot
read.

``rules/latchup.py`` (``make latchup``) gives the greatest distance from any point of an N+ area
outside an n-well to a substrate tie, against 20 um (LU.b). The kit's deck flags an N+ area only
when no part of it lies within 20 um of a tie, so a long area tied at one end passes there and
fails here. On the layout of this issue it gives 11.200 um at (64.250, 12.300) um, on the top
edge of a bottom-mirror device straight above the substrate rail (1.1 um high), which is 12.3 um
minus 1.1 um.

``rules/wide_metal.py`` (``make wide-metal``) gives the least space beside wide lines:

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Width over
     - Run over
     - Least space
     - stage4
   * - M1.e
     - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
     - 17 wide parts, nothing within 0.44 um
   * - M1.f, Mn.f
     - Metal1 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
     - Metal5 0.800 um, no wide line on the others
   * - Mn.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
     - nothing within 0.48 um
   * - TM2.bR
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um
     - no wide line

The Metal5 figure is the space between a dummy unit's bottom plate and its neighbour's, 2.0 um
apart with the plates 0.6 um beyond the MIM on each side. The kit's deck does not see two wide
lines that face each other, because a wide part shields its own line, so this space is
measured only here. The typed rule values are compared with the kit's in the tests. Each
script's cases just inside and just past its limits are run through the kit's deck as well,
which flags exactly the cases the script fails, apart from the long N+ area above.

Planted faults
--------------

Each fault is a patch under ``tests/faults`` that signoff applies to a copy of the project,
rebuilds and judges. In the sign-off run at 94021bd every entry was caught. The figures with
each fault are from ``signoff sim`` on a patched copy, apart from the THD entry, whose figures
are from that sign-off run, and the clean ones from the sign-off run at ae23000.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Seen with the fault
   * - ``tail_width_doubled``
     - tail 5.6 um wide in the sizing
     - supply current
     - 306.5 to 379.0 nA (ss_hot worst) against 218.5 to 257.9 nA clean
   * - ``feedback_unit_open_lvs``
     - MIM of the feedback unit left out of the layout, plates kept
     - LVS
     - 2 MIM groups in the layout, 3 in the schematic
   * - ``feedback_unit_open_gain``
     - the same, and the unit left out of the netlist
     - gain
     - 48.3 to 66.3 V/V
   * - ``pseudoresistor_shorted_gain``
     - both devices of the feedback pseudo-resistor shorted in layout and netlist
     - gain
     - 0.985 to 0.988 V/V
   * - ``pseudoresistor_shorted_thd``
     - the same
     - THD
     - 1.434% at ss_cold, 0.050% to 0.206% at the other corners
   * - ``metal_space_cut``
     - fb edge wire 0.15 um from the out track
     - DRC
     - M2.b at (220.401, 15.025) um
   * - ``guard_ring_open``
     - n-tap ring without its right side
     - ``make guard-ring``
     - gp and gn gates outside every closed n-tap ring

The plates of the opened feedback unit are drawn 29 um wide, under the 30 um width at which
the kit asks for a slit, so that the fault leaves DRC clean. With the feedback
pseudo-resistor shorted the stage is a follower, and its gate node ``gn`` merges into ``fb``.
The THD bench probes only ``out`` and always prints THD, so the THD row misses at ss_cold. The
output also drifts by 1.80 mV to 3.11 mV over the last 40 periods at every corner, which the
settling row of ``out`` would fail as well.

Views
-----

``make lef`` writes the LEF abstract with Magic (``crisp/lef.tcl``) from the GDS. It is
committed as ``lef/stage4.lef``. Signoff's ``lef`` check holds it to the layout, and its
``rebuilt`` check holds it equal to the one built in CI. The picture above is made by ``make
picture`` from the built GDS.
