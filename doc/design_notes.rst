Design notes
============

These notes keep each design failure met while the buffer was brought up,
with its cause and the fix that went into the cells. The first part covers
the first circuit, which compared copies of a mirror node against sinks.
The second part covers the split-pair comparator that replaced it. Figures
come from hand-run ngspice decks on the cell netlists at tt, 5.0 V, 27 C, or
from ``signoff sim`` of a bench on the schematic, as each note says.

Limit cycle at 10 pF
--------------------

The first cut had MB and the comparator copies at W/L 4/10 and no damping.
A step into 10 pF ended in a limit cycle of about 4 V peak-to-peak, and into
the column line of about 0.4 V. The output integrator
N k gm / 2 C_L is near 500 Mrad/s at 10 pF, while the PB node (MB's diode
with the gates of both copies) had a time constant near 80 ns, so the loop
had no phase margin at all.

The fix has three parts. MB, MA and the copies were cut to W/L 3/3, which
brings PB near 10 ns. A 0.75 pF MIM capacitor from OUT into a cascode source
of each comparator turns the output integrator into k gm / 2 C_d near
30 Mrad/s, well inside the PB pole. Slewing is then limited to the sink
current over C_d, about 3 V/us, which still settles the column line in
2.0 us.

Damping coupled the two comparators
-----------------------------------

With the damping capacitor into the sink cascode source of both comparators,
10 pF still cycled at 25 mV. The sink cascode (W/L 25/2) has an intrinsic
gain near 14, so its source follows the comparator node by 1/14. GP and GN
swing about 0.6 V between rest and conduction, and both sources moved
together, so the capacitors pushed OUT by several millivolts on every
swing.

Each capacitor now goes into the source of the cascode that stays saturated
while its comparator node rests: the sink cascode of ``colbuf_cmpp`` (GP rests
near VDD) and the copy cascode of ``colbuf_cmpn`` (GN rests near VSS).

Bias lines bounced
------------------

Even with the damping in place, 10 pF cycled at about 100 mV until NC and PC
were held by ideal capacitors in a test. The two lines are fed by 0.1 uA
diodes and carry the gate capacitance of every cascode, so the comparator
swings moved them and with them every mirror. Two gate capacitors of
W/L 20/20 on each line (about 2 pF) fix it. With 1 pF the ripple at 10 pF
was still 1.5 mV.

Upper edge moved with supply
----------------------------

The upper edge of the dead zone moved by -2.9 mV per volt of supply, and at
5.5 V the zone closed. The sink cascode of ``colbuf_cmpp`` stood 3.3 to 4.3 V
across drain and source, and its impact-ionization current reached 26 nA at
4.5 V and 69 nA at 5.5 V, 1 to 3 % of the sink current. A second NMOS
cascode with its gate on PC now takes half of that voltage. The edge moves by
0.1 mV over 4.5 to 5.5 V, and the zone stays open at ss_cold and ff_hot
(2.0 mV and 2.2 mV wide).

Cascode bias from stacked diodes
--------------------------------

PC was first taken from two stacked PMOS diodes. Body effect on the upper
device put PC at 2.2 V, so the MB cascode was in triode and the input stage
found a second operating point with PB near VSS. PC now comes from one long
diode (two W/L 0.42/20 devices in series, both gates on PC), which sets it
about 1.7 V below VDD and leaves MB 0.38 V of VSD.

Trim DAC bits with fingers
--------------------------

Drawing each DAC bit as one device with nf equal to its weight stopped
ngspice with a negative Pclm in the kit's model bin. Each bit is now built
from separate unit devices, which also gives each unit its own mismatch
draw.

No start-up after a supply ramp
-------------------------------

The ``function`` bench found that the buffer never started after its supply
ramp, although every bench that starts from an operating point at full
supply worked. In the first bias cell the PC branch sank its current through
a cascode gated by NC, and NC took its current from a PMOS gated by PC, so
both lines could rest at zero current. The reference cascode is gated by NC
too, so IBIAS then had no path at all. The PC branch now sinks through a
plain NMOS mirror of IBIAS. The chain runs one way, from IBIAS to PC and from
PC to NC, and the ``function`` bench passes at all three corners
(``function_tt`` met).

Ports changed against the plan
------------------------------

The reference diode's gate is its own input node, so ``colbuf_bias`` has no
separate NB port: IBIAS is the NB line. ``colbuf_cmpp`` and ``colbuf_cmpn``
each gained an OUT port for their damping capacitor.

Small comparator copies cost matching
-------------------------------------

MB and the comparator copies at W/L 3/3 keep the loop stable, but they are
far from the 260 um2 copies of the matching budget. The ``trim`` run at tt
gives an untrimmed offset sigma of 4.8 mV, and mismatch closes the dead zone
in about half of the samples, where both output devices conduct at rest
(idle current up to 37 uA). This stays open in ``signoff/pending``. A way to
keep large matched devices for the DC ratio while a small fast path carries
the signal is still to be designed.

Split-pair comparator
=====================

The notes below were met while the comparator path was rebuilt around a pair
split into quarters. Figures marked DC come from a hand-run deck with OUT
forced and the input swept, where an edge is the input offset at which the
output sources or sinks 1 uA. Bench figures come from ``signoff sim`` on the
schematic netlist.

Matched copies on the loop node
-------------------------------

The first circuit's comparators copied the mirror node PB, so every matched
device sat on a node of the loop. Copies large enough for a 0.5 mV edge made
PB too slow, and the W/L 3/3 copies gave an untrimmed offset sigma of 4.8 mV.
A shunted mirror would have left MB a small standing current, but then one
comparator's slewing current is bounded by that standing current. The pair was
split into quarters instead, and each comparator holds the drain current of
one IN quarter against unit sources. No mirror carries the signal.

Pair drains at different voltages
---------------------------------

With the quarters' drains on GP, DX and VDD, their VDS differed by up to 1 V
and the pair's channel-length modulation (about 1 % per volt) moved the zone
centre. The DC centre at ff_hot ran from -0.5 mV at 1.5 V to 3.5 mV at 5.0 V.
Every quarter now sits under cascodes from one gate, so all four run at one
VDS.

Cascode bias in the way of the top level
----------------------------------------

A fixed cascode gate cannot leave the pair 0.15 V of VDS at IN = VDD - 0.5 V
and still keep it out of the steep part of its output curve at 1.5 V. A
replica diode from the tail node fixed the VDS, but its current flowed into
the tail, and its PMOS source lost headroom near the top, which moved the DC
centre by 2.4 mV over the range at tt. The gate is now a PMOS follower of the
tail node, which draws no current from the tail.

Impact ionization in the cascodes
---------------------------------

At 105 C and 5.5 V the PU reference carried 1.2 % more than its feeder,
because the feeder's cascode stood 3.75 V across drain and source and its
drain current included 5.8 nA of impact-ionization current. A cascode at
1.5 uA carries 0.9 nA of it at 3.0 V and 22 nA at 3.9 V, against a DAC unit
of 13.9 nA. Every NMOS path that crosses more than 3 V now has a second
cascode, gated by PC in the bias lines and the DAC and by the second follower
``cg2`` in the pair.

