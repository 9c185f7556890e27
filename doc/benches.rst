Benches
=======

Every stage block has seven decks under ``benches/BLOCK/``, emitted by ``python -m crisp benches``
from its sizing. The chain ``pga`` has six of its own, listed at the end. Each is a plain ngspice deck that places the block as ``xdut``, ties ``fb`` to
``out`` in the instance line (the loop bench puts its probe between them), feeds ``ibias`` with
the sizing's reference current from ``vdd`` and holds ``vref`` at 0.6 V. The load is 1 pF.

The decks carry no model library and take the supply from ``{vdd}``, because signoff supplies
the corner's libraries, the temperature, the supply and the mismatch seed. One bench is run at
one corner with

::

    make sim BLOCK=stage4 BENCH=ac CORNER=tt
    make sim BLOCK=stage4 BENCH=tran CORNER=ss_hot NETLIST=extracted
    make sim BLOCK=stage16 BENCH=op CORNER=ff_hot SAMPLES=40

which calls ``signoff sim`` on the block's configuration. It prints every figure of the deck,
and each row that the bench feeds with its unit, its limit and whether it is met. On the
extracted netlist it needs the block's layout.

Figures
-------

Each deck prints its figures as ``name = number``. The tables below give the unit of each.
Lines that ngspice's ``meas`` prints by itself (``bandwidth_hz``, ``crossover_hz`` and the like)
are in hertz or in the deck's own vector units.

.. list-table:: op, operating point
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``supply_current``
     - nA
     - current from ``vdd``, plus any current drawn out of ``vref``
   * - ``vdd_current``, ``vref_current``
     - nA
     - the two parts of it
   * - ``offset``
     - mV
     - ``out`` minus ``vref``
   * - ``gp_drop``, ``gn_drop``
     - mV
     - ``gp`` minus ``vref``, and ``out`` minus ``gn``

.. list-table:: ac, closed loop from ``in`` to ``out``
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``gain``
     - V/V
     - gain at 200 Hz
   * - ``bandwidth``
     - kHz
     - upper -3 dB point, relative to the gain at 200 Hz

.. list-table:: loop, double injection at ``fb``
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``loop_gain_200``
     - dB
     - loop gain at 200 Hz
   * - ``crossover``
     - kHz
     - first unity crossing of the loop gain
   * - ``phase_margin``
     - deg
     - 180 degrees plus the loop phase at the crossing
   * - ``start_phase``
     - deg
     - loop phase at 1 mHz, near 0 in a negative-feedback loop

.. list-table:: tran, 240 periods of 200 Hz at 0.7 Vpp output
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``small_signal_gain``
     - V/V
     - gain at 200 Hz, which sets the drive
   * - ``thd``
     - %
     - THD of ``out`` over the last period, nine harmonics
   * - ``output_vpp``
     - V
     - peak-to-peak ``out`` over the last period
   * - ``out_mean``
     - mV
     - mean of ``out`` over the last period
   * - ``out_drift``
     - mV
     - change of that mean over the last 40 periods

.. list-table:: gate_bias, the gate nodes
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``gp_drop``, ``gn_drop``
     - mV
     - as in the op bench
   * - ``fhp``
     - Hz
     - lower -3 dB point of the closed loop
   * - ``feedback_factor``
     - V/V
     - ``gn`` over ``out`` at 1 mHz
   * - ``unit_pf``
     - pF
     - one feedback unit at the corner
   * - ``conductance``
     - pS
     - the element's conductance, ``2 pi fhp`` times the unit
   * - ``small_signal_gain``
     - V/V
     - gain at 200 Hz, which sets the drive
   * - ``gp_drift``, ``gn_drift``
     - mV
     - change of each gate's cycle mean over the last 40 periods

.. list-table:: noise, 1 Hz to 10 kHz
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``input_noise``
     - uVrms
     - ngspice's ``inoise_total``, the output noise divided by the gain at each frequency
   * - ``output_noise``
     - uVrms
     - noise at ``out``

.. list-table:: psrr, at 1 kHz
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``signal_gain``
     - V/V
     - gain from ``in``
   * - ``supply_gain``
     - V/V
     - gain from ``vdd``
   * - ``psrr``
     - dB
     - their ratio

The chain's decks
-----------------

``benches/pga/`` holds op, ac, tran, switch, noise and psrr. Each places the chain as ``xdut``
with the stage's supply, references, load and solver options, and every deck but switch takes
the gain setting ``sel`` from signoff (``make sim BLOCK=pga BENCH=ac CORNER=tt AT=sel=4``) and
drives ``sel0`` and ``sel1`` from it.

.. list-table:: The chain's figures
   :header-rows: 1

   * - Bench
     - Figure
     - Unit
     - Meaning
   * - op
     - ``supply_current``
     - nA
     - current from ``vdd``, plus any current drawn out of ``vref``, ``sel0`` and ``sel1``
   * - op
     - ``vdd_current``, ``vref_current``, ``sel0_current``, ``sel1_current``
     - nA
     - each source's current, positive when drawn from it
   * - op
     - ``offset``
     - mV
     - ``out`` against ``vref``
   * - ac
     - ``gain``, ``gain_error``
     - V/V, %
     - gain at 200 Hz, and its error against 4 to the power ``sel``
   * - ac
     - ``bandwidth``
     - kHz
     - upper -3 dB frequency from ``in`` to ``out``
   * - tran
     - ``small_signal_gain``, ``input_amplitude``, ``output_vpp``, ``thd``
     - V/V, mV, V, %
     - drive for 0.7 Vpp at ``out``; THD over the last of 20 periods
   * - switch
     - ``settling_A_B``, ``settling``
     - us
     - settling after the change from setting A to B, and the worst of the six changes
   * - noise
     - ``input_noise``, ``output_noise``
     - uVrms
     - 1 Hz to 10 kHz
   * - psrr
     - ``signal_gain``, ``supply_gain``, ``psrr``
     - V/V, V/V, dB
     - at 1 kHz
