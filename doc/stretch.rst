stage4 stretch rows
===================

Two rows of the specification of ``stage4`` are stretch rows. The input-referred noise from 1 Hz
to 10 kHz, ngspice's ``inoise_total`` integrated by the noise bench, must be at most 40 uVrms,
and the bounding box at most 40,000 um2. The signed-off sizing (trial 249) missed both in the
sign-off run at 151892a, the same as at 904c510. Its noise was 62.9 uVrms (ss_cold) to
91.7 uVrms (ff_hot), and its cell 229.6 um by 189.1 um (43,425 um2).

We analysed both rows first and then judged three attempts on noise and one on area by whole
sign-off runs (Attempts). The area row has been met since 6533132, where the dummy rows above
and below the capacitor core were cut to 16 um (36,536 um2). The noise row is out of reach at
ff_hot. The best attempt reached 65.1 uVrms there at twice the area, and every change that
lowers the noise either fails a binding row or costs the area row.

The analysis below was made at 151892a, which carries the sizing and the layout of that sign-off
run. Figures called hand estimates are worked out by ``runs/stretch/hand_noise.py`` and
``runs/stretch/area_shares.py`` from measured figures, the hand model and the dimensions of the
drawn cell. Nothing was simulated or drawn for them.

Noise
-----

Split by source
~~~~~~~~~~~~~~~

We ran the noise split of the review probes (Gate-bias probes of stage4, Noise by device group)
on the schematic of trial 249:

.. code-block:: text

   make netlist
   taskset -c 6,7 signoff sim runs/review3/probes.toml noise_split --schematic --samples 0 \
       --corner tt,ff_hot -j 1 --out build/signoff/stretch_noise_split

Its figures are in ``runs/stretch/noise_split_tt.txt`` and ``runs/stretch/noise_split_ff_hot.txt``.
On the schematic ngspice gives 73.5 uVrms at tt and 95.5 uVrms at ff_hot, against 73.0 and
91.7 uVrms after extraction. The split integrates every source itself and comes to 76.1 and
99.2 uVrms, 3.5% and 3.9% above ngspice's total, because the gain changes fast below fhp (the
probes note gives 2.8% to 3.1% on the hand-made sizing). Shares are of that power. The hand-made column is the same split on the hand-made sizing
(``runs/review3/out/noise_split_tt.txt``, at 578cfde), whose schematic has not changed since.

.. list-table:: Input-referred noise by source on the schematic, 1 Hz to 10 kHz, uVrms (share of the power in %)
   :header-rows: 1

   * - Source
     - tt
     - ff_hot
     - hand-made, tt
   * - input pair, flicker
     - 41.9 (30.4)
     - 47.3 (22.8)
     - 80.7 (57.5)
   * - input pair, thermal
     - 14.2 (3.5)
     - 17.8 (3.2)
     - 12.7 (1.4)
   * - input pair, gate-current shot noise
     - 26.4 (12.1)
     - 53.8 (29.4)
     - 19.7 (3.4)
   * - pseudo-resistors
     - 46.7 (37.7)
     - 53.5 (29.1)
     - 46.7 (19.3)
   * - cascode load
     - 29.7 (15.3)
     - 37.7 (14.5)
     - 45.2 (18.0)
   * - gate-bias chain
     - 7.8 (1.1)
     - 9.8 (1.0)
     - 6.7 (0.4)
   * - current bias
     - 0.2 (0.0)
     - 1.1 (0.0)
     - 0.2 (0.0)
   * - all sources
     - 76.1
     - 99.2
     - 106.4

- At tt the pseudo-resistors give the largest share and the pair's flicker noise the next.
- At ff_hot the shot noise of the pair's gate current is the largest source, level with the
  pseudo-resistors.
- Against the hand-made sizing, the larger pair halved the flicker noise and the smaller
  current in the top sources cut the load, while the gate-current noise grew. The element is
  the same.
- Most of the load's noise is in the bottom sources, 18.1 uVrms of flicker and 6.6 uVrms of
  thermal noise each at tt (``runs/stretch/referred_split_tt.txt``).

Hand estimates
~~~~~~~~~~~~~~