Tail cascode in triode at the low level
---------------------------------------

With the cascode bias of the first circuit the tail cascode went into triode
at IN = 1.5 V, and the tail units took 0.54 V of VDS there against 0.82 V at
mid range. The DC centre moved by 2.4 mV from 1.5 V to 4.5 V. The tail
cascode gate NT now comes from its own diode, which puts the units near
0.3 V, and the other NMOS cascodes take NT at the tail's current density.

PMOS sources into GP out of headroom
------------------------------------

GP sits only 0.4 to 0.6 V below VDD at the edge, where MPD just conducts.
Cascoded PMOS sources into GP were crushed there, 13 nA short of the
reference at ff_hot. The sources into GP are single PMOS units of W/L 8/20,
whose VDSAT of about 0.3 V fits under the edge voltage.

Slow node between the cascodes
------------------------------

Moving the sources to KA, between the two cascodes of M1a, gave them headroom,
but KA then carried the damping capacitor and swung between rest and
conduction with only the small excess current to move it. A step into 10 pF
ended in a 20 mV relaxation cycle at tt. The comparison went back to GP, and
the damping capacitor stays on KA, which now carries the whole quarter
current at all times.

DAC switch leakage at 105 C
---------------------------

At ff_hot each DAC unit behind an open switch of W/L 1/0.5 still drew 0.64 nA
through it, and at mid code 31 units are off, 1.25 units of current in all.
The switches are W/L 1/2.

Limit cycle at the zone edge
----------------------------

With the edges one unit outside the balance current on each side, the loop
rested with MPD and MND off. After a step into 10 pF, OUT cycled between the
edges at 8 mV peak to peak at tt, and with the edges exactly at the balance
current ``hold`` still read 2.8 mV at ss_cold. The edges now overlap by one
unit on each side, so each comparator node keeps about 14 nA flowing and
stays low-impedance.

Standing current over the idle budget
-------------------------------------

The one-unit overlap made MP and MN copy the standing current, and ``iq``
read 18.2 to 19.9 uA at tt. A shunt diode beside MPD and beside MND, several
times wider and degenerated by a W/L 0.42/20 device, now takes most of the
standing current, so the output devices copy a tenth of it. ``iq`` reads
14.8 uA at tt with a shunt ten times the diode. A shunt gated from VDD and VSS
stole slewing current and ``step`` read 3.13 us at ff_hot. Gated by NT and
PC, the shunt saturates near 100 nA.

Damping against slewing
-----------------------

The damping capacitor sets both the loop and the slew rate. At 0.3 pF the
10 pF hold cycled at 94 mV peak to peak at tt (``hold``), at 0.75 pF with
N = 143 the line settled in 4.4 us (``step``). 0.5 pF with N_p = 381 and
N_n = 238 settles in 2.7 us at tt and holds both loads.

Longer output devices
---------------------

The output devices' channel-length modulation, times the standing current,
moves the error with the output level. MP and MN were tried at L = 1 um with
twice the width. Their gate capacitance slowed GP and GN, the 10 pF hold
cycled at 19 mV at tt and ``step`` read 5.2 us. L stays at 0.5 um and the
error over the input range stays open.

DAC line too slow after the supply ramp
---------------------------------------

The ``function`` bench found 12 misses at tt, every level about 30 mV off.
The DAC line ND carries the gates of 80 DAC units, and a four-to-one PMOS
divider fed it with 125 nA, so it settled some 60 us after the supply ramp.
With the divider replaced by one PMOS unit into a 36-unit diode (0.5 uA) the
line still took 20 us after the ramp, and five levels missed. A MIM capacitor
of 3.2 pF from VDD now lifts ND while the supply ramps, and ``function``
reads no miss at tt. 1.8 pF left the first level 30 mV off at tt, and 3.8 pF
overshot at ff_hot (14 mV on the first level). The capacitor couples about a
sixth of any supply ripple into ND, which the trim current follows.

Trapezoidal steps at the bottom of the ramp
-------------------------------------------

At ss_cold the ``function`` transient stopped with "timestep too small" near
1.6 V of supply, while the bias lines were still coming up. The bench runs
with gear integration, which gets through the ramp.

Bias lines late at ss_cold and the kick overshoot at ff_hot
-----------------------------------------------------------

With the kick capacitor in place, ``function`` still missed the first levels
after the supply ramp at ss_cold (1.30 V off) and at ff_hot (10.4 mV off).
At ss_cold the PU feeder's upper cascode is gated by PC, which sits about
2.9 V below VDD, so the feeder stayed off until VDD passed 4.1 V near the end
of the ramp. PU then took about 4 us to come down against its gate
capacitors, and OUT, which MP had pulled up to 2.8 V during the ramp, had
no pull-down until then. At ff_hot the kick lifted ND 60 mV above its level.
ND relaxes with the 36-unit diode against 111 unit gates, a time constant
near 1.7 us, so the excess trim current was still there 3 us after the ramp.

The PU feeder now has a second upper cascode on NT in parallel, which
conducts from about 2 V of supply, and PC takes over once it is higher. The
kick capacitor is gone. Two DAC units probe ND against a 5 nA load on the
node ``sus``, and while ND is low ``sus`` stays high and drives an NMOS
injector from VDD into ND. Once ND reaches its level the probe draws about
28 nA and pulls ``sus`` to 30 mV, which turns the injector fully off
(``op``, tt, 14 nA more supply current, centre moved by 1 uV). A 1/4 clamp
from IBIAS to the reference cascode's source takes the bias current while
NT is still down. Without it, the ideal 1 uA source of the bench drove IBIAS
above 100 V and the ss_cold transient stopped with "timestep too small".
``function`` now reads no miss at tt, ss_cold and ff_hot (schematic), the
first level 0.08 mV off at ss_cold and 0.99 mV at ff_hot.

Hold pulses that were integration ringing
-----------------------------------------

``hold`` counted one 100 nA pulse at ss_cold on 10 pF, and the narrowed hold
five on the line. The waveform showed the load current alternating between
+110 and -110 nA from one 5 ns step to the next for 20 us, while OUT stayed
within 1 uV. That is the trapezoidal rule ringing on a settled capacitor,
not a current in the circuit. Both hold benches now integrate with gear, and
they count no pulse at any corner (schematic).

Narrowed hold did not respond
-----------------------------

``hold_narrow`` searched for the threshold shift of the edge devices that
closes the zone, from a trial shift of the same sign on the PMOS sources of
``colbuf_cmpp`` and the NMOS sinks of ``colbuf_cmpn``. In the split-pair
comparator those two shifts move the edges the same way, so the trial moved
the zone by 0.013 mV and the bench stopped. Weaker sources and weaker sinks
both narrow the zone. The bench now weakens each of the four devices by
4 sigma of its own threshold mismatch, from the kit's coefficients of
12 mV um (PMOS) and 8.2 mV um (NMOS). The zone goes from 0.35 to 0.23 mV
at tt and stays open, and the hold rows are met at every corner.

