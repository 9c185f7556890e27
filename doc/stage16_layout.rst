stage16 layout
==============

The ``stage16`` layout is drawn by ``crisp/layout.py`` from ``designs/stage16.toml``, with the
same generator and floorplan as stage4: the capacitor core in a ring of dummies on top, the gate
bias of each gate beside its strap below the array, then the pair in its guard rings, the PMOS
row and the NMOS row. Only the capacitor core and its wiring differ, because stage16 puts the
bottom plate of every unit on the gate (stage16 note, The plate on the gate).

.. image:: stage16_layout.png
   :alt: stage16 layout, capacitor core of eight columns and four rows above the transistor rows

The cell is 251.2 um by 170.7 um (42,863 um2). It passes the kit's DRC deck, LVS with device
sizes and every binding row on the netlist extracted with resistance, in the sign-off run at
cdf11c0 (``runs/stage16/signoff/``, SIGNOFF PASS, figures in the stage16 note).

Capacitor core
--------------

The 32 units of 16 um by 16 um stand in eight columns of four. Each column holds units of one
gate, so that its bottom plates join on Metal5 across the row gaps and leave the column at its
lowest unit. From left to right the columns are on ``gp``, ``gn``, ``gn``, ``gp``, ``gn``,
``gp``, ``gp`` and ``gn``. A left-right mirror swaps the two gates, so each gate sees the same
kinds of neighbours (over its sixteen units, 20 sides face the other gate, 8 its own gate beside
them, 24 its own gate above and below, and 12 a dummy), and
the column of each gate's units averages to the centre column. The feedback unit is the ``gn``
unit nearest the centre, in the fifth column and second row.

``crisp/array.py`` chooses the arrangement for any even unit count on each gate. With the bottom
plate on the gates, a pattern of columns that is swapped by the mirror and centred needs a
multiple of four columns, at least eight, so two units a gate take a checkerboard of two by two
instead, whose top units leave through the outer gaps. With the top plate on the gates the core
is stage4's checkerboard of two rows. ``runs/layout_range/run.sh`` draws seven other counts and
plates and runs DRC, LVS and ``python -m crisp quality`` on each (``results.txt`` there). All seven
pass DRC and LVS. The top-plate core of 6 and of 16 units a gate misses the 0.5 fF from ``in`` to
``gn`` (0.625 fF and 1.833 fF), because its Metal4 lanes of ``in`` run under every unit of a
row. No block uses that core at those counts.

The bottom plate on the gate
----------------------------

A bottom plate on Metal5 sits over whatever runs beneath it, so nothing on Metal1 to Metal4
passes under a gate unit (``tests/test_layout.py`` measures it on the drawn core). Each column
drops a Metal4 line from three Via4 in the Metal5 rim of its lowest unit, down under the bottom
dummy row, to its gate's Metal3 bus there: ``gp``'s 10 um and ``gn``'s 6 um above the row's
lower edge. The dummies' plates, on ``vss``, lie over both buses. Each bus leaves at its own side,
below the first dummy column, on Metal4 to the gate's track in the channel above the pair.

The top plates are on ``in``, ``vss`` and ``fb``. Their TopMetal2 straps run along the columns,
so a strap passes only over units of its own gate:

- ``in`` goes up from each ``gp`` column to a strap across the top dummy row, and leaves at the
  left edge, where its pin is.
- ``vss`` goes down from each ``gn`` column and lands on the plate of the dummy below it.
- ``fb`` goes down from the feedback unit beside the ``vss`` strap of its column to a strap across
  the bottom dummy row, which leaves on the right beside ``out``.

The first drawing ran ``in`` along the rows over the ``gn`` units, and Magic gave 1.0 fF from
``in`` to ``gn``, against the 0.5 fF of the gain error budget. The TopMetal1 fences on ``vss``
between core units are stage4's.

Gate tracks
-----------

In the channel above the pair, stage4's generator lays the tracks of each element's inner nets
(``mid_n``, ``vpr_n`` and ``buf_n`` on the ``gn`` side) right under the gate tracks. These nets
carry about half of ``out``, so a coupling from them into ``gn`` acts as feedback capacitance.
In the first sign-off run of the layout (at d82219d, kept in ``runs/stage16/gate_tracks/``), the
gain was 0.26% to 0.29% under the schematic's at every corner, and one ff_cold sample of 40
missed the gain row at 15.630 V/V.