``.venv/bin/python runs/stretch/hand_noise.py`` prints every figure of this section and the two
that follow (``runs/stretch/hand_noise.txt``). Hand model figures are from
``crisp.model.predict`` on ``designs/stage4.toml``.

.. list-table:: Hand estimates against the split, uVrms
   :header-rows: 1

   * - Source
     - Estimate
     - tt, hand
     - tt, split
     - ff_hot, hand
     - ff_hot, split
   * - pseudo-resistors, both gates
     - hand model, 4kTg into each gate
     - 47.1
     - 46.7
     - 53.5
     - 53.5
   * - input pair, flicker
     - hand-made split over the square root of the area ratio
     - 40.2
     - 41.9
     - 43.6
     - 47.3
   * - input pair, thermal
     - 2qI/gm² a device, with the hand model's gm
     - 13.0
     - 14.2
     - 16.0
     - 17.8
   * - input pair, gate current
     - hand model, 2q times the gate current into each gate
     - 18.0
     - 26.4
     - 13.5
     - 53.8
   * - cascode load, thermal
     - 2kT gm/kappa a bottom source, 2qI a top source
     - 10.3
     - 10.5
     - 14.1
     - 14.1
   * - cascode load, flicker
     - none
     -
     - 27.2
     -
     - 34.1

The kT/C of one gate (5.80 pF at tt) is 26.7 uVrms, or 37.8 uVrms for both gates. That is the
noise of the gate node over all frequencies, which the input-referred row does not see. The
element puts 4kTg into its gate, and the closed loop refers a current into either gate to the
input as i/(2 pi f 4Cu) at every frequency (Hand model, Amplifier). From 1 Hz this integrates to
(kT/C)(2/pi)(fc/1 Hz), where fc = g/(2 pi C) is the gate's own corner, 2.41 Hz at tt. That gives
33.1 uVrms a gate and 46.8 uVrms for both, so the element alone is above the row at tt, and at
ff_hot with 53.2 uVrms. Its power goes as g/C², so it has no floor at kT/C and falls in
proportion to the element's conductance.

The pair's flicker noise at its gate goes as 1/(WL). The hand-made device is 2 um by 1 um in two
fingers (2 um2), trial 249's 2.84 um by 2.845 um in two fingers of 1.42 um (8.08 um2). Scaled by
the ratio, the hand-made split lands 4% under this split at tt and 8% under at ff_hot.

At the pair's inversion level of 0.35 its drain noise is close to the shot noise 2qI. With the
hand model's gm of 1.43 uS at 53.3 nA that is 91 nV/rtHz a device at the gate, and 13.0 uVrms for
the two over the band. The PSP model gives 9% more.

The hand model's gate-current noise misses by a factor of 1.5 at tt and 4 at ff_hot, a listed
miss of the hand model (Hand model, Other figures). The split shows why. The gate-source and
gate-drain tunnel currents of each device give shot noise of about the same size (12.4 uVrms
each at tt, 23.5 uVrms and 29 uVrms at ff_hot), so the noise follows the sum of their
magnitudes while the net gate current nearly cancels. Read back through i/(2 pi f 4Cu), the
split's figure is the shot noise of 1.43 pA a gate at tt and 4.80 pA at ff_hot. From the
hand-made sizing to trial 249 the gate area grew 4.04 times and this noise power 1.79 times at tt
and 1.59 times at ff_hot, nearer the ratio of the widths (1.42).

The bottom sources (0.45 um by 9.995 um, 59 nA at tt) sit at an inversion level of 2.7, where
2qI overstates their drain noise (14.2 uVrms for the load). The EKV form 2kT gm/kappa with the
fitted gm gives 10.3 uVrms against the split's 10.5 uVrms. The load's flicker noise has no hand
figure, because the device fits carry no flicker data. It comes mostly from the bottom sources,
whose length is already the kit's greatest.

Below the gate corner
~~~~~~~~~~~~~~~~~~~~~

The output noise of the noise bench over its mid-band gain lies well under ``inoise_total`` at
every corner of the sign-off record.