Extracted settling over 3 us at ff_hot
--------------------------------------

The first drawn cell settled in 3.05 us at ff_hot on its C-only extraction
(``step``, 2.86 us on the schematic). Its wiring put 58 fF on GP and 89 fF
on DX, and the falling step undershoots the far end by about 68 mV and
rings back, so the settling time is where the second lobe drops under 5 mV.
The layout script now groups the PMOS sources of the loop by drain net with
facing drains under the GP track, straps the fingers of each device on one
gate pad, and routes the loop nets nearest the devices with 0.6 um spacing.
GP went to 42 fF and DX to 73 fF, and the extracted step reads 2.83, 2.92 and
3.00 us at tt, ss_cold and ff_hot. About 23 fF of DX and of KA is Magic
counting the damping capacitor's metal4 connection over its metal3 bottom
plate, which the capacitor's top plate shields in silicon. Without that term
the step would read 2.94 us at ff_hot. The extraction is left as it is.
The sources into GP and DX are no longer in common centroid, and a gradient
across the eleven units of that array is not covered by the mismatch run.

Smaller share of the standing current in MP and MN
--------------------------------------------------

``trim`` found the idle current of the 20 samples between 12.4 and 21.5 uA
at tt against 16 uA. One threshold sigma of the pair quarter M1b moves the
idle current by 1.4 uA and one of M1a by 1.2 uA, because the quarter's error
moves the overlap at its comparator node by about one DAC unit and MP or MN
copy the change (sensitivity run of every device at tt, schematic). A shunt
diode 20 times MPD and MND instead of 10 cut the nominal idle current from
15.2 to 14.3 uA, and 30 times to 13.9 uA, but the 10 pF hold then rippled
by 0.37 and 1.23 mV at ss_cold, with six 100 nA pulses at 30 times, and
``step`` slowed to 2.92 and 2.98 us at ff_hot. The standing current that MP
and MN carry is what damps the hold, so the shunt stays at 10 times.

Narrowed hold on the extracted layout
-------------------------------------

``hold_narrow`` weakened the edge devices by their schematic names, which
the flat extraction does not have, so on the extracted layout every
``alter`` failed and the run went on unchanged. It also swept the zone with
both loaded buffers in the same deck. Their closed loops made each DC point
fall back to gmin stepping, and one sweep point took about 5 s on the
extraction, so the run had not ended after 25 minutes. The bench is now the
command ``bench/hold_narrow.py``. It finds the two PMOS sources from PU into
GP and the two NMOS sinks under the sink node of ``colbuf_cmpn`` by their
nets in either view, sweeps the zone on the probe buffer alone over 2 mV
either side of zero, and runs the hold in a deck of its own. At tt it takes
about 90 s on the schematic and 2.5 minutes on the extraction, where the
zone goes from 0.31 to 0.21 mV and the 10 pF hold ripples by 0.029 mV with
no pulse.

Trim DAC bench on the extracted layout
--------------------------------------

Every DC point of ``trimdac`` costs a full operating point, and on the
extracted layout the walk over 64 codes took 7.3 minutes at tt on one core.
The bench is now the command ``bench/trimdac.py``, which runs four walks of
16 codes at once from codes 32, 48, 31 and 15, each with its own coarse
sweep at its first code, and computes the steps, range, zone and centre
from the edges that the four runs print. At tt on the schematic it reads
steps of 0.729 and 0.965 mV, a half-range of 27.8 mV and a centre of
-0.68 mV, the figures of the single walk to the digits that they were
recorded with.

PU line from one feeder unit
----------------------------

``trim`` found an untrimmed offset sigma of 1.84 mV at tt (20 samples,
schematic) against the 1.2 mV that the error budget after trim assumes. A
sensitivity run of every device at tt put 1.43 mV of zone centre on one
threshold sigma of the single PU feeder unit and 0.91 mV on the PU reference
diode, together about 1.7 mV. The PU current sets every PMOS source into GP
and DX and, through the DAC diode, the DAC current, so a PU error moves the
two edges by 107 and 181 units.

The PU line is now two NMOS feeder units from IBIAS into two PMOS reference
units, all of the unit geometry, and carries 1 uA. The feeders share one
cascode stack twice as wide as before. Its lower cascode then has the
geometry and current of the reference cascode, so the feeders sit at the
reference's drain voltage. The single 3 um cascode had put the feeder 10 mV
below it at ss_cold, where the feeder carried 0.2 % less than a tail unit
and moved the zone centre by about -0.2 mV (DC, nominal devices).

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Bench and corner
     - One feeder unit
     - Two feeder units
   * - Untrimmed offset sigma, 20 samples
     - ``trim``, tt
     - 1.84 mV
     - 1.23 mV
   * - Untrimmed offset sigma, 20 samples
     - ``trim``, ss_cold and ff_hot
     - not run
     - 1.21 and 1.24 mV
   * - Idle current of the trimmed samples
     - ``trim``, tt
     - 12.4 to 21.5 uA
     - 13.0 to 18.8 uA
   * - Quiescent current
     - ``iq``, tt
     - 15.2 uA
     - 15.80 uA
   * - Settling
     - ``step``, ff_hot
     - 2.86 us
     - 2.82 us
   * - Hold ripple, 10 pF and line
     - ``hold``, ss_cold
     - met
     - 0.007 and 0.027 mV, no pulse
   * - Misses after the supply ramp
     - ``function``, tt, ss_cold, ff_hot
     - 0
     - 0
   * - Zone centre at mid code
     - ``trimdac``, tt, ss_cold, ff_hot
     - -0.68, -0.84, -0.60 mV
     - -0.57, -0.67, -0.55 mV
   * - Trim step
     - ``trimdac``, tt, ss_cold, ff_hot
     - met
     - 0.73 to 0.96, 0.54 to 0.76, 0.96 to 1.20 mV

The two feeders stay in the cell. The two runs of ``trim`` draw different
samples, because the netlist has two more devices, and a sigma from 20
samples carries about 16 % of sampling error. At tt the figure is still
0.03 mV over the 1.2 mV aim. On the extracted layout ``step`` at ff_hot
(``colbuf_core``) reads 3.00 us, as before.

Four PU units over the idle budget
----------------------------------

Four feeder units into four reference units, with the shared cascode stack
at 12 um, brought the untrimmed offset sigma to 1.11 mV at tt (``trim``, 20
samples, schematic). The line then carries 2 uA, and ``iq`` read 16.76 uA at
tt against 16 uA, so the cell keeps two units.

