Design notes
============

These notes keep each design failure met while the buffer was brought up, with
its cause and the fix that went into the cells or the reason it was left.
Figures come from hand-run ngspice decks on the cell netlists at tt, 5.0 V,
27 C, or from ``signoff sim`` of a bench on the schematic or the extracted
layout, as each note says.

A figure marked DC comes from a hand-run deck with OUT forced and the input
swept, where an edge is the input offset at which the output sources or sinks
1 uA. The notes on earlier versions of the cell come first and are kept short.
The notes on the split-pair comparator, its benches and its behaviour model
follow, and the notes on the rest state of the current cell close the file.
The current design is described in ``doc/architecture.rst``.

Earlier versions of the cell
----------------------------

The first circuit compared copies of a mirror node against sinks. The split
pair that replaced it went through a version in which the zone edges
overlapped the balance current and shunts sat beside the mirror diodes MPD and
MND. Neither circuit is in the cell as it stands, which opens the zone and
holds the rest current with clamps.

Mirror-copy comparator
~~~~~~~~~~~~~~~~~~~~~~

Limit cycle at 10 pF
^^^^^^^^^^^^^^^^^^^^

The first cut had MB and the comparator copies at W/L 4/10 and no damping. A
step into 10 pF ended in a limit cycle of about 4 V peak-to-peak, and into the
column line of about 0.4 V. The output integrator was near 500 Mrad/s at
10 pF, while the PB node had a time constant near 80 ns, so the loop had no
phase margin at all. MB, MA and the copies were cut to W/L 3/3, which brought
PB near 10 ns. A 0.75 pF MIM capacitor from OUT into a cascode source of each
comparator brought the integrator near 30 Mrad/s. Slewing was then limited to
about 3 V/us, which still settled the column line in 2.0 us.

Damping coupled the two comparators
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the damping capacitor into the sink cascode source of both comparators,
10 pF still cycled at 25 mV. The sink cascode (W/L 25/2) has an intrinsic gain
near 14, so its source followed GP and GN through their swing of about 0.6 V,
and the capacitors pushed OUT by several millivolts on every swing. Each
capacitor was moved into the source of the cascode that stays saturated while
its comparator node rests, the sink cascode in ``colbuf_cmpp`` and the copy
cascode in ``colbuf_cmpn``.

Bias lines bounced
^^^^^^^^^^^^^^^^^^

Even with the damping in place, 10 pF cycled at about 100 mV until NC and PC
were held by ideal capacitors in a test. The two lines were fed by 0.1 uA
diodes and carried the gate capacitance of every cascode, so the comparator
swings moved every mirror. Two gate capacitors of W/L 20/20 (about 2 pF) on
each line fixed it. With 1 pF the ripple at 10 pF was still 1.5 mV.

Upper edge moved with supply
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The upper edge of the dead zone moved by -2.9 mV per volt of supply, and at
5.5 V the zone closed. The sink cascode of ``colbuf_cmpp`` stood 3.3 to 4.3 V
across drain and source, and its impact-ionization current reached 26 nA at
4.5 V and 69 nA at 5.5 V. A second NMOS cascode gated by PC took half of that
voltage, after which the edge moved by 0.1 mV over 4.5 to 5.5 V and the zone
stayed open at ss_cold and ff_hot (2.0 mV and 2.2 mV wide).

Cascode bias from stacked diodes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

PC was first taken from two stacked PMOS diodes. Body effect on the upper
device put PC at 2.2 V, so the MB cascode was in triode and the input stage
found a second operating point with PB near VSS. PC was then taken from one
long diode of two W/L 0.42/20 devices in series, which set it about 1.7 V
below VDD and left MB 0.38 V of VSD.

Trim DAC bits with fingers
^^^^^^^^^^^^^^^^^^^^^^^^^^

A DAC bit drawn as one device with nf equal to its weight stopped ngspice with
a negative Pclm in the kit's model bin. Each bit was built from separate unit
devices instead, which also gives each unit its own mismatch draw.

No start-up after a supply ramp
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ``function`` bench found that the buffer never started after its supply
ramp, although every bench that starts from an operating point at full supply
worked. In the first bias cell the PC branch sank its current through a
cascode gated by NC, and NC took its current from a PMOS gated by PC, so both
lines could rest at zero current and leave IBIAS without a path. The PC branch
was given a plain NMOS mirror of IBIAS, so that the chain runs one way from
IBIAS to PC and from PC to NC, and ``function`` passed at all three corners.