.. list-table:: Noise bench in the sign-off run at 904c510, extracted, uVrms
   :header-rows: 1

   * - Corner
     - ``input_noise``
     - ``output_noise``
     - ``output_noise`` over the gain at 200 Hz
   * - tt
     - 73.0
     - 187.7
     - 47.0
   * - ss_cold
     - 62.9
     - 166.3
     - 41.7
   * - ss_hot
     - 72.5
     - 206.9
     - 51.8
   * - ff_cold
     - 78.3
     - 177.8
     - 44.6
   * - ff_hot
     - 91.7
     - 221.8
     - 55.6
   * - sf_cold
     - 70.1
     - 172.0
     - 43.1
   * - fs_hot
     - 76.6
     - 207.6
     - 52.0

``inoise_total`` divides the output density by the gain at each frequency, and the gain falls
below fhp, to 0.41 at 1 Hz. Even over the mid-band gain the output noise misses the row at every
corner, by 1.7 uVrms at best.

Neither figure is what the row would read with the gate-bias corner moved. We wrote
``runs/stretch/referred_split.py``, which reads the split's raw files and refers each source in
three ways: as the split does, by the gain at 200 Hz, and without the rise below the gate corner
(``runs/stretch/referred_split_tt.txt``, ``runs/stretch/referred_split_ff_hot.txt``). For a
source in series with the pair's gates, the split's density rises below the corner as
1 + (fr/f)². The pair's thermal noise is white at the gates and gives fr = 2.81 Hz at tt and
3.35 Hz at ff_hot. The element alone would put fr at the feedback factor times fhp, 2.41 Hz and
2.38 Hz. The difference is a conductance of 14.4 pS (tt) and 31.7 pS (ff_hot) on each gate beside
the element. That is the size of the hand model's gate slope of an input device (14.4 pS and
30.1 pS), while the DC feedback factor of the gate_bias bench implies only 1.3 pS and 4.9 pS. We
take it to be the gate-source tunnelling conductance, which the DC measurement does not see
because the tail node follows both gates there. No run has isolated it.

The element and the gate-current shot noise are currents into the gates. Their referral,
i/(2 pi f 4Cu), does not depend on the corner, so they keep their split figures.

.. list-table:: Three referrals of the split, uVrms
   :header-rows: 1

   * - Source
     - tt, split
     - tt, without the rise
     - tt, by the mid-band gain
     - ff_hot, split
     - ff_hot, without the rise
     - ff_hot, by the mid-band gain
   * - input pair, flicker
     - 41.9
     - 35.1
     - 30.7
     - 47.3
     - 37.3
     - 32.8
   * - input pair, thermal
     - 14.2
     - 14.2
     - 13.9
     - 17.8
     - 17.8
     - 17.1
   * - input pair, gate current
     - 26.4
     - 26.4
     - 13.0
     - 53.8
     - 53.8
     - 23.3
   * - pseudo-resistors
     - 46.7
     - 46.7
     - 18.2
     - 53.5
     - 53.5
     - 20.9
   * - cascode load
     - 29.7
     - 25.7
     - 23.1
     - 37.7
     - 31.1
     - 28.0
   * - all sources
     - 76.1
     - 71.0
     - 46.6
     - 99.2
     - 92.4
     - 56.1

Without the element, the gate current and the rise, the amplifier's own noise (the pair's flicker
and thermal noise, the cascode load and the current bias) is 45.8 uVrms at tt and 51.8 uVrms at
ff_hot. The row is missed before the gate bias is counted.

Levers
~~~~~~

Each lever is worked by hand on the split without the rise:

- The element's noise power goes as g/C², and the gate-current noise power as 1/C².
- The pair's flicker power goes as 1/(WL). The gate-current noise power grows by the factor seen
  from the hand-made sizing to trial 249, for the same step in area.
- The rise corner is the element's conductance plus the conductance beside it over 2 pi C, the
  latter scaled by the hand model's gate slope for a larger pair. It is put back on the flicker
  sources as on a 1/f density. On the present sizing this rebuilds the split's total within
  0.1 uVrms.
- The pair's thermal noise, the load and the current bias stay as they are.

The larger pair repeats the step from the hand-made sizing to trial 249: 4.03 um by 8.095 um in
two fingers, 4.04 times the area.