Four units at half current each, as two series pairs in parallel on both
sides, keep the line at 0.5 uA. A series pair is not an exact copy of one
unit of twice the length, and the PMOS sources, which are single units,
copied the reference with a ratio error that moved the zone centre at mid
code to -2.28 mV at tt, -5.12 mV at ss_cold and +1.51 mV at ff_hot (DC,
nominal devices, OUT forced at mid range). The series arrangement was not
taken further.

Zone centre below zero at mid code
----------------------------------

``trimdac`` put the zone centre at mid code at -0.57, -0.67 and -0.55 mV at
tt, ss_cold and ff_hot (schematic, two-unit PU line), against the 0.3 mV
that the error budget after trim assumes. A DC deck with nominal devices
read every branch current into GP and DX at the two edges. The table gives
each term, converted to millivolts with the step of each corner.

.. list-table::
   :header-rows: 1

   * - Cause (DC, nominal devices)
     - tt
     - ss_cold
     - ff_hot
   * - PMOS sources and DAC copy into GP at 0.6 to 1.0 V of VSD, against
       1.1 to 1.4 V in the reference diodes, about 0.9 units short
     - -0.39 mV
     - -0.32 mV
     - -0.52 mV
   * - DAC current short at mid code, bit 5 units 50 mV of VDS below the
       DAC diode behind a single cascode pair
     - -0.11 mV
     - -0.17 mV
     - -0.03 mV
   * - Unequal standing currents at the two edges for 1 uA of output
     - -0.08 mV
     - -0.15 mV
     - -0.03 mV
   * - Rest
     - +0.01 mV
     - -0.03 mV
     - +0.05 mV

The first term is nearly a fixed count of units, while the second and third
grow at ss_cold, so no single count centres all three corners. Three changes
were simulated.

Bits 4 and 5 of the DAC now carry two and four cascode pairs, one for every
eight units like bit 3, which removes the second term. This change stays in
``colbuf_trimdac``, and the smallest step at ss_cold grew because bit 5 now
carries its full weight against bits 0 to 4.

Removing one of the two DAC sinks from GP gave -0.17, -0.33 and -0.05 mV
(DC), and together with the wider bit cascodes -0.01, -0.17 and +0.09 mV. It
also takes one unit of overlap from GP, and with it standing current.
``iq`` fell to 14.61 uA at tt, and ``hold`` counted ten 100 nA pulses and
1.59 mV of ripple on 10 pF at ss_cold (schematic), so the sink stays.

A half unit in the fixed part of the DAC, two DAC units in series, moves both
edges by half a unit. It takes half a unit of overlap from GP and gives it to
GN, so the standing current stays, and with the wider bit cascodes it meets
the 0.3 mV at every corner on the schematic. On the extracted layout the
rising ``step`` at ff_hot then settled in 3.26 us (``colbuf_core``), where it
had taken 2.83 us without it. The far end undershoots after the overshoot and comes
back to about -2 mV, since the error at VDD - 0.5 V includes the output
devices' channel-length modulation. Moving the centre at ff_hot from -0.55
to +0.18 mV moved that rest from -1.2 to -2.0 mV, and the undershoot reached
-5.06 mV at 8.25 us, past the 5 mV band (hand-run deck on the extracted
netlist). The half unit alone put the centre at -0.11, -0.32
and +0.03 mV (DC) and the extracted settling at ff_hot at 3.23 us. The
half unit is not in the cell.

.. list-table::
   :header-rows: 1

   * - Figure (schematic unless marked)
     - Bench and corner
     - Before
     - Bit cascodes (kept)
     - Bit cascodes and half unit
   * - Zone centre at mid code
     - ``trimdac``, tt, ss_cold, ff_hot
     - -0.57, -0.67, -0.55 mV
     - -0.41, -0.50, -0.40 mV
     - +0.05, -0.16, +0.18 mV
   * - Trim step
     - ``trimdac``, tt, ss_cold, ff_hot
     - 0.73 to 0.96, 0.54 to 0.76, 0.96 to 1.20 mV
     - 0.86 to 0.96, 0.67 to 0.76, 1.07 to 1.20 mV
     - 0.86 to 0.96, 0.67 to 0.76, 1.07 to 1.20 mV
   * - Quiescent current
     - ``iq``, tt
     - 15.80 uA
     - 15.81 uA
     - 15.82 uA
   * - Settling
     - ``step``, ff_hot
     - 2.82 us
     - 2.82 us
     - 2.80 us
   * - Settling, extracted
     - ``step`` in ``colbuf_core``, tt, ss_cold, ff_hot
     - 3.00 us at ff_hot
     - 2.82, 2.92, 3.00 us
     - 2.81, 2.89, 3.26 us
   * - Hold ripple, 10 pF and line
     - ``hold``, ss_cold
     - 0.007 and 0.027 mV, no pulse
     - 0.006 and 0.028 mV, no pulse
     - 0.006 and 0.028 mV, no pulse
   * - Misses after the supply ramp
     - ``function``, tt, ss_cold, ff_hot
     - 0
     - 0
     - 0
   * - Untrimmed offset sigma, 20 samples
     - ``trim``, tt
     - 1.23 mV
     - 1.25 mV
     - 1.22 mV

With the bit cascodes ``hold`` at tt and ff_hot and ``hold_narrow`` at
ss_cold count no pulse either. The centre stays open. The extracted settling
at ff_hot holds the 3 us by less than 4 ns. It passed with the centre at
ff_hot at -0.55 and -0.40 mV and failed with it at +0.03 and +0.18 mV, so the
centre cannot be closed at ff_hot before that settling has more margin.

Three-unit overlap with unit shunts
-----------------------------------

The idle current of a sample follows the overlap at its two comparator
nodes, which mismatch moves by about two DAC units (sigma), while the
nominal overlap was one unit on each side. The sinks of ``colbuf_cmpp`` went
from two to six DAC units and the fixed DAC current from five to seven units,
so each edge sits three units inside the balance current and the zone centre
stays at mid code.

An operating point at tt showed that the old shunt took only about half of
its node's standing current, not the ten elevenths that its width suggests.
The kit's narrow devices carry more current per micron, and a 4.2/1 PMOS
diode carries only 1.35 times the current of a 0.42/1 one at the same gate
voltage. The shunts are now 28 copies of MPD and 40 copies of MND on limiters
of about ten DAC units, which drop 15 to 19 mV at the standing current. MP
and MN carry about 1.7 uA at rest (tt). MPD and MND went to L = 1.5 and 3 um,
which raises N_p to 571 and N_n to 357 and gives back the settling that the
smaller share of the shunted diodes costs. With the old lengths ``step`` read
2.97 us at ff_hot. One unit more of standing current at GP now raises the
idle current by 0.4 uA at tt, against 1.3 uA before.

