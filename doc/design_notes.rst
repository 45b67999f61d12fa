Design notes
============

These notes keep each design failure met while the buffer was brought up,
with its cause and the fix that went into the cells. Figures come from
hand-run ngspice decks on the cell netlists at tt, 5.0 V, 27 C, before the
sign-off benches existed, unless a bench or a corner is named.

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