.. list-table:: Noise after each lever, hand estimates, uVrms
   :header-rows: 1

   * - Lever
     - tt
     - ff_hot
   * - none (rebuilt)
     - 76.0
     - 99.0
   * - element corner at 1 Hz
     - 55.3
     - 77.8
   * - element corner at 0.5 Hz
     - 54.2
     - 76.6
   * - weakest element with a DC feedback factor of 0.8
     - 54.3 (0.56 Hz)
     - 81.2 (2.41 Hz)
   * - twice the unit capacitance, fhp kept
     - 63.5
     - 76.3
   * - larger pair
     - 74.6
     - 109.9
   * - element corner at 1 Hz and twice the capacitance
     - 49.0
     - 60.1
   * - the same with the larger pair
     - 40.9
     - 57.8
   * - amplifier alone, present pair
     - 45.8
     - 51.8
   * - amplifier alone, larger pair
     - 34.2
     - 40.4

At tt the three levers together come to about 41 uVrms. With the larger pair and a 1 Hz corner,
2.19 times the unit capacitance would just meet the row at tt, with 45.9 um units in a cell of
about 77,700 um2. At ff_hot no capacitance up to 50 times the unit brings the estimate to
40 uVrms with either pair, because the amplifier alone stays at 51.8 uVrms and 40.4 uVrms there.
Under these levers the row is out of reach at the worst corner. It also needs less flicker noise
in the cascode load and less gate-current noise at the hot corners, and the capacitance it takes
works against the area row.

The costs to the binding rows:

.. list-table::
   :header-rows: 1

   * - Lever
     - Cost
   * - element corner at 1 Hz
     - The element falls to 9.1 pS at tt and 8.2 pS at ff_hot. With the gate slope that the
       gate_bias bench implies, the DC feedback factor is 0.88 at tt and 0.62 at ff_hot, under
       the 0.8 of stage4 gate bias (Requirements), so the corner cannot go below 2.4 Hz at
       ff_hot. The gate drops of the op bench, scaled by the conductance, reach 15 mV at tt and
       -31.5 mV at ff_hot against 30 mV, before mismatch. The offset at ff_hot without mismatch
       moves from -2.2 mV to -15.0 mV, while the 40 samples of the sign-off run spread 10.5 mV
       either side of their mean (3 sigma) against the 20 mV row. The drops of trial 249 over
       mismatch are not in the record. Recovery and start-up (0.4 s to 1 s on the hand-made
       sizing) and the move of a drop with well leakage (4.5 mV a pA at ff_hot) grow as the
       element weakens (Gate-bias probes of stage4).
   * - twice the unit capacitance
     - The output load grows from 2.08 pF to 3.16 pF, and the hand model's crossover falls from
       24.2 kHz to 16.0 kHz at tt and from 19.6 kHz to 13.1 kHz at ff_hot. Scaled the same way,
       the sign-off bandwidth at ff_hot falls from 18.8 kHz to 12.6 kHz against the 10 kHz row.
       The loop gain at 200 Hz falls by 3.4 dB to 3.6 dB, and the gain stays within 0.3% of 4.
       The element must double to keep fhp. The cell grows to about 299.6 um by 240.5 um
       (72,100 um2).
   * - larger pair
     - The gate capacitance grows from 33 fF to 160 fF and the crossover falls by 13% to 15%
       (sign-off bandwidth at ff_hot about 16.4 kHz). The hand model's gate slope grows 5.5
       times at tt and 5.0 times at ff_hot. With the bench's slope scaled by the same factor, the DC
       feedback factor at ff_hot is 0.76, under 0.8. The gate-current noise power grows 1.6 to
       1.8 times and the rise corner moves to 4.5 Hz (tt) and 7.1 Hz (ff_hot), so the worst
       corner gets worse. The gate drops grow with the net gate current, which was not
       estimated.

Area
----

``make layout`` at 151892a draws the cell of the sign-off run, 229.63 um by 189.11 um.
``runs/stretch/area_shares.py`` reads the GDS with KLayout and divides the bounding box into
bands that each run the full width of the cell (output in ``runs/stretch/area_shares.txt``):

.. code-block:: text

   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout taskset -c 6,7 \
       klayout -zz -r runs/stretch/area_shares.py -rd gds=build/gds/stage4.gds