The table gives the figures on the schematic before and after.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Corner
     - Before
     - After
   * - idle current (``iq``)
     - tt
     - 15.22 uA
     - 14.21 uA
   * - idle current of 20 trimmed samples (``trim``)
     - tt
     - 12.38 to 21.48 uA
     - 13.39 to 15.57 uA
   * - idle current of 20 trimmed samples (``trim``)
     - ss_cold, ff_hot
     - up to 20.78 and 21.84 uA
     - up to 15.55 and 15.78 uA
   * - static error after trim, worst sample (``trim``)
     - tt, ss_cold, ff_hot
     - 1.31, 1.33, 1.93 mV
     - 1.73, 1.60, 3.01 mV
   * - untrimmed offset sigma (``trim``)
     - tt
     - 1.84 mV
     - 1.87 mV
   * - settling, worse edge (``step``)
     - tt, ss_cold, ff_hot
     - 2.65, 2.69, 2.86 us
     - 2.64, 2.18, 2.86 us
   * - ripple, 10 pF and line (``hold``)
     - ff_hot
     - 0.066 and 0.227 mV
     - 0.047 and 0.143 mV
   * - ripple, 10 pF and line (``hold_narrow``)
     - ff_hot
     - 0.010 and 0.181 mV
     - 0.010 and 0.098 mV
   * - zone centre at mid code (``trimdac``)
     - tt, ss_cold, ff_hot
     - -0.68, -0.84, -0.60 mV
     - -0.38, -0.17, -0.80 mV
   * - trim step (``trimdac``)
     - tt
     - 0.73 to 0.96 mV
     - 0.73 to 0.96 mV

``hold`` and ``hold_narrow`` count no pulse at tt, ss_cold and ff_hot, and
their ripple is no higher than before at any corner. ``function`` reads no miss
at the three corners, with eight more unit gates and ten small limiter gates
on the DAC line.

Every sample now meets the idle current at tt. The cost is in the error after
trim, which changes more with the level. Within one part it now spans up to
2.9 mV from 1.5 V to 4.5 V at tt, against 2.1 mV before, and the worst
static error at ff_hot rose from 1.93 to 3.01 mV. The rest point moves with
the output level by the output devices' channel-length modulation, and the
comparator nodes take up that change as a shift of their standing currents,
so a larger overlap moves the input offset further. The overlap therefore
trades the spread of the idle current against the error over the level
range.

The layout script draws the 68 shunt copies as separate devices, and on the
drawn cell GP carries 103 fF and GN 188 fF of wiring, against 42 and 22 fF
before. ``step`` on the extracted netlist then reads 3.49, 3.45 and 3.55 us
at tt, ss_cold and ff_hot (drawn-cell configuration), over the 3 us limit,
while DRC and LVS stay clean. The same two capacitances added to the
schematic give 3.55 us at ff_hot, and 45 fF on GP with 30 fF on GN, beside
the drawn cell's 73 fF on DX and 48 fF on KA, give 2.93 us. The shunt copies
must therefore be drawn as one compact array on each node before this circuit
can go into the drawn cell. The rising step of the earlier circuit is as
sensitive: with 60 fF on both nodes and the same DX and KA wiring it read
3.35 us at ff_hot on the schematic.

Shunt copies drawn as fingers
-----------------------------

The shunts are now drawn as fingers of a few devices rather than as 68
separate copies. The PMOS shunt is one device of 28 fingers of W/L 0.42/1.5.
A single NMOS device of 40 fingers of 0.42/3 stopped every deck with "could
not find a valid modelname" in the HSPICE compatibility mode, and so did 10
fingers, while 4, 6 and 8 fingers gave exactly that many times the current of
one (operating point, tt). The NMOS shunt is five devices of eight fingers.
The layout script draws each as one finger row, and the extracted ``step``
reads 2.80, 2.63 and 2.96 us at tt, ss_cold and ff_hot (drawn-cell
configuration), against 3.49, 3.45 and 3.55 us with the separate copies.
``step`` on the schematic reads 2.82 us at ff_hot and ``iq`` 14.74 uA at tt.

Ringing on 10 pF with low capacitors
------------------------------------

At ss, -40 C and 4.5 V with resistors and capacitors low (``hold``,
ss_passives_low in the crossing runs, schematic) the 10 pF hold read
13.5 mV and 104 current pulses above 100 nA. The waveform is not a limit
cycle. OUT rings near 7 MHz and the ring halves every 2 us, so it is still
above 2 mV when the window opens. A hand-run AC deck of the closed loop at
the hold level peaks at 42 there and at 7.0 at ss_cold.

The damping capacitor alone cannot mend it. Its MIM value is 0.447 pF with
capacitors low and 0.574 pF with capacitors high. A hand-run 10 pF hold at
ss_passives_low needs about 0.51 pF to stay under 2 mV without a pulse,
while ``step`` at ss_cold_high needs at most about 0.47 pF to settle in
3 us (0.518 pF gave 3.13 us and 0.465 pF gave 2.99 us, schematic). A gate
capacitor of a g5v0d10v5 device moves by only 0.3 % from ss to ff, but a
damping capacitor that did not move at all would still fall between those
two bounds.

The AC deck showed that the ring is set by the capacitance of KA rather
than by the damping capacitor. 0.1 pF more from KA to ground raised the
peak from 42 to 97, while 0.1 pF from DX to ground left it at 45. Most of
the capacitance of KA is the upper cascode of M1a (W/L 40/1), whose gate
is on ``cg2``. The upper cascodes of M1a and M1b are now 10/1, and the
peak is 5.7. The lower cascodes set the pair's VDS and stay at 40/1, so
the four quarters still run at one VDS.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Bench and corner
     - Cascodes 40/1
     - M1a and M1b upper cascodes 10/1
   * - Hold ripple and pulses, 10 pF
     - ``hold``, ss_passives_low
     - 13.5 mV, 104
     - 0.013 mV, 0
   * - Hold ripple and pulses, 10 pF
     - ``hold``, ss_cold
     - 0.017 mV, 0
     - 0.010 mV, 0
   * - Settling
     - ``step``, ss_cold_high
     - 3.27 us
     - 3.30 us
   * - Settling
     - ``step``, ff_passives_high
     - 3.19 us
     - 3.18 us
   * - Settling
     - ``step``, ff_hot
     - 2.86 us
     - 2.88 us

The hold rows stay met at tt, ss_cold and ff_hot, and so do ``hold_narrow``
at ss_cold, ``trimdac`` and ``function`` at the three corners. ``iq`` reads
15.22 uA at tt, as before. The drawn cell still matches its schematic
(``signoff extract``). The settling at the crossings at 5.5 V is not mended
by this change.

Settling over 3 us at 5.5 V
---------------------------

At 5.5 V the step runs from 1.5 V to 5.0 V, and ``step`` read 3.30 us at
ss_cold_high and 3.18 us at ff_passives_high after the cascode change above
(schematic). A hand-run step at ss_cold_high shows where the rising step
spends its time. For the first 0.35 us the pair's drains cannot follow the
tail, because ``cg`` rises with only the 0.5 uA of its follower's source, and
OUT is pulled 0.25 V the wrong way meanwhile. The line then slews at about
1.6 V/us. About 60 mV short of the input, MP turns off for 0.25 us while the
OUT quarters discharge their drains, which their gate-drain capacitance lifted
during the slew. OUT then overshoots by about 6 mV, and MN removes that only
after GN has climbed from 0.03 V to its threshold, which takes 0.8 us.

