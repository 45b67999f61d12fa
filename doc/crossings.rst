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

The runs share four cores. A run of ``iq`` or ``step`` takes one, a run of
``hold`` two, because the bench runs its two loads side by side, and a run of
``trimdac`` all four, because the bench runs four runs of codes at once. The
``trimdac`` runs therefore go one at a time. The full run below took
22 minutes 36 seconds while the hold crossings shared the machine, of which
the four ``trimdac`` runs took about 16 minutes.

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
C-only extraction of the drawn cell (extracted). The drawn cell is that of
commit 5972186, the one of the README's results table. The ``hold`` bench
integrates with gear, counts current pulses above 100 nA, and opens each
20 us window 3 us after its step, or on 10 pF at OUT's last entry into the
5 mV band where that is later.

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
     - 13.72 uA
     - 13.23 uA
     - 13.25 uA
     - 13.60 uA
   * - Bias headroom, smallest VDS minus VDSAT
     - no limit, the bench checks at least 50 mV
     - ``iq``
     - 171.6 mV
     - 174.7 mV
     - 146.1 mV
     - 189.1 mV
   * - Settling, rising
     - at most 3 us
     - ``step``
     - 1.90 us
     - 1.95 us
     - 1.61 us
     - 2.26 us
   * - Settling, falling
     - at most 3 us
     - ``step``
     - 1.95 us
     - 2.05 us
     - 1.61 us
     - 2.35 us
   * - Hold ripple, 10 pF
     - at most 2 mV
     - ``hold``
     - 0.121 mV
     - 0.219 mV
     - 0.112 mV
     - 0.423 mV
   * - Hold ripple, column line
     - at most 2 mV
     - ``hold``
     - 0.502 mV
     - 1.956 mV
     - 1.331 mV
     - 1.587 mV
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
     - 0.667 mV
     - 1.091 mV
     - 0.674 mV
     - 1.076 mV
   * - Trim step, largest
     - at most 1.5 mV
     - ``trimdac``
     - 0.747 mV
     - 1.215 mV
     - 0.759 mV
     - 1.197 mV
   * - Trim half-range, smaller
     - stretch, at least 12 mV
     - ``trimdac``
     - 21.8 mV
     - 35.4 mV
     - 22.1 mV
     - 34.9 mV
   * - Dead-zone width
     - no limit
     - ``trimdac``
     - 7.31 mV
     - 11.10 mV
     - 7.58 mV
     - 10.76 mV
   * - Zone centre at mid code
     - design aim 0.3 mV
     - ``trimdac``
     - 0.93 mV
     - 0.77 mV
     - 0.87 mV
     - 0.78 mV

All 16 runs printed their figures. No figure misses its limit at any
crossing. The closest to its limit is the hold ripple on the column line at
ff_hot_low, 1.956 mV against 2 mV, after the full-scale fall (``hold``,
ff_hot_low, extracted). The slowest step is the falling one at
ff_passives_high, 2.35 us (``step``, ff_passives_high, extracted).

The falling step is the slower one at every crossing, and it is slowest with
fast transistors and slow passives. The sign-off corner ff_hot, fast
transistors with fast passives at 5.5 V, reads 1.99 us rising and 2.21 us
falling on the same extraction (``step``, ff_hot, extracted, in the sign-off
run of commit 5972186). Slow passives at the same supply and temperature add
0.14 us to the falling step and 0.27 us to the rising step. The ``trimdac``
figures at ss_passives_low and ff_passives_high are those of the sign-off
corners ss_cold and ff_hot, which differ from them in the passives alone.

Hold at the crossings of supply, temperature and process
--------------------------------------------------------

The hold ripple on the line comes nearest its limit in the runs above, so the
``hold`` bench also runs at the ten crossings of 4.5 and 5.5 V, -40 and 105 C
and the tt, ss and ff transistors that the sign-off corners leave out.
Passives go with the transistors, high with ss and low with ff, as in the
sign-off corners. The configuration is
``crossings/colbuf_hold_crossings.toml``, and the run is::

   make hold-crossings