It finds the 24 MIM units on their grid, takes a gap as fenced where TopMetal1 runs along it,
and finds the five bands of devices below the array from Activ, GatPoly, pSD, NWell and
ThickGateOx. It fails if the parts do not add up to the bounding box.

.. list-table:: Parts of the bounding box
   :header-rows: 1

   * - Part
     - Area (um2)
     - Share (%)
   * - core units, 8 of 31 um by 31 um
     - 7,688
     - 17.7
   * - dummy units, 16
     - 15,376
     - 35.4
   * - fenced gaps of 4.2 um, three columns and one row across the array
     - 2,464
     - 5.7
   * - gaps of 2 um beside the dummies
     - 1,256
     - 2.9
   * - beside the array, in its band
     - 3,573
     - 8.2
   * - above the array
     - 1,148
     - 2.6
   * - substrate rail and NMOS row
     - 2,953
     - 6.8
   * - channel between the NMOS and PMOS rows
     - 1,088
     - 2.5
   * - PMOS row
     - 1,454
     - 3.3
   * - channel between the PMOS and pair rows
     - 850
     - 2.0
   * - pair row, with the tail
     - 2,025
     - 4.7
   * - channel between the pair row and the gate-bias row
     - 1,020
     - 2.3
   * - gate-bias row
     - 2,301
     - 5.3
   * - gap to the array
     - 230
     - 0.5

The array (202.6 um by 132.2 um) takes 61.7% of the cell, and its dummies alone 35.4%. Inside the
rows the pair block, the p-tap ring of 30.95 um by 8.62 um, takes 267 um2 (0.6%) and the four
wells of the gate-bias islands (the pseudo-resistors and the replicas) 412 um2 (0.9%). The rest
of the gate bias, its followers, level shifters, sinks and feeds, sits in the NMOS and PMOS rows
and is counted there. The devices' extents times their row heights come to 5,336 um2 (12.3%), and
the lengths that devices occupy to 3,538 um2 (8.1%).

The width is set by the NMOS row, which spans 223.6 um and with its 3 um margins gives 229.6 um.
The array with its 10 um margins would take 222.6 um. The height is 51.9 um of rows, 132.2 um of
array and 5.0 um above it. The row asks for 3,425 um2 less, which is 14.9 um of height at this
width.

.. list-table:: Outline after each lever, from the measured sizes
   :header-rows: 1

   * - Lever
     - Cell (um)
     - Area (um2)
     - Saving (um2)
   * - top dummy row left out
     - 229.6 by 156.1
     - 35,848
     - 7,578
   * - top and bottom dummy rows left out
     - 229.6 by 123.1
     - 28,270
     - 15,156
   * - top and bottom dummy rows 16 um tall
     - 229.6 by 159.1
     - 36,536
     - 6,889
   * - side dummy columns left out
     - 229.6 by 189.1
     - 43,425
     - 0
   * - fenced gaps at 2 um
     - 229.6 by 186.9
     - 42,920
     - 505
   * - NMOS row narrowed to the array's margins
     - 222.6 by 189.1
     - 42,096
     - 1,329
   * - gate-bias islands moved into the free ends of the rows
     - 229.6 by 182.1
     - 41,813
     - 1,612
   * - both of the last two
     - 222.6 by 182.1
     - 40,533
     - 2,892
   * - the same with fenced gaps at 2 um
     - 222.6 by 179.9
     - 40,044
     - 3,382
   * - the same with the rows 6.6 um narrower still
     - 216.0 by 179.9
     - 38,856
     - 4,569

A smaller unit meets the row alone at 27.27 um on a side, 0.774 of the present capacitance. The
rows that move the islands keep the generator's 4 um between the top channel and the array.

What each lever costs:

- The dummy ring gives every core unit the same neighbours. Dummy rows 16 um tall keep a dummy
  plate beside each upper and lower core edge and keep their ties, the fence ends and the
  ``vss`` hook, so the core sees the same neighbours out to 16 um. The least side of the
  generator is 16 um, so a shorter dummy would need other ties. Without the top row the upper edges
  of the top core row face the cell edge. That row holds two ``in`` units of ``gp`` and two
  ``vss`` units of ``gn``, and the feedback unit sits in the lower row, so the two gates keep
  equal totals and the gain falls by about half the edge effect on one unit. The kit's MIM model
  has no term for a missing neighbour and the extraction sees only the wiring, so no run of this
  project can size that effect. It needs the foundry's matching data. The top row also lands the
  upper ends of the fences and ties its own dummies, and the bottom row carries the array's
  ``vss`` hook. Fewer dummies would lower the Metal5 density, which the kit's density deck put at
  62.47% against the 60% maximum (stage4 layout, Design rules).