Three hand-run changes at ss_cold_high gave little. A 0.5 pF or 1 pF
capacitor from the tail to ``cg`` brought the rising step to 3.10 or
3.00 us but the falling step to 3.14 or 3.12 us. Sinks of 14 nA on the four
pair drains, tried before the cascode change, moved the rising step from 3.27
to 3.21 us. Ideal clamps that kept GP and GN near the conduction edge gave
2.83 us only when they sat within 0.2 V of the rest level. The rest level of
GN runs from 0.43 V at ff_passives_high to 0.84 V at ss_cold_high, so a clamp
that close was not built.

A slewing current that grows with the error does better. An NMOS from GP to
OUT and a PMOS from GN to OUT, both W/L 1/4 and both with their gates on IN,
conduct only while IN and OUT are more than a threshold apart. They turn MP
or MN fully on for the first part of a large step, and the comparators take
the last part as before. They are off at rest, so the dead zone, the trim and
the idle current do not change. The PMOS has its body on VDD, which costs
some boost near the bottom of a falling step (a body on OUT gave a falling
step 0.17 us faster by hand). Devices of W/L 0.5/4 gave
2.50 us at ss_cold_high and 2.54 us at ff_passives_high by hand.
``colbuf_output`` gained an IN port for the two gates.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Bench and corner
     - Without boost
     - With boost
   * - Settling, rising and falling
     - ``step``, ss_cold_high
     - 3.30 and 2.99 us
     - 2.26 and 2.46 us
   * - Settling, rising and falling
     - ``step``, ff_passives_high
     - 3.18 and 3.09 us
     - 2.24 and 2.49 us
   * - Settling, rising and falling
     - ``step``, ff_hot
     - 2.88 and 2.76 us
     - 2.05 and 2.24 us
   * - Hold ripple and pulses, 10 pF
     - ``hold``, ss_passives_low
     - 0.013 mV, 0
     - 0.009 mV, 0
   * - Quiescent current
     - ``iq``, tt
     - 15.22 uA
     - 15.22 uA

With the boost, ``step`` reads 2.20 us at tt and 2.03 us at ss_cold, and
the hold rows read at most 0.010 mV on 10 pF and 0.15 mV on the line at tt,
ss_cold and ff_hot, with no pulse. ``hold_narrow`` at ss_cold reads
0.003 mV and 0.048 mV with no pulse. ``trimdac`` reads as before and
``function`` finds no miss at the three corners. ``trim`` at tt and ff_hot
reads a largest error after trim of 1.32 and 1.92 mV and an untrimmed offset
sigma of 1.85 and 1.89 mV, and ``trim`` at ss_cold was not run.

The layout script first drew the two boost devices as part of the input
pair, because their gates are on IN, and ``signoff extract`` then reported
three PMOS more in the layout than in the schematic, three PMOS gates on IN
and a PMOS well not tied to VDD. The pair is now every NMOS gated by IN or
OUT that drains off the loop and has no source on IN or OUT, the boost
devices go into the loop rows, and the drawn cell matches its schematic.

Start-up file written under a running deck
------------------------------------------

``make crossings`` stopped ``trimdac`` at ss_passives_low with "u0 at
current temperature is not positive" in one of its four runs of codes. Each
run had rewritten the folder's ngspice start-up file as it started, and the
run that failed had read the file while another truncated it, so it ran
without the HSPICE compatibility mode ("No compatibility mode selected" in
its log). The commands now write the start-up file once, by renaming a
finished file into place, before any run starts, and a log without the
compatibility mode fails the bench.

Shunt fingers drawn as one wide device
--------------------------------------

The first extracted run of the finger shunts read 17.97 uA of idle current
at tt (``iq``, extracted) against 14.74 uA on the schematic. The layout
script had split each device by its total width alone, so the eight-finger
NMOS shunt was drawn as one finger of 3.36 um and the 28-finger PMOS shunt
as two of 5.88 um. A wide device carries less current per micron than the
0.42 um fingers in weak inversion, so the shunts took less of the standing
current, GP sat 53 mV lower and GN 55 mV higher than on the schematic, and
MP and MN carried more. The script now keeps at least the fingers that the
netlist gives, and the extraction holds 28 and 40 fingers of 0.42 um. The
kit bins a multi-finger device by its total width, so at ss_cold and ff_hot
the schematic's shunt current differs by a few percent from that of the
separate fingers in the extraction (operating point of one device, 2 fingers
against 1), and the extracted figures are the ones signed off.

Sign-off run time on the extraction
-----------------------------------

With every row on the extracted layout, ``signoff run signoff/colbuf.toml``
took 28 minutes on eight cores, 19 of them in ``trim``, whose two
transients per sample used 94 and 42 s of CPU at 10 ns steps. ``trim`` now
steps at 20 ns, which still gives 50 points in each 1 us reading window, and
the coarse sweep of ``trimdac`` at the first code of each run covers 8 mV
either side of its guess in 0.25 mV steps instead of 30 mV in 0.5 mV steps.
The run then took 17.8 minutes in ``.ci/run`` on a clean clone. Against
the run before the change, no static error of a sample moved by more than
0.1 uV and no trim step by more than 0.06 uV (the sign-off's values table of
both runs), and the other figures of ``trim`` read the same.

Error over the level range
--------------------------

Within one trimmed part the error after trim changed by up to 2.80 mV
between 1.5 V and 4.5 V, and by 2.32 mV on average over the 20 samples
(``trim``, tt, schematic, largest less smallest error of each sample over
the seven levels, both directions). At rest MP and MN run in weak inversion,
where drain-induced barrier lowering makes their current follow the drain
voltage. At its rest gate voltage MP carried 3.13 uA with its drain at 1.5 V
and 1.37 uA at 3.5 V, and MN carried 1.01 uA at 1.2 V and 2.04 uA at 3.2 V
(DC, nominal devices, tt). As OUT rises MP loses current and MN gains it,
and the loop restores the balance by moving the currents of GP and GN, which
takes an input offset. The offset therefore scales with the standing current
of the comparator nodes. Ideal sources that held the drains of MP and MN at 3 V and passed
their currents on to OUT brought the change from 1.92 to 0.04 mV over 2.0
to 4.5 V. Holding only the drain of MP left 0.79 mV, and holding only that
of MN left 1.14 mV (DC, nominal devices, tt).

A larger shunt does not help. The shunt and the diode share every current of
their node in one ratio, so the node must still change its current by the
same fraction. Twice the shunt fingers on both nodes left the change at
2.36 mV against 2.37 mV (DC, nominal devices, tt).

Two-unit overlap
----------------

