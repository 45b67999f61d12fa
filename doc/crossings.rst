Crossing runs
=============

The sign-off corners move every device the same way. Slow transistors go with
a low supply, cold and slow passives, and fast transistors with a high
supply, heat and fast passives. The ranges of the specification also allow
the crossings of these, such as slow transistors at the high supply or fast
transistors with slow resistors and capacitors. Before you count the corners
as closed, run the short benches of the buffer once at each crossing.

These runs are made by hand and stay out of CI. Their configuration is
``crossings/colbuf_crossings.toml`` and not a file in ``signoff/``, because CI
runs every configuration there. It uses the same cell, netlist, spice options
and bench decks as the sign-off configuration, but has corners of its own and
no limit rows.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
     - Crossing
   * - ss_cold_high
     - ss
     - -40 C
     - 5.5 V
     - high
     - slow and cold at the high supply
   * - ff_hot_low
     - ff
     - 105 C
     - 4.5 V
     - low
     - fast and hot at the low supply
   * - ss_passives_low
     - ss
     - -40 C
     - 4.5 V
     - low
     - slow transistors against fast passives
   * - ff_passives_high
     - ff
     - 105 C
     - 5.5 V
     - high
     - fast transistors against slow passives

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
   * - ``iq``
     - supply plus bias current, worst of three input levels
   * - ``step``
     - settling time of the rising and the falling large step at the far end
   * - ``hold``
     - hold ripple and output current pulses on 10 pF and on the column line
   * - ``trimdac``
     - smallest and largest trim step, smaller half-range and dead-zone width

Running the crossings
---------------------

Run them from the project's root::

   make crossings

The target rebuilds the flat netlist, as ``make signoff`` does, and then runs
each bench at each corner, 16 runs in all. Four run at once, each one a
``signoff sim`` of its own on one core. Each run keeps its deck and log in
``build/signoff/colbuf_crossings.sim.BENCH.CORNER``. A full run takes two and a
half to four and a half minutes on eight cores, most of it in the
``trimdac`` bench.

The command prints each run as it starts and ends, then a table of all the
figures. It writes these files.

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``build/crossings/crossings.csv``
     - one line for each figure with its bench, corner and corner settings,
       whether the run measured or failed, the reason of a failure, the run
       time and the run folder
   * - ``build/crossings/crossings.rst``
     - the table that the command printed

A run that fails, runs out of time or prints no figure shows as ``failed``
in the table, and its reason is listed below the table. A figure that is
printed as no number fails its run too. The command exits with status 1 if any
run failed, after it has written both files.

The command reports the figures and does not judge them. Read them against
the limits in the results table below.

To repeat one bench at one corner while you work on the circuit, call
``signoff sim`` yourself::

   signoff sim crossings/colbuf_crossings.toml hold --corner ss_passives_low

Results
-------

These figures come from ``make crossings`` on the schematic netlist of the
split-pair comparator with its three-unit overlap, finger shunts, narrow
upper pair cascodes and slew boost, one run of each bench at each crossing.
The ``hold`` bench integrates with gear and counts current pulses above
100 nA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Bench
     - ss_cold_high
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - Quiescent current
     - at most 16 uA, stated at 5.0 V and 27 C
     - ``iq``
     - 14.97 uA
     - 14.65 uA
     - 14.13 uA
     - 15.32 uA
   * - Settling, rising
     - at most 3 us
     - ``step``
     - 1.99 us
     - 1.62 us
     - 1.55 us
     - 1.91 us
   * - Settling, falling
     - at most 3 us
     - ``step``
     - 2.46 us
     - 1.48 us
     - 1.46 us
     - 2.52 us
   * - Hold ripple, 10 pF
     - at most 2 mV
     - ``hold``
     - 0.0013 mV
     - 0.010 mV
     - 0.0006 mV
     - 0.0020 mV
   * - Hold ripple, column line
     - at most 2 mV
     - ``hold``
     - 0.008 mV
     - 0.049 mV
     - 0.016 mV
     - 0.028 mV
   * - Current pulses above 100 nA, 10 pF
     - none
     - ``hold``
     - 0
     - 0
     - 0
     - 0
   * - Current pulses above 100 nA, column line
     - none
     - ``hold``
     - 0
     - 0
     - 0
     - 0
   * - Trim step, smallest
     - at least 0.5 mV
     - ``trimdac``
     - 0.665 mV
     - 1.088 mV
     - 0.672 mV
     - 1.073 mV
   * - Trim step, largest
     - at most 1.5 mV
     - ``trimdac``
     - 0.744 mV
     - 1.217 mV
     - 0.757 mV
     - 1.198 mV
   * - Trim half-range, smaller
     - stretch, at least 12 mV
     - ``trimdac``
     - 21.6 mV
     - 35.2 mV
     - 21.9 mV
     - 34.6 mV
   * - Dead-zone width
     - no limit
     - ``trimdac``
     - 0.89 mV
     - 1.51 mV
     - 1.13 mV
     - 1.25 mV
   * - Zone centre at mid code
     - design aim 0.3 mV
     - ``trimdac``
     - 0.03 mV
     - -0.34 mV
     - -0.02 mV
     - -0.34 mV