- The side dummy columns save nothing while the NMOS row sets the width, and they carry the
  vertical TopMetal2 straps of both gates.
- A smaller unit costs the noise row directly. At 0.774 of the capacitance the element's noise at
  the same fhp rises by 14% and the gate-current noise by 29% (by hand, as 1/sqrt(C) and 1/C).
  With the element unchanged fhp rises by the same 29%, and the 15.9 Hz that the hand-made sizing
  reached over mismatch at ff_cold (stage4 gate bias, Requirements) would become about 20.5 Hz,
  past the 20 Hz requirement. The gate wiring (98 fF to 100 fF, 1.36 fF apart) stays, so its
  share of the gate capacitance grows by the same factor, still far inside the gain budget.
- Fenced gaps of 2 um save 505 um2 of height only, because the rows set the width. They bring
  back the couplings of the first layout, 2.02 fF from ``in`` to ``gn`` and 0.62 fF from ``fb``
  to ``gp``, against the 0.5 fF budget (stage4 layout, Fences).
- The rows leave room for a tighter floorplan. The NMOS row occupies 177 um of its 223.6 um span,
  and the PMOS and pair rows span only 101 um and 47 um of the width. The islands sit under the
  gate straps, so that each gate reaches its pseudo-resistors over a short path and the two sides
  mirror each other. Moved, they lengthen wiring on ``gp`` and ``gn``, which must stay within
  5 fF of each other with ``out`` to ``gp`` and ``in`` to ``gn`` each under 0.5 fF (stage4
  layout, Gate nets). The guard-ring, latch-up (11.2 um against 20 um in the layout note) and
  wide-metal checks must still pass on the new rows.

The area row can be met by leaving out one dummy row, at a matching cost that no run here can
size, by dummy rows of the generator's least side, or by a unit 23% smaller in capacitance,
which costs the noise row directly. Changes to the floorplan that keep the array and its fences
save up to about 2,900 um2, short of the 3,425 um2 asked. Every noise lever except the element's
corner adds capacitance or area, so the two stretch rows pull against each other.

Attempts
--------

Each attempt is a sizing file under ``designs/`` and, for the layout, a patch of the generator.
``runs/stretch/attempt.sh`` judges it by a whole ``signoff run signoff/stage4.toml`` in a clone of
its own, with the sizing copied over ``designs/stage4.toml``, the patch applied, the views rebuilt
and the configuration left as it is. Its record under ``runs/stretch/`` gives the commit it
started from, the change, the command, signoff's output and every row's worst figure. The noise
efficiency factor is from ``python -m crisp nef`` on the record, worst over the corners.

.. list-table:: Attempts, extracted netlist, worst over the corners
   :header-rows: 1

   * - Record
     - Change
     - Noise (uVrms)
     - NEF
     - Area (um2)
     - Binding rows
   * - ``runs/stage4/signoff/`` as committed at 151892a
     - trial 249, full dummy rows
     - 91.7, ff_hot
     - 14.09
     - 43,425
     - every row met
   * - ``runs/stretch/area_dummy_rows/`` at 0362a62
     - dummy rows above and below the core 16 um tall
       (``runs/stretch/area_dummy_rows.patch``)
     - 91.7, ff_hot
     - 14.09
     - 36,536
     - every row met
   * - ``runs/stretch/noise_corner/`` at 0362a62
     - replica sink of half the width (``designs/stage4_noise_corner.toml``), half the element's
       conductance
     - 77.2, ff_hot
     - 11.12
     - 43,425
     - offset -20.63 mV at ff_hot and drift of ``out`` 3.63 mV at sf_cold, both missed
   * - ``runs/stretch/noise_pair/`` at 097b345
     - input pair of four times the gate area, 2.84 um by 5.69 um a finger
       (``designs/stage4_noise_pair.toml``)
     - 107.2, ff_hot
     - 16.61
     - 36,863
     - offset -30.09 mV at sf_cold, missed
   * - ``runs/stretch/noise_cap/`` at 0c32e0c
     - units of 43.9 um by 43.9 um (``designs/stage4_noise_cap.toml``), twice the capacitance
       on each gate with the element unchanged
     - 65.1, ff_hot
     - 9.73
     - 55,584
     - every row met; bandwidth 12.65 kHz at ff_hot, offset -14.35 mV at ff_hot, supply
       rejection 70.8 dB at ff_cold