The sinks of ``colbuf_cmpp`` went from six to four DAC units and the fixed
DAC current from seven to six units, so both edges sit two units inside the
balance current at mid code. The change over the level range fell by a
fifth rather than by a third. The runs draw other samples than the runs
before, since the netlist has three devices fewer.

.. list-table::
   :header-rows: 1

   * - Figure (schematic, tt)
     - Bench
     - Three units
     - Two units
   * - Change of the error over the levels, nominal devices
     - DC deck
     - 2.37 mV
     - 1.93 mV
   * - Change of the error over the levels, worst and mean of 20 samples
     - ``trim``
     - 2.80 and 2.32 mV
     - 2.58 and 1.93 mV
   * - Idle current of the 20 trimmed samples
     - ``trim``
     - 13.79 to 16.64 uA
     - 13.27 to 15.13 uA
   * - Static error after trim, worst sample
     - ``trim``
     - 1.83 mV
     - 1.73 mV
   * - Quiescent current
     - ``iq``
     - 14.74 uA
     - 13.99 uA
   * - Settling, rising and falling
     - ``step``
     - 1.67 and 2.25 us
     - 1.76 and 2.38 us
   * - Hold ripple, 10 pF and line, no pulse
     - ``hold``
     - 0.0007 and 0.029 mV
     - 0.0011 and 0.036 mV
   * - Hold ripple with the zone closed, 10 pF and line, no pulse
     - ``hold_narrow``
     - 0.0009 and 0.019 mV
     - 0.0006 and 0.023 mV
   * - Trim step and zone centre at mid code
     - ``trimdac``
     - 0.86 to 0.96 mV, -0.11 mV
     - 0.86 to 0.96 mV, -0.21 mV

Continued at that rate, even no overlap at all would leave about 1 mV, and
mismatch would leave many samples without standing current at one node long
before. The cells keep the three-unit overlap.

Output devices held at one drain voltage
----------------------------------------

MP and MN were made to drive OUT through cascodes. A PMOS cascode of MP's
size with its gate on PW held MP near 0.2 V of VSD, and an NMOS cascode of
50/0.5 with its gate on NT held MN near 0.5 V of VDS. ``colbuf_output``
gained a PW port.

The cascodes alone brought the change over the levels to 0.21 mV, but the
rising step and both hold rows on the line failed at tt (``step``, ``hold``
and ``hold_narrow``, schematic). PW leaves MP's cascode about 1 V of VSG,
which limits the rising slew current to about 80 uA, and ``step`` read
8.89 us. At a held drain voltage MP and MN carried 0.56 uA at rest instead
of 1.72 uA (operating point, nominal devices, tt), so the zone widened from
1.17 to 3.50 mV (``trimdac``) and the hold on the line rippled by 3.34 mV
with two pulses. A cascode four times as
wide still read 5.2 us (hand-run ``step`` deck, tt, schematic).

Three further changes mended these rows on the schematic.

* A bypass beside each cascode had its gate on GP or GN. Its VSG falls short
  of that of MP or MN by their drain voltage, so it stays off at rest and
  carries the slewing current once GP or GN swings. It must stay narrow,
  since its gate loads GP or GN. With bypasses of 80/0.5 and 25/0.5 the
  10 pF hold at ss_passives_low rang at 7.36 mV with 27 pulses (``hold`` in
  the crossing runs, schematic). Bypasses of 20 and 6 um gave 0.45 mV, and
  10 and 3 um gave 0.27 mV (hand-run ``hold`` decks).
* MPD and MND were made three times as long (0.42/4.5 and 0.42/9), while
  the shunt fingers kept their lengths. MP and MN lost at their held drain
  voltage the gain that barrier lowering had given them at high drain
  voltage, and with the old diodes the falling step read 2.71 us at tt
  (hand-run ``step`` deck, schematic).
* The shunts got half their fingers, 14 of 0.42/1.5 and two devices of
  eight of 0.42/3, which brought the standing current in MP and MN back to
  1.25 uA (operating point, nominal devices, tt).

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Bench
     - Before, tt
     - Cascodes alone, tt
     - Bypasses, tt
     - Bypasses, ss_cold
     - Bypasses, ff_hot
   * - Change of the error over the levels, worst and mean of 20 samples
     - ``trim``
     - 2.80 and 2.32 mV
     - 0.21 and 0.11 mV
     - 0.16 and 0.07 mV
     - 0.08 and 0.04 mV
     - 0.24 and 0.15 mV
   * - Idle current of the 20 trimmed samples
     - ``trim``
     - 13.79 to 16.64 uA
     - 13.19 to 14.16 uA
     - 13.54 to 15.54 uA
     - 13.08 to 15.26 uA
     - 14.14 to 16.11 uA
   * - Static error after trim, worst sample
     - ``trim``
     - 1.83 mV
     - 0.50 mV
     - 0.57 mV
     - 0.87 mV
     - 1.19 mV
   * - Quiescent current
     - ``iq``
     - 14.74 uA
     - 13.51 uA
     - 14.21 uA
     - 13.66 uA
     - 14.85 uA
   * - Settling, rising and falling
     - ``step``
     - 1.67 and 2.25 us
     - 8.89 and 2.74 us
     - 1.74 and 2.21 us
     - 1.74 and 1.60 us
     - 1.89 and 2.31 us
   * - Hold ripple, 10 pF and line
     - ``hold``
     - 0.0007 and 0.029 mV
     - 0.095 and 3.34 mV, 2 pulses
     - 0.0064 and 0.061 mV
     - 0.014 and 0.040 mV
     - 0.011 and 0.071 mV
   * - Hold ripple with the zone closed, 10 pF and line
     - ``hold_narrow``
     - 0.0009 and 0.019 mV
     - 0.021 and 1.46 mV, 2 pulses
     - 0.0075 and 0.055 mV
     - 0.0074 and 0.036 mV
     - 0.012 and 0.064 mV
   * - Trim step
     - ``trimdac``
     - 0.86 to 0.96 mV
     - 0.86 to 0.96 mV
     - 0.86 to 0.96 mV
     - 0.67 to 0.76 mV
     - 1.07 to 1.20 mV
   * - Zone centre at mid code
     - ``trimdac``
     - -0.11 mV
     - -0.26 mV
     - -0.05 mV
     - -0.03 mV
     - -0.18 mV

On the schematic no hold row of this circuit counted a pulse, and
``function`` found no miss at the three corners. In the crossing runs
(schematic) the slowest step was 2.59 us, falling at ff_passives_high, and
the 10 pF hold at ss_passives_low rippled by 0.27 mV with no pulse, against
0.0006 mV before (hand-run deck of the same bench). The idle current of one
ff_hot sample was 16.11 uA, where the row judges tt only.

