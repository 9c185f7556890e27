stage4, first pass
==================

``stage4`` is a gain-of-4 capacitive-feedback amplifier built around a single-stage folded
cascode with a PMOS input pair. The sizing is ``designs/stage4.toml``, from which the tool emits
``netlist/stage4.spice``, the op and ac benches and the layout. This note records the first
pass, which exists end to end but has not yet been through the gate-bias study.

Circuit
-------

Each input gate carries four ``cap_cmim`` units of 31 um by 31 um (about 1.45 pF each). The
gate ``gp`` has its four units driven by ``in``. The gate ``gn`` has one unit on ``fb`` and
three on ``vss``. The top plate of every unit faces the gate.

The reference current (20 nA into ``ibias``) sets a long NMOS diode. One NMOS mirror feeds a
self-biased PMOS diode stack, which gives ``vbp`` to the tail and to the two top sources.
The tail is a plain PMOS in its own n-well on ``vdd``. The input pair (2 um by 1 um, two
fingers each) has its n-well on the tail node. The folded branches end in a self-biased NMOS
cascode mirror, whose diode side is the drain of ``xtop_cascode_a``.

.. list-table:: Devices of the first pass
   :header-rows: 1

   * - Role
     - Device
     - W / L (um)
     - Current at tt (nA)
   * - reference diode, bias sink
     - ``sg13_lv_nmos``
     - 2 / 10
     - 20 each
   * - bias stack source, cascode
     - ``sg13_lv_pmos``
     - 0.4 / 10, 1.28 / 1.6
     - 20
   * - top sources, cascodes
     - ``sg13_lv_pmos``
     - 0.7 / 10, 2.24 / 1.6
     - about 35 each
   * - tail
     - ``sg13_lv_pmos``
     - 2.8 / 10
     - about 140
   * - input pair
     - ``sg13_lv_pmos``
     - 2 / 1, two fingers
     - about 70 each
   * - bottom sources, cascodes
     - ``sg13_lv_nmos``
     - 1 / 5, 5.6 / 4
     - about 105 and 35
   * - replica sink
     - ``sg13_lv_nmos``
     - 0.15 / 10
     - about 1.5
   * - replica diode
     - ``sg13_hv_pmos``
     - 10 / 0.45
     - about 1.5
   * - pseudo-resistors
     - ``sg13_hv_pmos``
     - 0.3 / 10
     - none at rest

The gate-bias element of this pass is a first cut. A long ``sg13_hv_pmos`` joins each gate to
its reference (``vref`` for ``gp``, ``fb`` for ``gn``), and its gate sits on the drain of a
wide replica diode that a small mirror of the reference current pulls from ``vref``. The
replica current (a few nanoamperes) comes from ``vref``, not from ``vdd``, so the supply
current row does not include it. The element conducts far more in one direction than the
other, which the THD bench will show (see the design review table, second review, case 1).

The cascodes are longer than the plan's first numbers. With 1 um bottom cascodes the loop
gain at DC was only about 44 and the gain at tt came to 3.90, outside the row. At 4 um the
gain at tt is 3.98.

Layout
------

``crisp/layout.py`` draws the stage in KLayout with the kit's PCells. The capacitor array has
a core of two rows of four units in a checkerboard of ``gp`` and ``gn`` units, with the ``fb``
unit beside the centre, inside a ring of 16 dummy units whose plates are both on ``vss``. The
input pair lies in the order dummy, p, n, n, p, dummy inside a closed n-tap ring on the tail
node and a closed p-tap ring on ``vss``. The cell is 229.8 um by 170.6 um (39,211 um2), of
which the array takes most.

Known shortcomings of the layout are that ``gp`` and ``gn`` are not exact mirror images in
the array (their TopMetal2 straps run at different heights in each row, and the ``gn`` strap
crosses ``gp`` top plates), and that the replica sits on the left only. The gate-net
imbalance and the couplings are measured in the layout closure.

Results
-------

``signoff run signoff/stage4.toml`` on this sizing (commit 01cff95) passed DRC, LVS and
extraction (Magic, with resistance; 484 fF of wiring). The verdict was SIGNOFF OPEN, with only
the phase margin and THD rows open, because their benches are not built yet. The figures below
are on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current (nA)
     - Gain at 200 Hz
     - Bandwidth (kHz)
     - Offset, mean -3 sigma to mean +3 sigma (mV)
   * - tt
     - 291.6
     - 3.984
     - 37.3
     - -10.1 to 8.6
   * - ss_cold
     - 293.6
     - 3.994
     - 43.4
     - -9.8 to 8.9
   * - ss_hot
     - 309.2
     - 3.984
     - 32.1
     - -10.0 to 8.3
   * - ff_cold
     - 265.8
     - 3.972
     - 40.9
     - -10.2 to 8.8
   * - ff_hot
     - 307.8
     - 3.957
     - 33.6
     - -11.5 to 7.2
   * - sf_cold
     - 272.4
     - 3.994
     - 40.7
     - -10.7 to 9.4
   * - fs_hot
     - 320.1
     - 3.960
     - 34.5
     - -10.4 to 7.7

Every binding row that has a bench is met. The lowest gain over 40 mismatch samples at every
corner (the project's row ``gain_mismatch``) is 3.935, at ff_hot, against 3.92. The schematic
runs (``signoff sim signoff/stage4.toml op --schematic`` and ``ac``) are in
``runs/schematic/``. The gain there is 0.007 lower at ff_hot than after extraction.

The gain margin is thin at the hot fast corners. The loss there is split between the DC loop
gain (the open-loop gain at 200 Hz is about 660) and the pseudo-resistor across the feedback
unit, whose conductance is highest at ff_hot.