The area attempt met its row and every row that the sizing met before, and left the noise as it
was (91.68 uVrms against 91.69 uVrms at ff_hot). Its faults were not all judged, because the
patches of the two feedback-unit faults name the lines that it moved. It was adopted at
6533132, with those patches following the new lines. The first sign-off run of the adopted
layout, at 6533132, lost one mismatch sample to ngspice (stage4 gate bias, Simulation hazard).
After the benches' pivoting was changed, the runs at 097b345 and at 0c32e0c
(``runs/stage4/signoff/``) met every row and caught seven of the eight faults, SIGNOFF OPEN on
the listed tail fault as before. The dummy rows still cover 16 um beyond each
upper and lower core edge, with the fences, ties and ``vss`` hook as before. What a core unit
loses is the dummy plate from 16 um to 31 um away. The kit's MIM model has no term for it and
the extraction sees only the wiring, so its effect on the gain's matching is not measured here.

A second area attempt with a smaller unit (27.2 um, 0.77 of the capacitance) was prepared and
not run, because the dummy rows met the row without a cost to the noise. The generator at
4e711b8 drew its cell at 229.6 um by 173.9 um (39,935 um2), and its sizing file was removed.

Each noise attempt lands near its hand estimate in the Levers table, which was worked out before
any of them ran:

- Half the element's conductance puts the gate corner near 1.2 Hz at tt. The estimate for a
  1 Hz corner was 55.3 uVrms at tt and 77.8 uVrms at ff_hot, and the run gave 58.4 uVrms and
  77.2 uVrms. The weaker element let the offset and the drift of ``out`` past their rows, as
  the costs table warned.
- The larger pair was estimated at 74.6 uVrms at tt and 109.9 uVrms at ff_hot, and gave
  76.4 uVrms and 107.2 uVrms. It lowers the noise at the cold corners and raises it at the hot
  ones, where the gate-current noise grows faster than the flicker noise falls. The larger gate
  current also moves the gate drops, and the offset misses at sf_cold.
- Twice the capacitance with the element kept halves the gate corner, so it lies between two
  rows of the Levers table: twice the capacitance with fhp kept (63.5 and 76.3 uVrms) and the
  same with a 1 Hz corner (49.0 and 60.1 uVrms). The run gave 54.6 uVrms at tt and 65.1 uVrms
  at ff_hot, the lowest of the three, while the cell grew by 19,048 um2 past the area row and
  the bandwidth at ff_hot fell from 18.78 kHz to 12.65 kHz.

Four runs were no attempts and were made again, each for a reason other than the design. The
first noise_cap run, with 44 um units, failed the kit's DRC, because the kit's ``cmim`` of that
side puts its TopMetal1 plate outside the MIM edge (Design review of stage4, Found in the stretch
attempts). It was stopped before its record was written. Three runs lost an operating point at
ss_cold to ngspice: noise_cap at 0362a62 (the gate_bias bench without mismatch) and at 097b345
(sample 32), and noise_pair at 0362a62 (the op, ac, loop, tran, noise and psrr benches without
mismatch). The runs of noise_pair at 097b345 and of noise_cap at 0c32e0c solved every point
(stage4 gate bias, Simulation hazard).
The records of the lost runs are in the history of ``runs/stretch/``. The noise_corner run, at
0362a62, lost none and stands, with full dummy rows and the benches of that commit.

The noise row stays missed. The best attempt reached 65.1 uVrms at ff_hot by buying the noise
with the area row, and the analysis puts the amplifier alone at 51.8 uVrms there with the
present pair and 40.4 uVrms with the larger one, before the gate bias adds anything. The row
stays in ``signoff/pending`` with that figure and the three records.