The drawn cell did not hold. The layout script drew the circuit, and the
drawing matched its schematic (``signoff extract``), but on the extracted
netlist the 10 pF hold rang at 1.23, 7.96 and 2.07 mV with 3, 32 and 6
pulses at tt, ss_cold and ff_hot (``hold``, extracted). ``step`` read at
most 2.85 us, and the line and ``hold_narrow`` rows were met. The wiring put
75 fF on GP, 72 fF on GN, 123 fF on the drain of MP and 97 fF on the drain
of MN. The same four capacitances added to the schematic gave 1.52 mV with
five pulses at ss_cold, against 0.28 mV for the two drain nodes alone and
0.096 mV for GP and GN alone (hand-run ``hold`` decks). The circuit was
taken out again. The cascodes need a drawn cell that keeps both drain nodes
and the bypass gates small, or more phase margin on 10 pF, before they can
go in.

Behaviour model against the transistors' settling
-------------------------------------------------

The ``model`` bench fits the Verilog-A model at each corner and compares the
far-end settling of the model and the transistors on the ``step`` case. The
specification asks for agreement within 10 %. The transistors settle in
2.37 us rising and 2.72 us falling at tt (extracted), and most of that time
is spent after slewing: the far end overshoots by 28 mV, the sink side's
gate needs 0.4 us to come back from the rail, the output undershoots by
8 mV and the source side's gate comes back as slowly. The figure therefore
depends on how deep each gate is driven off and how fast it returns, and
the model was rebuilt five times around that, and then calibrated once on
closed-loop steps.

1. One gate lag per side with a fitted diode law and no standing current
   left both gates at the rail at rest. The model settled in 1.76 and
   1.66 us (tt), 39 % short.
2. The standing current of the output devices, read from the supply current
   of the static sweep, the shunts beside the mirror diodes, a limit on the
   current that turns a gate off and a soft rail gave 1.70 and 1.76 us at
   tt, and 31 % and 45 % short at ss_cold and ff_hot. The damping current
   still turned the opposite side on through the whole slew, so the model
   drew a crowbar current where the transistors do not.
3. Damping currents that can cut a pair branch off but never reverse it,
   fitted with two forced slews across the level range, gave 0.93 and
   2.22 us (tt). The forced slews could not be matched (weighted error 4.1
   against 2.4 without them) and pulled the gate parameters away from the
   small-signal segments.
4. Forcing the output along the transistors' own step and fitting on that
   current as well gave 1.29 and 4.65 us (tt). The least-squares fit stopped
   at gate capacitances of several nanofarads and off depths of 2.8 V, far
   from any physical value, so this excitation was dropped.
5. The gate voltages of MP and MN were then probed in every forced run. The
   diode law of each side now comes from the static sweep's gate voltages
   (threshold 0.89 V and 0.69 V, slope factors 1.5 and 1.4 at tt, within
   9 % in current), so the model's gate states are the real overdrives, and
   the dynamic fit weighs a 10 mV gate error like a 5 % current error. The
   sink side got a fold node that must be refilled before drive reaches its
   gate again (the transistors' DX falls by 1.6 V when the sink side is
   held off, and GN stays at the rail for 0.8 us after the input
   reverses), and the damping got separate values for the two sides with a
   limit only on the current that it adds. The model settles in 1.99 and
   2.42 us at tt, 1.37 and 2.38 us at ss_cold and 2.32 and 2.10 us at
   ff_hot (``model``, extracted), that is 16 %, 45 % and 24 % apart.

6. Closed-loop calibration on other steps. The ten lag, damping, release
   and boost parameters of attempt 5 were refitted on the far-end error of
   closed-loop transistor steps that are not the ``step`` case: 2 V steps
   on the full line (1.5 to 3.5 V and 4.5 to 2.5 V), the full-range step on
   half the line (1 kOhm, 50 pF), and the full-range step into 10 pF. Each
   fit lowers the weighted error on its own case (from 3.8 to 9.7 down to
   0.8 to 4.5; the fits on the 2 V steps and on 10 pF at ff_hot, and on
   10 pF at tt, were stopped unfinished), but on the ``step`` case the
   model then misses by 41 % (tt) and 30 %
   (ss_cold) after the 2 V steps, by 18 %, 31 % and 28 % at tt, ss_cold
   and ff_hot after the half line, and by 42 % (ss_cold) after 10 pF
   (run outside the bench on the ``model`` folders' netlists, extracted).
   The same ten parameters fitted on the ``step`` case itself give 2.36 and
   2.67 us against 2.37 and 2.72 us at tt, so the structure can draw the
   waveform, but what it learns on one load or step size does not carry
   to another: the transistors' far end overshoots by 28 mV rising and
   72 mV falling at tt (35 mV at OUT, held for 0.3 us while neither side
   conducts), against 7 and 13 mV in the model, and the settling time is
   set by the ring after that overshoot (the 5 mV band is left last at a
   second peak of 8.2 mV at tt rising, 5.7 mV at ss_cold falling). Fitting
   on the ``step`` case would only repeat its own input, so it was not put
   in the bench.

The static part of the model holds: the offset, trim bit weights and level
dependence are taken from the transistors at each corner, and the long
records use only these. ``model_settle`` stays open with its best figure,
16 % at tt. The remaining difference is in the slew itself: with the input
far from the output, the transistors' boost and crowbar currents through
both output devices last for about 0.3 us, which no forced excitation that
the fit could match reproduces.

Behaviour model aborted in the yield decks
------------------------------------------

``make yield`` runs 50 model parts in one deck. With the damping current
taken from ``ddt`` of the output inside a nonlinear function, OpenVAF
solved the slope as an implicit unknown in volts per second, of order 1e7
during a step, and the first tt deck stopped at 0.2 ns with "Timestep too
small" on that unknown of part 30 (the same part alone ran). Gear
integration only moved the abort to 184 us and took 7 minutes. The slope is
now a node of the model in volts per microsecond, solved at the scale of the
other nodes. The deck then ran its 50 parts in 5 s, and the ``step`` case
with the tt, ss_cold and ff_hot cards settles as before to 1 ns.

Rest current followed the output level
--------------------------------------

The first translinear rest kept MP at 80/0.5 and MN at 25/0.5. Inside the
zone their currents at rest ran from 100 to 700 nA and the rest point moved
by about 2.2 mV over the level range (probe deck with OUT forced, schematic,
tt). A short device in weak inversion carries 6.5 times (PMOS) and 5.8 times
(NMOS) more current at 4.5 V of drain voltage than at 0.5 V, so K of each
side follows OUT while the replica's does not. MP went to 160/1 and MN to
40/0.8, where the ratios are 1.5 and 1.8, and the rest point now moves by
1.2 mV at tt and 1.7 mV at ff_hot.

Falling step rang at ff_hot
---------------------------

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
----------------------------------

A DC sweep of IN with OUT forced gave output currents that changed sign
from point to point, because each operating point fell back to a transient
start with the DAC line's start-up injector in an arbitrary state. The
probe deck now ramps IN across each level in 240 us with OUT forced, which
is slow against every node of the cell, and reads the currents on the way.

Clamp gate lines late after the supply ramp
-------------------------------------------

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
---------------------------------------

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
