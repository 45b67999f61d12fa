Crossing runs
=============

The sign-off corners move every device the same way. Slow transistors go with
a low supply, cold and slow passives, and fast transistors with a high
supply, heat and fast passives. The ranges of the specification also allow
the crossings of these, such as slow transistors at the high supply or fast
transistors with slow resistors and capacitors. Before you count the corners
as closed, run the short benches of the buffer once at each crossing.

These runs stay out of CI, and you start them yourself. Their configuration is
``crossings/colbuf_crossings.toml`` and not a file in ``signoff/``, because CI
runs every configuration there. Like the sign-off configuration, it names the
drawn cell ``build/layout/colbuf.gds`` as the cell's layout, so each run
simulates the C-only extraction of the drawn cell. It uses the same spice
options and bench decks, but has corners of its own and no limit rows.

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
     - supply plus bias current, worst of three input levels, and the smallest
       VDS minus VDSAT of the bias units
   * - ``step``
     - settling time of the rising and the falling large step at the far end
   * - ``hold``
     - hold ripple and output current pulses on 10 pF and on the column line
   * - ``trimdac``
     - smallest and largest trim step, smaller half-range, dead-zone width and
       zone centre at mid code

Running the crossings
---------------------

Run them from the project's root::

   make crossings

The target rebuilds the flat netlist, as ``make signoff`` does, and then runs
each bench at each corner, 16 runs in all. It does not draw the cell again,
so run ``make layout`` first when the circuit has changed, and check the
match with ``signoff extract signoff/colbuf.toml``. Each run is a
``signoff sim`` of its own, which extracts the drawn cell with Magic and
simulates the extraction. Each run keeps its extraction, deck and log in
``build/signoff/colbuf_crossings.sim.BENCH.CORNER``.

The runs share four cores. A run of ``iq``, ``step`` or ``hold`` takes one,
and a run of ``trimdac`` takes all four, because the bench runs four runs of
codes at once. The ``trimdac`` runs therefore go one at a time. The full run
below took 13 minutes 38 seconds, of which the four ``trimdac`` runs took
about 12 minutes.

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

These figures come from one run of ``python3 scripts/crossings.py``, the
command that ``make crossings`` runs after it has rebuilt the flat netlist.
Each is the figure that the named bench printed at the named crossing on the
C-only extraction of the drawn cell (extracted). Apart from its comment line,
this extraction is the same as the one that the latest sign-off run of
``signoff/colbuf.toml`` simulated. The ``hold`` bench integrates with gear
and counts current pulses above 100 nA.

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
     - 13.67 uA
     - 13.17 uA
     - 13.20 uA
     - 13.54 uA
   * - Bias headroom, smallest VDS minus VDSAT
     - no limit, the bench checks at least 50 mV
     - ``iq``
     - 171.6 mV
     - 135.7 mV
     - 146.1 mV
     - 143.1 mV
   * - Settling, rising
     - at most 3 us
     - ``step``
     - 1.63 us
     - 1.58 us
     - 1.18 us
     - 2.00 us
   * - Settling, falling
     - at most 3 us
     - ``step``
     - 2.16 us
     - 2.75 us
     - 1.36 us
     - 2.91 us
   * - Hold ripple, 10 pF
     - at most 2 mV
     - ``hold``
     - 0.0122 mV
     - 0.192 mV
     - 0.0145 mV
     - 0.181 mV
   * - Hold ripple, column line
     - at most 2 mV
     - ``hold``
     - 0.273 mV
     - 0.496 mV
     - 0.338 mV
     - 0.313 mV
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
     - 0.666 mV
     - 1.090 mV
     - 0.673 mV
     - 1.075 mV
   * - Trim step, largest
     - at most 1.5 mV
     - ``trimdac``
     - 0.745 mV
     - 1.218 mV
     - 0.758 mV
     - 1.199 mV
   * - Trim half-range, smaller
     - stretch, at least 12 mV
     - ``trimdac``
     - 21.7 mV
     - 35.2 mV
     - 22.0 mV
     - 34.7 mV
   * - Dead-zone width
     - no limit
     - ``trimdac``
     - 5.66 mV
     - 8.48 mV
     - 5.87 mV
     - 8.22 mV
   * - Zone centre at mid code
     - design aim 0.3 mV
     - ``trimdac``
     - 0.20 mV
     - -0.11 mV
     - 0.10 mV
     - -0.05 mV