``runs/stage16/gate_tracks/run.sh`` draws the layout with no, one and two empty tracks under the
gate tracks, and leaves groups of extracted capacitors out of one ac run at tt:

.. list-table:: Empty tracks under the gate tracks (``runs/stage16/gate_tracks/results.txt``)
   :header-rows: 1

   * - Empty tracks
     - ``gn`` to ``buf_n`` (fF)
     - ``gn`` to ``vpr_n`` (fF)
     - Gain at tt (V/V)
     - Least of 40 samples at ff_cold (V/V)
   * - 0
     - 2.862
     - 0.926
     - 15.828
     - 15.630
   * - 1
     - 1.216
     - 0.872
     - 15.864
     - 15.722
   * - 2
     - 0.918
     - 0.850
     - 15.872
     - 15.763

With no empty track, leaving out the four capacitors from ``gn`` to ``buf_n`` raises the gain
at tt from 15.828 to 15.883 V/V, and those to ``vpr_n`` to 15.846 V/V. Leaving out ``gp``'s
coupling to ``buf_p`` moves it by 0.004 V/V, because ``gp``'s element carries little signal.
With every extracted capacitor left out the gain is 15.870 V/V, the schematic's. stage16 takes two
empty tracks (``gate_track_gap`` in the block table), which gives back the schematic's gain. The
least ff_cold sample also depends on how Magic numbers the devices of each extraction, which
changes the mismatch drawn for each, so that column is not the coupling's effect alone.

stage4 keeps the channel it was signed off with. Its extraction has the same 2.8 fF from ``gn``
to ``buf_n`` against a unit four times larger, about 0.1% of its gain by the same reasoning; it
was not run.

Gate nets
---------

``make quality`` on the layout at b98a14d:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - stage16
   * - wiring on ``gp`` (fF)
     -
     - 146.23
   * - wiring on ``gn`` (fF)
     -
     - 148.06
   * - difference (fF)
     - 5
     - 1.83
   * - ``out`` and ``fb`` to ``gp`` (fF)
     - 0.5
     - 0.018
   * - ``in`` to ``gn`` (fF)
     - 0.5
     - 0.000
   * - ``in`` to ``gp``, beside the input units (fF)
     -
     - 17.63
   * - ``fb`` to ``gn``, beside the feedback unit (fF)
     -
     - 1.18
   * - ``gp`` and ``gn`` to their own gate bias (fF)
     -
     - 1.88 and 1.89
   * - predicted gain error
     -
     - +0.014%

Of the wiring, 116.6 fF of ``gp`` and 135.0 fF of ``gn`` go to ``vss``, mostly the bottom plates'
Metal5 to the substrate and the fringe of the ``vss`` top plates onto the ``gn`` rims. ``gp``
and ``gn`` couple 8.7 fF to each other, which carries no charge while the two gates are equal.

Checks
------

On the layout at b98a14d:

- ``make guard-ring``: one closed n-tap ring and one closed p-tap ring enclose the four gates of
  the pair.
- ``make latchup``: 11.2 um at most from an N+ area outside a well to a substrate tie, against
  20 um, on the bottom mirror's devices as in stage4.
- ``make wide-metal``: the least space beside a wide Metal5 line is 0.800 um, between dummy
  plates, against 0.6 um. No other wide line faces a shape within twice its rule.
- Every cut lies inside both metals it joins (``tests/test_layout.py``). The kit's deck checks
  TopVia2 enclosure only where a TopMetal2 edge crosses the cut. It passed four TopVia2 cuts that
  stage4's gate straps left wholly outside TopMetal2 at their far units. The straps of both
  blocks now run 0.95 um past their outer cuts, and stage4's GDS differs from the one signed off
  at 0c32e0c only by these strap ends (the test compares the two).

Area
----

The area stretch row (40,000 um2) is missed by 7%. The capacitor core with its dummy ring is
193.4 um wide, and the NMOS row under it 244.6 um, with the two bottom cascodes of 30 um by 10 um
in three fingers, the reference and the bias sink of 20 um by 10 um, and the gate-bias sinks
side by side. Folding that row is not tried here.