Every figure meets its limit at every crossing. In the run of ``make
crossings`` the ``trimdac`` bench stopped at ss_passives_low, because one of
its four runs of codes read the ngspice start-up file while another rewrote
it. That was mended in the bench, and the figures of that column come from
``signoff sim crossings/colbuf_crossings.toml trimdac --corner
ss_passives_low`` run once after the repair. The 16 runs of ``make crossings``
took 5 minutes 48 seconds.

Earlier run on the split-pair comparator
----------------------------------------

With a one-unit overlap and no slew boost, the 10 pF hold at
ss_passives_low rang with 104 current pulses above 100 nA and 13.5 mV of
ripple, and settling took 3.27 us at ss_cold_high and 3.19 us at
ff_passives_high (``make crossings``, schematic). The design notes give the
cause and the two changes that mended them.

Run on the first circuit
------------------------

These figures come from ``make crossings`` on the schematic netlist of the
first circuit, assembled from its xschem cells, with no layout. Each figure is
the one that the named bench printed at the named corner. The ``hold`` bench
of this circuit counted output current pulses above 1 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Bench
     - ss_cold_high
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - Quiescent current
     - at most 16 uA, stated at 5.0 V and 27 C
     - ``iq``
     - 8.45 uA
     - 8.56 uA
     - 8.42 uA
     - 8.67 uA
   * - Settling, rising
     - at most 3 us
     - ``step``
     - 2.29 us
     - 1.81 us
     - 1.56 us
     - 4.83 us
   * - Settling, falling
     - at most 3 us
     - ``step``
     - 2.36 us
     - 2.22 us
     - 1.65 us
     - 5.46 us
   * - Hold ripple, 10 pF
     - at most 2 mV
     - ``hold``
     - 6.13 mV
     - 0.050 mV
     - 13.3 mV
     - 0.0063 mV
   * - Hold ripple, column line
     - at most 2 mV
     - ``hold``
     - 0.038 mV
     - 0.058 mV
     - 0.012 mV
     - 0.161 mV
   * - Current pulses, 10 pF
     - none
     - ``hold``
     - 0
     - 0
     - 11
     - 0
   * - Current pulses, column line
     - none
     - ``hold``
     - 0
     - 0
     - 0
     - 0
   * - Trim step, smallest
     - at least 0.5 mV
     - ``trimdac``
     - 0.423 mV
     - 0.922 mV
     - 0.427 mV
     - 0.892 mV
   * - Trim step, largest
     - at most 1.5 mV
     - ``trimdac``
     - 0.507 mV
     - 1.17 mV
     - 0.512 mV
     - 1.25 mV
   * - Trim half-range, smaller
     - stretch, at least 12 mV
     - ``trimdac``
     - 14.9 mV
     - 31.0 mV
     - 15.0 mV
     - 30.8 mV
   * - Dead-zone width
     - no limit
     - ``trimdac``
     - 1.68 mV
     - 2.67 mV
     - 2.03 mV
     - 2.14 mV

All 16 runs printed their figures. Five rows miss their limits at one
crossing or more.

The slow settling follows the supply rather than the passives. Fast and hot
at 4.5 V settles within 2.22 us, while fast transistors with slow passives at
5.5 V take 4.83 us rising and 5.46 us falling. The sign-off corner ff_hot, at
5.5 V with fast passives, takes 4.43 us and 5.19 us.

On 10 pF, OUT drifts 6.13 mV at ss_cold_high. At ss_passives_low it drifts
13.3 mV after the rising approach, and the bench counts 11 current pulses
there, so the limit-cycle row fails with slow transistors and fast passives
on the light load. The falling approach at the same corner drifts 8.58 mV with no
pulse. The column line holds within 0.2 mV at every crossing.

The smallest trim step is 0.423 mV at ss_cold_high and 0.427 mV at
ss_passives_low, short of 0.5 mV at both slow crossings as at the sign-off corner ss_cold.