Ports changed against the plan
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The reference diode's gate is its own input node, so ``colbuf_bias`` has no
separate NB port and IBIAS is the NB line. ``colbuf_cmpp`` and ``colbuf_cmpn``
each gained an OUT port for their damping capacitor.

Small comparator copies cost matching
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The W/L 3/3 copies kept the loop stable but were far from the 260 um2 copies
of the matching budget. The ``trim`` run at tt gave an untrimmed offset sigma
of 4.8 mV, and mismatch closed the dead zone in about half of the samples,
where the idle current reached 37 uA. This was left open in
``signoff/pending`` until the split pair replaced the circuit (see "Matched
copies on the loop node").

Split pair with overlap and shunts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Limit cycle at the zone edge
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the edges one unit outside the balance current on each side, the loop
rested with MPD and MND off, and after a step into 10 pF OUT cycled between
the edges at 8 mV peak to peak at tt. With the edges exactly at the balance
current, ``hold`` still read 2.8 mV at ss_cold. The edges were then made to
overlap by one unit on each side, so that each comparator node kept about
14 nA flowing and stayed low-impedance.

Standing current over the idle budget
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The one-unit overlap made MP and MN copy the standing current, and ``iq`` read
18.2 to 19.9 uA at tt. A shunt diode beside MPD and beside MND, degenerated by
a W/L 0.42/20 device, took most of the standing current, and with a shunt ten
times the diode ``iq`` read 14.8 uA at tt. A shunt gated from VDD and VSS
stole slewing current, and ``step`` read 3.13 us at ff_hot, so the shunt was
gated by NT and PC, where it saturates near 100 nA.

Longer output devices
^^^^^^^^^^^^^^^^^^^^^

The output devices' channel-length modulation, times the standing current,
moved the error with the output level. MP and MN were tried at L = 1 um with
twice the width, but their gate capacitance slowed GP and GN. The 10 pF hold
cycled at 19 mV at tt and ``step`` read 5.2 us, so L stayed at 0.5 um in that
circuit.

Smaller share of the standing current in MP and MN
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``trim`` found the idle current of the 20 samples between 12.4 and 21.5 uA at
tt against 16 uA. One threshold sigma of the pair quarter M1b moved the idle
current by 1.4 uA and one of M1a by 1.2 uA (sensitivity run of every device at
tt, schematic), because the quarter's error moves the overlap at its
comparator node by about one DAC unit and MP or MN copy the change. Shunts of
20 and 30 times the diode cut the nominal idle current from 15.2 to 14.3 and
13.9 uA. The 10 pF hold at ss_cold then rippled by 0.37 and 1.23 mV, with six
100 nA pulses at 30 times, and ``step`` slowed to 2.92 and 2.98 us at ff_hot.
The standing current in MP and MN is what damped the hold, so the shunt stayed
at ten times.

Three-unit overlap with unit shunts
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The idle current of a sample follows the overlap at its two comparator nodes,
which mismatch moves by about two DAC units (sigma), while the nominal overlap
was one unit on each side. The sinks of ``colbuf_cmpp`` went from two to six
DAC units and the fixed DAC current from five to seven units, so each edge sat
three units inside the balance current. The shunts became 28 copies of MPD and
40 of MND on limiters of about ten DAC units, and MPD and MND went to L = 1.5
and 3 um, which raised N_p to 571 and N_n to 357. The idle current of the 20
trimmed samples at tt then spanned 13.39 to 15.57 uA, against 12.38 to
21.48 uA before (``trim``, schematic).

The cost was in the error after trim, which then spanned up to 2.9 mV from
1.5 V to 4.5 V within one part at tt, against 2.1 mV before, and the worst
static error at ff_hot rose from 1.93 to 3.01 mV (``trim``, schematic). The 68
separate shunt copies also put 103 fF of wiring on GP and 188 fF on GN, and
``step`` on the extracted netlist read 3.49, 3.45 and 3.55 us at tt, ss_cold
and ff_hot (drawn-cell configuration), over the 3 us limit.

Shunt copies drawn as fingers
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A single NMOS shunt of 40 fingers of 0.42/3 stopped every deck with "could not
find a valid modelname" in the HSPICE compatibility mode, and so did 10
fingers, while 4, 6 and 8 fingers gave exactly that many times the current of
one (operating point, tt). The PMOS shunt became one device of 28 fingers and
the NMOS shunt five devices of eight fingers, each drawn as one finger row.
The extracted ``step`` then read 2.80, 2.63 and 2.96 us at tt, ss_cold and
ff_hot (drawn-cell configuration).

Shunt fingers drawn as one wide device
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first extracted run of the finger shunts read 17.97 uA of idle current at
tt (``iq``, extracted) against 14.74 uA on the schematic. The layout script
had split each device by its total width alone, so the eight-finger NMOS shunt
was drawn as one finger of 3.36 um. A wide device carries less current per
micron than the 0.42 um fingers in weak inversion, so the shunts took less of
the standing current and MP and MN carried more. The script was changed to
keep at least the fingers that the netlist gives, and the extracted figures
were the ones signed off.

Error over the level range
^^^^^^^^^^^^^^^^^^^^^^^^^^

Within one trimmed part the error after trim changed by up to 2.80 mV between
1.5 V and 4.5 V, and by 2.32 mV on average over the 20 samples (``trim``, tt,
schematic). At rest MP and MN ran in weak inversion, where drain-induced
barrier lowering makes their current follow the drain voltage. At its rest
gate voltage MP carried 3.13 uA with its drain at 1.5 V and 1.37 uA at 3.5 V
(DC, nominal devices, tt). The loop restored the balance by moving the
currents of GP and GN, which takes an input offset that scales with the
standing current of those nodes. Ideal sources that held the drains of MP and
MN at 3 V brought the change from 1.92 to 0.04 mV over 2.0 to 4.5 V. A larger
shunt did not help, because the shunt and the diode share every current of
their node in one ratio, and twice the shunt fingers left the change at
2.36 mV against 2.37 mV (DC, nominal devices, tt).

Two-unit overlap
^^^^^^^^^^^^^^^^

The sinks of ``colbuf_cmpp`` went from six to four DAC units and the fixed DAC
current from seven to six units, so both edges sat two units inside the
balance current at mid code. The change of the error over the levels fell by a
fifth rather than by a third, from 2.37 to 1.93 mV with nominal devices (DC
deck, tt) and from 2.80 to 2.58 mV in the worst of 20 samples (``trim``, tt,
schematic). Continued at that rate, even no overlap would leave about 1 mV,
and mismatch would leave many samples without standing current at one node
long before, so the three-unit overlap was kept.

Output devices held at one drain voltage
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Cascodes on MP and MN, gated by PW and NT, brought the change over the levels
to 0.21 mV in the worst of 20 samples (``trim``, tt, schematic), but ``step``
read 8.89 us at tt, because PW limited the rising slew current to about 80 uA.
MP and MN carried 0.56 uA at rest instead of 1.72 uA (operating point, nominal
devices, tt), so the zone widened from 1.17 to 3.50 mV (``trimdac``) and the
hold on the line rippled by 3.34 mV with two pulses (schematic). Narrow
bypasses gated by GP and GN, MPD and MND three times as long and half the
shunt fingers mended these rows on the schematic, where the change over the
levels read 0.16 mV in the worst of 20 samples at tt (``trim``).

The drawn cell did not hold. The wiring put 75 fF on GP, 72 fF on GN, 123 fF
on the drain of MP and 97 fF on the drain of MN, and the 10 pF hold rang at
1.23, 7.96 and 2.07 mV with 3, 32 and 6 pulses at tt, ss_cold and ff_hot
(``hold``, extracted). The circuit was taken out again. The cascodes need a
drawn cell that keeps both drain nodes and the bypass gates small, or more
phase margin on 10 pF, before they can go in.

Split-pair comparator
---------------------

The notes below were met on the comparator path built around a pair split into
quarters, before the rest state of the current cell was settled. Their figures
were taken on the cell of the time.

Matched copies on the loop node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first circuit's comparators copied the mirror node PB, so every matched
device sat on a node of the loop. Copies large enough for a 0.5 mV edge made
PB too slow, and the W/L 3/3 copies gave an untrimmed offset sigma of 4.8 mV.
A shunted mirror would have bounded one comparator's slewing current by its
standing current. The pair was split into quarters instead, and each
comparator holds the drain current of one IN quarter against unit sources, so
no mirror carries the signal.

Pair drains at different voltages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the quarters' drains on GP, DX and VDD, their VDS differed by up to 1 V,
and the pair's channel-length modulation of about 1 % per volt moved the zone
centre. The DC centre at ff_hot ran from -0.5 mV at 1.5 V to 3.5 mV at 5.0 V.
Every quarter now sits under cascodes from one gate, so all four run at one
VDS.

Cascode bias in the way of the top level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fixed cascode gate cannot leave the pair 0.15 V of VDS at IN = VDD - 0.5 V
and still keep it out of the steep part of its output curve at 1.5 V. A
replica diode from the tail node fixed the VDS, but its current flowed into
the tail and its PMOS source lost headroom near the top, which moved the DC
centre by 2.4 mV over the range at tt. The gate is now a PMOS follower of the
tail node, which draws no current from the tail.

Impact ionization in the cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 105 C and 5.5 V the PU reference carried 1.2 % more than its feeder,
because the feeder's cascode stood 3.75 V across drain and source and its
drain current included 5.8 nA of impact-ionization current, against a DAC unit
of 13.9 nA. Every NMOS path that crosses more than 3 V now has a second
cascode, gated by PC in the bias lines and the DAC and by the second follower
``cg2`` in the pair.

Tail cascode in triode at the low level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cascode bias of the first circuit the tail cascode went into triode
at IN = 1.5 V, where the tail units took 0.54 V of VDS against 0.82 V at mid
range. The DC centre moved by 2.4 mV from 1.5 V to 4.5 V. The tail cascode
gate NT now comes from its own diode, which puts the units near 0.3 V, and the
other NMOS cascodes take NT at the tail's current density.

PMOS sources into GP out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

GP sits only 0.4 to 0.6 V below VDD at the edge, where MPD just conducts.
Cascoded PMOS sources into GP were crushed there, 13 nA short of the reference
at ff_hot. The sources into GP are single PMOS units of W/L 8/20, whose VDSAT
of about 0.3 V fits under the edge voltage.

Slow node between the cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Moving the sources to KA, between the two cascodes of M1a, gave them headroom,
but KA then carried the damping capacitor and swung between rest and
conduction with only the small excess current to move it. A step into 10 pF
ended in a 20 mV relaxation cycle at tt. The comparison went back to GP, and
the damping capacitor stays on KA, which now carries the whole quarter current
at all times.

DAC switch leakage at 105 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot each DAC unit behind an open switch of W/L 1/0.5 still drew 0.64 nA
through it, and with 31 units off at mid code that came to 1.25 units of
current. The switches are W/L 1/2.

Damping against slewing
~~~~~~~~~~~~~~~~~~~~~~~

The damping capacitor sets both the loop and the slew rate. At 0.3 pF the
10 pF hold cycled at 94 mV peak to peak at tt (``hold``), and at 0.75 pF with
N = 143 the line settled in 4.4 us (``step``). A capacitor of 0.5 pF with
N_p = 381 and N_n = 238 settled in 2.7 us at tt and held both loads.

DAC line too slow after the supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``function`` bench found 12 misses at tt, every level about 30 mV off. The
DAC line ND carries the gates of 80 DAC units, and a four-to-one PMOS divider
fed it with 125 nA, so it settled some 60 us after the supply ramp. One PMOS
unit into a 36-unit diode (0.5 uA) still took 20 us after the ramp, and five
levels missed. A MIM capacitor of 3.2 pF from VDD was then added to lift ND
while the supply ramps, and ``function`` read no miss at tt. A capacitor of
1.8 pF left the first level 30 mV off at tt, and one of 3.8 pF overshot at
ff_hot by 14 mV on the first level. The capacitor has since been replaced by a
start-up injector (see "Bias lines late at ss_cold and the kick overshoot at
ff_hot").

Trapezoidal steps at the bottom of the ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the ``function`` transient stopped with "timestep too small" near
1.6 V of supply, while the bias lines were still coming up. The bench runs
with gear integration, which gets through the ramp.

Bias lines late at ss_cold and the kick overshoot at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the kick capacitor in place, ``function`` still missed the first levels
after the supply ramp at ss_cold (1.30 V off) and at ff_hot (10.4 mV off). At
ss_cold the PU feeder's upper cascode is gated by PC, about 2.9 V below VDD,
so the feeder stayed off until VDD passed 4.1 V. PU then took about 4 us to
come down, and OUT had no pull-down until then. At ff_hot the kick lifted ND
60 mV above its level, and ND relaxes with a time constant near 1.7 us.

The PU feeder now has a second upper cascode on NT in parallel, which conducts
from about 2 V of supply. The kick capacitor is gone. Two DAC units probe ND
and drive an NMOS injector from VDD into ND until ND reaches its level
(``op``, tt, 14 nA more supply current). A 1/4 clamp from IBIAS to the
reference cascode's source takes the bias current while NT is still down, and
without it the ss_cold transient stopped with "timestep too small".
``function`` now reads no miss at tt, ss_cold and ff_hot (schematic).

Hold pulses that were integration ringing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``hold`` counted one 100 nA pulse at ss_cold on 10 pF, and the narrowed hold
five on the line. The load current alternated between +110 and -110 nA from
one 5 ns step to the next for 20 us while OUT stayed within 1 uV, which is the
trapezoidal rule ringing on a settled capacitor. Both hold benches now
integrate with gear, and they count no pulse at any corner (schematic).

Narrowed hold did not respond
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``hold_narrow`` searched for the threshold shift that closes the zone from a
trial shift of the same sign on the PMOS sources of ``colbuf_cmpp`` and the
NMOS sinks of ``colbuf_cmpn``. In the split pair those two shifts move the
edges the same way, so the trial moved the zone by 0.013 mV and the bench
stopped. The bench was changed to weaken each of the four devices by 4 sigma
of its own threshold mismatch, and the zone went from 0.35 to 0.23 mV at tt
and stayed open.

Extracted settling over 3 us at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn cell settled in 3.05 us at ff_hot on its C-only extraction
(``step``, 2.86 us on the schematic), with 58 fF of wiring on GP and 89 fF on
DX. The layout script now groups the PMOS sources of the loop by drain net,
straps the fingers of each device on one gate pad, and routes the loop nets
nearest the devices. GP went to 42 fF and DX to 73 fF, and the extracted step
read 3.00 us at ff_hot. About 23 fF of DX and of KA is Magic counting the
damping capacitor's metal4 connection, which the top plate shields in silicon,
and the extraction is left as it is. The sources into GP and DX are no longer
in common centroid, and a gradient across the eleven units of that array is
not covered by the mismatch run.

Narrowed hold on the extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``hold_narrow`` weakened the edge devices by their schematic names, so on the
extracted layout every ``alter`` failed and the run went on unchanged. With
both loaded buffers in one deck, each DC point also fell back to gmin
stepping, and the run had not ended after 25 minutes. The bench is now the
command ``bench/hold_narrow.py``, which finds the devices by their nets in
either view, sweeps the zone on the probe buffer alone and runs the hold in a
deck of its own. At tt it took about 2.5 minutes on the extraction, where the
10 pF hold rippled by 0.029 mV with no pulse.

Trim DAC bench on the extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DC point of ``trimdac`` costs a full operating point, and on the
extracted layout the walk over 64 codes took 7.3 minutes at tt on one core.
The bench is now the command ``bench/trimdac.py``, which runs four walks of 16
codes at once and computes the steps, range, zone and centre from the edges
that they print. At tt on the schematic it gives the figures of the single
walk to the digits that they were recorded with.

PU line from one feeder unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``trim`` found an untrimmed offset sigma of 1.84 mV at tt (20 samples,
schematic) against the 1.2 mV that the error budget after trim assumes. A
sensitivity run of every device at tt put 1.43 mV of zone centre on one
threshold sigma of the single PU feeder unit and 0.91 mV on the PU reference
diode. The PU current sets every PMOS source into GP and DX and, through the
DAC diode, the DAC current, so a PU error moves the two edges by different
amounts. The PU line is now two NMOS feeder units into two PMOS reference
units and carries 1 uA, with one shared cascode stack at the geometry of the
reference cascode. ``trim`` then read 1.23 mV at tt and 1.21 and 1.24 mV at
ss_cold and ff_hot, and ``iq`` read 15.80 uA at tt (schematic). At tt the
figure is still 0.03 mV over the 1.2 mV aim, and a sigma from 20 samples
carries about 16 % of sampling error. The two feeders stay in the cell.

Four PU units over the idle budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four feeder units into four reference units brought the untrimmed offset sigma
to 1.11 mV at tt (``trim``, 20 samples, schematic). The line then carried
2 uA, and ``iq`` read 16.76 uA at tt against 16 uA. Four units at half
current, as two series pairs in parallel, kept the line at 0.5 uA, but a
series pair is not an exact copy of one unit of twice the length. The zone
centre at mid code moved to -2.28 mV at tt and -5.12 mV at ss_cold (DC,
nominal devices), so the cell keeps two units.

Zone centre below zero at mid code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``trimdac`` put the zone centre at mid code at -0.57, -0.67 and -0.55 mV at
tt, ss_cold and ff_hot (schematic) against the 0.3 mV that the error budget
after trim assumes. A DC deck with nominal devices put -0.39 mV of it at tt on
the PMOS sources and DAC copy into GP, which run at a lower VSD than the
reference diodes and leave GP about 0.9 units short. A further -0.11 mV came
from bit 5 of the DAC, whose units sat 50 mV of VDS below the DAC diode behind
a single cascode pair. Bits 4 and 5 now carry two and four cascode pairs,
which brought the centre to -0.41, -0.50 and -0.40 mV (``trimdac``,
schematic).

Removing one DAC sink from GP took standing current with it, and ``hold``
counted ten 100 nA pulses on 10 pF at ss_cold (schematic). A half DAC unit in
the fixed part moved the centre to +0.05, -0.16 and +0.18 mV, but the
extracted rising step at ff_hot then settled in 3.26 us (``step`` in
``colbuf_core``). Neither went into the cell. The extracted settling at ff_hot
passed with the centre there at -0.55 and -0.40 mV and failed with it at +0.03
and +0.18 mV, so the centre stays open until that settling has more margin.

Ringing on 10 pF with low capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, -40 C and 4.5 V with resistors and capacitors low (``hold``,
ss_passives_low in the crossing runs, schematic) the 10 pF hold read 13.5 mV
and 104 current pulses above 100 nA. OUT rang near 7 MHz and the ring halved
every 2 us. The damping capacitor alone could not mend it, since the hold
needed about 0.51 pF and ``step`` at ss_cold_high at most about 0.47 pF, while
the MIM value runs from 0.447 pF with capacitors low to 0.574 pF with
capacitors high.

A hand-run AC deck of the closed loop peaked at 42 at ss_passives_low and
showed that the ring is set by the capacitance of KA, most of which is the
upper cascode of M1a. The upper cascodes of M1a and M1b are now 10/1 instead
of 40/1, the peak is 5.7, and the hold reads 0.013 mV with no pulse (``hold``,
ss_passives_low, schematic). The lower cascodes set the pair's VDS and stay at
40/1.

Settling over 3 us at 5.5 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 5.5 V the step runs from 1.5 V to 5.0 V, and ``step`` read 3.30 us at
ss_cold_high and 3.18 us at ff_passives_high (schematic). A hand-run step at
ss_cold_high lost time at the start, where ``cg`` rises with only the 0.5 uA
of its follower's source, and at the end, where MN removes a 6 mV overshoot
only after GN has climbed to its threshold in 0.8 us. A capacitor from the
tail to ``cg``, sinks on the pair drains and clamps on GP and GN gave little
or could not be built.

Two boost devices of W/L 1/4, an NMOS from GP to OUT and a PMOS from GN to OUT
with their gates on IN, now turn MP or MN fully on for the first part of a
large step and are off at rest. ``step`` reads 2.26 and 2.46 us rising and
falling at ss_cold_high and 2.24 and 2.49 us at ff_passives_high (schematic),
and ``iq`` stays at 15.22 uA at tt. The layout script first drew the boost
devices as part of the input pair, which ``signoff extract`` reported, and it
now draws them in the loop rows.

Start-up file written under a running deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` stopped ``trimdac`` at ss_passives_low with "u0 at current
temperature is not positive" in one of its four runs of codes. Each run had
rewritten the folder's ngspice start-up file as it started, and the failing
run had read the file while another truncated it, so it ran without the HSPICE
compatibility mode. The commands now write the start-up file once, by renaming
a finished file into place, before any run starts, and a log without the
compatibility mode fails the bench.

Sign-off run time on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every row on the extracted layout, ``signoff run signoff/colbuf.toml``
took 28 minutes on eight cores, 19 of them in ``trim``. ``trim`` now steps at
20 ns, which still gives 50 points in each 1 us reading window, and the coarse
sweep of ``trimdac`` covers 8 mV either side of its guess in 0.25 mV steps.
The run then took 17.8 minutes in ``.ci/run`` on a clean clone, and no static
error of a sample moved by more than 0.1 uV.

Behaviour model
---------------

The model was fitted to the cell whose comparator nodes overlapped by three
units, and it has no clamp or rest law yet.

Behaviour model against the transistors' settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench compares the far-end settling of the fitted model and the
transistors on the ``step`` case, and the specification asks for agreement
within 10 %. The transistors settle in 2.37 us rising and 2.72 us falling at
tt (extracted), mostly after slewing, where the far end overshoots by 28 mV
and each gate comes back slowly from the rail. The model was rebuilt five
times around that. The last structure takes its diode laws from the gate
voltages of the static sweep and has a fold node on the sink side, and it
settles in 1.99 and 2.42 us at tt, 16 %, 45 % and 24 % apart at tt, ss_cold
and ff_hot (``model``, extracted).

Refitting on closed-loop steps of other sizes and loads left the ``step`` case
41 % apart at tt after the 2 V steps and 18 % at tt after the step on half the
line (run outside the bench on the ``model`` folders' netlists, extracted),
because what the fit learns on one load or step size does not carry to
another. The transistors' boost and crowbar currents through both output
devices last for about 0.3 us, which no forced excitation that the fit could
match reproduces. The static part of the model holds, and ``model_settle``
stays open with its best figure, 16 % at tt.

Behaviour model aborted in the yield decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make yield`` runs 50 model parts in one deck. With the damping current taken
from ``ddt`` of the output inside a nonlinear function, OpenVAF solved the
slope as an implicit unknown in volts per second, of order 1e7 during a step,
and the first tt deck stopped at 0.2 ns with "Timestep too small" on that
unknown of part 30. The slope is now a node of the model in volts per
microsecond, and the deck runs its 50 parts in 5 s.

Rest state of the current cell
------------------------------

The notes below concern the cell as it stands, in which the zone is opened by
four units a side and clamps with replicas hold the rest current of MP and MN.

Rest current followed the output level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first translinear rest kept MP at 80/0.5 and MN at 25/0.5. Inside the
zone their currents at rest ran from 100 to 700 nA and the rest point moved
by about 2.2 mV over the level range (probe deck with OUT forced, schematic,
tt). A short device in weak inversion carries 6.5 times (PMOS) and 5.8 times
(NMOS) more current at 4.5 V of drain voltage than at 0.5 V, so K of each
side follows OUT while the replica's does not. MP went to 160/1 and MN to
40/0.8, where the ratios are 1.5 and 1.8, and the rest point now moves by
1.2 mV at tt and 1.7 mV at ff_hot.

Falling step rang at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With MN at 50/1 the falling step at ff_hot settled in 3.05 us (``step``,
schematic). MN slews at about 200 uA until the near end passes the input,
the far end undershoots by 58 mV, MP fires about 20 uA back, and the far end
then rises 13 mV above the input while GN climbs from 0.15 V to its rest.
The clamp's gate line vcn followed GN down through the clamp's gate
capacitance, so GN fell further than the clamp current needed. Clamps and
clamp replicas of 10/1 instead of 4/2.5, 20/20 decoupling devices on vcn and
vcp, and MN at 40/0.8 brought the fall to 2.69 us on the schematic and
2.998 us on the extraction (``step``, ff_hot). The undershoot and the MP
pulse remain, so the margin is thin.

Probe sweeps that did not converge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A DC sweep of IN with OUT forced gave output currents that changed sign
from point to point, because each operating point fell back to a transient
start with the DAC line's start-up injector in an arbitrary state. The
probe deck now ramps IN across each level in 240 us with OUT forced, which
is slow against every node of the cell, and reads the currents on the way.

Clamp gate lines late after the supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 20/20 decoupling devices on vcp and vcn and one DAC unit in each
replica, the ``function`` bench missed 4 of 12 levels at every corner
(extracted, first sign-off run of the translinear rest). The step and hold
benches start from an operating point and passed. After the 20 us supply
ramp vcn was still at 0.09 V, because one unit charges 1.2 pF at about
10 mV/us, so the N clamp was off and GN fell to 0.1 V after every MP pulse.
Without the decoupling devices vcn settled, but each swing of GN pulled it
down through the clamps' gate capacitance and it took about 1.5 us to
recover, which still left one miss at tt and ff_hot (schematic). The
replicas now carry four units, with R1p, R2p, R1n and R2n scaled to keep K,
and ``function`` has no miss at any corner (schematic).

Rising step at ff_hot on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Widening R1p and R1n to 200/1 and 50/0.8 brought the nominal rest current
under 0.1 uA, but the extracted rising step at ff_hot then settled in
3.06 us. After its overshoot the output ended 5.5 mV below the input, just
outside the zone edge of 4.8 mV at that level, and the lower rest current
made the creep into the 5 mV band slow. GP also needs about 1 us to come
down from its off level, because MP's 160 um2 gate is driven by the few
tens of nA that the pair gives just past the edge. The replicas went back to
128/1 and 32/0.8 (2.68 us, ``step``, extracted). A smaller damping
capacitor into DX (0.4 pF instead of 0.5 pF) and MND at 0.42/4 had taken the
falling step at ff_hot from 2.66 to 2.35 us on the schematic.

Ring on 10 pF and creep on the line after a step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the hold window opened 3 us after each step, and after full-scale steps
and 0.2 V approaches at both ends and mid range, the cell with MP at 160/1
and MN at 40/0.8 read 3.82 and 8.61 mV on 10 pF at tt and ff_hot and 3.47 mV
on the line at ff_hot, with a current pulse at both corners (``hold``,
extracted). The hold deck had opened its window 5 us after half-scale steps,
which missed both effects.

On 10 pF OUT overshot past the zone edge at the end of the slew and rang
across the zone with a period near 1 us. At the end of a slew the mirror
diode carries only I_out / N, so the gate of the output device is a pole at
I_out / (N nUt C_gate), near 1 Mrad/s at 10 uA with N_p = 571 and MP's
160 um2 gate, far below the loop's crossover. After the drive stops the
output current decays roughly as N C_gate nUt / t, so the charge that MP or
MN delivers after the crossing scales with N C_gate. Output devices and
replicas at a quarter of their width (MP 40/1, MN 10/0.8) cut N C_gate by
16 and brought the 10 pF hold at ff_hot to 0.31 mV (hand-run ``hold``
decks, extracted).

On the line the near end lands a few millivolts from its rest point and
creeps there through the rest current. After the approach to VDD - 0.5 V
from above the rest point sat 2.1 mV below IN at ff_hot, because MN at L =
0.8 um carries more at 5 V of drain voltage than its diode-connected
replica, and MP at 0.5 V less. MN went to 25/1.5 with its replica R1n at
20/1.5, which moved that rest point to 0.8 mV below IN and cut the worst
level error at ff_hot from 3.56 to 2.08 mV, and MND to 0.42/5 to keep the
falling slew. K went from 10 to 20 DAC units squared (R2p and R2n at 40/1),
which speeds the creep and leaves the nominal rest current at 116 to 151 nA.
MP at 37.5/1 is the compromise between the rising step at 5.5 V and 105 C,
which overshoots more with a wider MP, and the narrowed hold at ff_hot,
which kept a current pulse on the line with a narrower one. The damping capacitor into DX went to 0.3 pF
for the falling step's tail. Every hold row now holds at the three corners
(``hold``, extracted), and the hold at the crossings is recorded in
``doc/crossings.rst``.

Attempts that did not go in:

* A zone of six units instead of eight held every hold with more margin,
  but one of the 20 trimmed samples rested at 0.32 uA at tt and 0.42 uA at
  ss_cold against the 0.3 uA of ``rest_current`` (``trim``, extracted).
* Two clamp junctions in series at each gate node, which make the rest law
  I_MP I_clamp^2 = K and double the creep speed for the same rest current,
  halved the node conductance at rest, and 10 pF rang at 2.1 to 2.7 mV at
  105 C (hand-run ``hold`` decks, extracted).
* Pair quarters at 160/8 halved the zone-width spread, but their capacitance
  slowed the loop: ``step`` read 3.4 us at ff_hot and OUT on 10 pF never
  settled into the 5 mV band (extracted).
* Damping capacitors of 0.35 and 0.3 pF let the narrowed hold ring on 10 pF
  with 4 to 7 current pulses at tt and ff_hot (``hold_narrow``, extracted),
  so the capacitor into KA stays at 0.5 pF.