It writes ``build/crossings/hold/crossings.csv`` and ``crossings.rst``. The
figures below come from one such run on the drawn cell of commit 5972186
(``hold``, extracted at each crossing).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Hold ripple, 10 pF
     - Hold ripple, column line
     - Current pulses, 10 pF and line
   * - tt_4v5_cold (tt, 4.5 V, -40 C)
     - 0.131 mV
     - 1.494 mV
     - 0
   * - tt_4v5_hot (tt, 4.5 V, 105 C)
     - 0.260 mV
     - 1.933 mV
     - 0
   * - tt_5v5_cold (tt, 5.5 V, -40 C)
     - 0.170 mV
     - 0.678 mV
     - 0
   * - tt_5v5_hot (tt, 5.5 V, 105 C)
     - 0.330 mV
     - 1.626 mV
     - 0
   * - ss_4v5_hot (ss, 4.5 V, 105 C)
     - 0.224 mV
     - 1.845 mV
     - 0
   * - ss_5v5_cold (ss, 5.5 V, -40 C)
     - 0.121 mV
     - 0.502 mV
     - 0
   * - ss_5v5_hot (ss, 5.5 V, 105 C)
     - 0.386 mV
     - 1.553 mV
     - 0
   * - ff_4v5_cold (ff, 4.5 V, -40 C)
     - 0.121 mV
     - 1.326 mV
     - 0
   * - ff_4v5_hot (ff, 4.5 V, 105 C)
     - 0.219 mV
     - 1.956 mV
     - 0
   * - ff_5v5_cold (ff, 5.5 V, -40 C)
     - 0.173 mV
     - 1.076 mV
     - 0

All ten runs printed their figures, and every one holds the 2 mV limit with
no current pulse. The largest ripple on the line is 1.956 mV at ff_4v5_hot,
and on 10 pF 0.386 mV at ss_5v5_hot. At each process the line ripple is
largest at 4.5 V and 105 C. Two of these crossings are corners of the
crossing runs above, ss_5v5_cold as ss_cold_high and ff_4v5_hot as
ff_hot_low, and they printed the same figures there. The ten runs took
13 minutes 48 seconds on four cores, while the runs above shared the
machine's other four.

Step on the worst trimmed ff_hot samples
----------------------------------------

The ``trim`` bench of the sign-off trims 20 mismatch samples at each corner.
In the sign-off run of ``signoff/colbuf.toml`` by ``.ci/run`` on a clean
clone at commit 5972186, the largest static errors after trim at ff_hot were
those of samples 2, 19 and 11 (``trim``, ff_hot, extracted). A step deck was
run on each of these three samples at its trim code.

.. list-table::
   :header-rows: 1

   * - Sample
     - Seed
     - Trim code
     - Static error after trim
     - Settling, rising
     - Settling, falling
     - View
   * - 2
     - 2
     - 35
     - 1.721 mV
     - 2.198 us
     - 2.258 us
     - extracted
   * - 19
     - 19
     - 29
     - 1.565 mV
     - 1.904 us
     - 2.174 us
     - extracted
   * - 11
     - 11
     - 34
     - 1.523 mV
     - 2.022 us
     - 2.207 us
     - extracted
   * - none, mismatch off
     - 1
     - 32
     - not trimmed
     - 1.994 us
     - 2.208 us
     - extracted

All figures in the table are at ff_hot, and every sample settles within the
3 us limit both ways. The slowest is the falling step of sample 2, 2.258 us.
The static errors come from the ``trim`` bench and the settling times of the
three samples from the step deck below. The row without mismatch gives the
figures that the sign-off's ``step`` printed at ff_hot in the same run; the
deck below was not run without mismatch.

The deck is ``bench/step.spice`` with the instance named ``xd``, as in
``run2.sp``, and its TRIM0 to TRIM5 pins at the sample's code, TRIM0 being the
lowest bit. At its top it includes the sample's ``header.spice`` and then
``cells.spice`` from the trim folder of that run,
``build/signoff/colbuf/spec/trim/ff_hot_sample_N``, in the order of that
folder's ``run2.sp``. The header sets the corner, the seed and the mismatch
switch, and ``cells.spice`` is the extraction that the trim bench simulated.
After the run the deck lists ``delvto`` of every transistor with
``show m : delvto``. Run it as ``ngspice -b step.sp`` in a folder that holds a
copy of the trim folder's ``.spiceinit``, which sets the hsa compatibility
mode that the kit's models need.

The listing of each sample is identical, line for line, to the one in its
``run2.log``, so the deck draws the same mismatch as the trim bench.

Only these three samples were stepped. The other 17 samples at ff_hot and
the trimmed samples at tt and ss_cold were not, and neither were the
crossing corners with mismatch. The ``hold``, ``iq`` and ``trimdac`` benches
were not run on the trimmed samples.