All 16 runs printed their figures. No figure misses its limit at any
crossing. The closest to its limit is the falling step at ff_passives_high,
2.91 us, which is 89 ns inside the 3 us limit (``step``, ff_passives_high,
extracted). The falling step at ff_hot_low follows with 2.75 us (``step``,
ff_hot_low, extracted). These runs used the drawn cell of commit 5d60235,
the one of the README's results table.

The falling step is the slower one at every crossing, and it is slowest with
fast transistors. The sign-off corner ff_hot, fast transistors with fast
passives at 5.5 V, reads 2.65 us rising and 2.69 us falling on the same
extraction (``step``, ff_hot, extracted, in the latest sign-off run of
``signoff/colbuf.toml``). Slow passives at the same supply and temperature
add 0.22 us to the falling step and take 0.65 us off the rising step.

Step on the worst trimmed ff_hot samples
----------------------------------------

The ``trim`` bench of the sign-off trims 20 mismatch samples at each corner.
In the latest sign-off run of ``signoff/colbuf.toml``, a CI run on a clean
clone whose folders are copied to ``build/ci_final_signoff``, the largest
static errors after trim at ff_hot were those of samples 14 and 13, followed
by sample 19 (``trim``, ff_hot, extracted). A step deck was run on each of
these three samples at its trim code, and once without mismatch at mid code.

.. list-table::
   :header-rows: 1

   * - Sample
     - Seed
     - Trim code
     - Static error after trim
     - Settling, rising
     - Settling, falling
     - View
   * - 14
     - 14
     - 33
     - 2.397 mV
     - 1.867 us
     - 3.015 us, miss
     - extracted
   * - 13
     - 13
     - 33
     - 1.829 mV
     - 2.552 us
     - 2.628 us
     - extracted
   * - 19
     - 19
     - 31
     - 1.676 mV
     - 2.022 us
     - 2.740 us
     - extracted
   * - none, mismatch off
     - 1
     - 32
     - not trimmed
     - 2.645 us
     - 2.687 us
     - extracted

All figures in the table are at ff_hot. Sample 14 misses the 3 us limit on
its falling step by 15 ns, and this case is listed in ``signoff/pending``.
The other two samples settle within the limit both ways. The part without
mismatch reads 2.645 us rising and 2.687 us falling.
The static errors come from the ``trim`` bench, and the settling times from
the step deck below.

The deck is ``bench/step.spice`` with the instance named ``xd``, as in
``run2.sp``, and its TRIM0 to TRIM5 pins at the sample's code, TRIM0 being the
lowest bit. At its top it includes the sample's ``header.spice`` and then
``cells.spice`` from the copied trim folder,
``build/ci_final_signoff/spec/trim/ff_hot_sample_N``, in the order of that
folder's ``run2.sp``. The header sets the corner, the seed and the mismatch
switch, and ``cells.spice`` is the extraction that the trim bench simulated.
After the run the deck lists ``delvto`` of every transistor with
``show m : delvto``. Run it as ``ngspice -b step.sp`` in a folder that holds a
copy of the trim folder's ``.spiceinit``, which sets the hsa compatibility
mode that the kit's models need.

The listing of each sample is identical to the one in its ``run2.log``, so
the deck draws the same mismatch as the trim bench. For the row without
mismatch, the deck takes the header of sample 19 with the mismatch switch off
and the seed of the sign-off's ``step`` run, which makes it the header of
that run apart from its comment line, and sets the pins to mid code. It
reads 2.645 us rising and 2.687 us falling, the figures that the sign-off's
``step`` printed at ff_hot.

Only these three samples were stepped. The other 17 samples at ff_hot and
the trimmed samples at tt and ss_cold were not, and neither were the
crossing corners with mismatch. The ``hold``, ``iq`` and ``trimdac`` benches
were not run on the trimmed samples.
