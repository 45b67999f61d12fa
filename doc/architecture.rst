Architecture
============

The buffer compares IN with OUT in an NMOS pair split into four equal
quarters. Two quarters on IN (M1a, M1b) and two on OUT (M2a, M2b) share one
tail. Each comparator takes the drain current of one IN quarter and holds it
against a fixed current built from unit devices. No current mirror carries the
signal, so no matched device sits on a node of the loop, and the matching of
the comparators no longer trades against the speed of a mirror node.

Signal path
-----------

.. code-block:: text

   IBIAS -> [colbuf_bias] NT PC PU PW ND -------------------------------+
                                                                        |
   IN  --> M1a --cascodes--> GP <-- 2U (PMOS units) + I_D copy          |
       \-> M1b --cascodes--> DX <-- 4U (PMOS units) + I_D copy          |
   OUT --> M2a, M2b --cascodes--> VDD                                   |
                                                                        |
   GP: MPD (and its shunt) --> MP ---+                                  |
   DX --fold cascode--> GN: 2U sink, MND (and its shunt) --> MN ---+--> OUT
   TRIM[5:0] -> [colbuf_trimdac] I_D = (7 + code) Iu into GP and DX

``colbuf_cmpp`` is the node GP. The PMOS sources push 2U plus the DAC current
I_D into GP, six DAC units pull 6 Iu out, and M1a pulls its quarter out. When
IN rises above OUT by more than the upper edge, M1a wins, the excess flows
through MPD, and MP sources N_p times that excess. ``colbuf_cmpn`` folds: DX
receives 4U plus I_D, M1b takes its quarter, and the rest flows through a
PMOS cascode into GN. When OUT rises above IN by more than the lower edge,
that fold current exceeds the 2U sink, the excess flows through MND, and MN
sinks N_n times it.

With U = 0.5 uA and the DAC unit Iu = U/36 (13.9 nA), one quarter carries
3U = 108 Iu at balance, and the two edges are at

.. code-block:: text

   upper edge:  I(M1a) = 2U + I_D - 6 Iu   = 72 + 7 + code - 6    (105 at mid code)
   lower edge:  I(M1b) = 4U + I_D - 2U     = 144 + 7 + code - 72  (111 at mid code)

At mid code both edges sit three units inside the balance current, so the
zone overlaps by three units on each side and each comparator node carries a
standing current of about 3 Iu. Every term is a count of one unit geometry:
NMOS units of W/L 6/12 for the tail, the sinks, the reference and the DAC,
and PMOS units of W/L 8/20 for every source, each mirrored from a diode of
the same unit. The zone centre at mid code is therefore a ratio of counts and
moves little with temperature. ``trimdac`` prints it as ``centre_mv``. It
sits a few tenths of a millivolt from zero, because the PMOS sources and the
DAC copy into GP run at 0.6 to 1.0 V of VSD, against 1.1 to 1.4 V for the
reference diodes and the sources into DX, and channel-length modulation
leaves GP about 0.9 units short.

One code moves both edges together by 2 Iu / gm1, where gm1 is the
transconductance of one quarter (about 20 /V times 1.5 uA at tt). One PMOS
unit feeds U into a 36-unit NMOS diode, so the step is near 0.87 mV at tt and
scales with 1/gm1 to the corners. The diode and the 80 DAC gates on its line
hold about 17 pF, which 0.5 uA alone would charge in some 20 us. A start-up
injector brings the line up during the supply ramp instead. Two DAC units
probe ND against a load of about 5 nA from PW. While ND is low the probe
node stays high and drives an NMOS follower from VDD into ND. Once ND is
within a few tens of millivolts of its level the probe draws about 28 nA,
pulls its node to about 30 mV and turns the follower off, and the diode sets
the rest with a time constant near 1.7 us.

The bias lines must also come up well before the end of the ramp. The PU
feeder carries a second upper cascode on NT beside the one on PC, because PC
sits 2.3 to 2.9 V below VDD and stays below an NMOS threshold until VDD is
above 4 V at ss_cold. A 1/4 clamp from IBIAS to the source of the reference
cascode takes the bias current until NT is up.

Cascodes
--------

Three effects of the thick-oxide devices set the cascode scheme.

.. list-table::
   :header-rows: 1

   * - Effect
     - Figure (hand-run ngspice, tt, 27 C)
     - Measure taken
   * - Channel-length modulation of the pair
     - 0.7 to 1 % of drain current per volt of VDS (W/L 80/4 and 80/8 alike)
     - Every quarter is cascoded from one gate, so all four run at one VDS
   * - Impact ionization in an NMOS cascode at 1.5 uA
     - 0.9 nA at 3.0 V, 5.6 nA at 3.4 V, 22 nA at 3.9 V, 66 nA at 4.4 V
     - Two cascodes in series everywhere a unit current crosses more than 3 V
   * - Headroom at IN = VDD - 0.5 V, ss_cold
     - pair source at VDD - 2.05 V
     - Cascode gates follow the tail instead of a fixed bias

The lower cascode gate ``cg`` is a PMOS follower (W/L 0.42/5, 0.5 uA) of the
tail node, about 1.6 V above it. The pair keeps 0.15 to 0.75 V of VDS over the
input range, equal in all four quarters. The upper cascode gate ``cg2`` is a
second follower (W/L 0.42/20) about 2 V above ``cg``. Near the top of the input
range its current source runs out of headroom and ``cg2`` stops near VDD,
which is where the drops are small anyway. Each cascode then sees less than
3 V at every level and corner. The feeders of the PMOS reference lines and
each DAC bit carry an upper cascode gated by PC for the same reason. The tail
cascode gate NT comes from a diode that puts the tail units near 0.3 V of VDS.
Other NMOS cascodes use NT with a width of 3 um per unit, the same density as
the tail cascode, so every NMOS unit runs at the tail's VDS. The DAC diode has
3 um for its 36 units, and bits 3 to 5 of the DAC carry one cascode pair of
0.75 um for every eight units, so the large bits run at the diode's VDS. With
one pair for bit 5 its units sat 50 mV below the diode, and the DAC current at
mid code was 0.4 % short at tt.

Damping and standing current
----------------------------

The loop is the comparator transconductance gm1 / 2 into the output
integrator. A 0.5 pF MIM capacitor goes from OUT into KA, the node between
the two cascodes of M1a, and another into DX. Both nodes carry their full
quarter current at all times and do not swing. With the mirror ratios
N_p = 571 (MP 80/0.5 against MPD 0.42/1.5) and N_n = 357 (MN 25/0.5 against
MND 0.42/3), the loop and the slew rate are

.. code-block:: text

   omega_u = (gm1 / 2) / (C_d + C_L / N)
   SR      = (I_T / 4) / (C_d + C_L / N)

With I_T / 4 = 1.5 uA and C_d = 0.5 pF, the near end of the line slews at
about 2.1 V/us rising and 2.2 V/us falling at tt, once the 0.14 uA that each
saturated shunt keeps is taken off the slewing current.

Two boost devices of W/L 1/4 take over the first part of a large step. An
NMOS from GP to OUT and a PMOS from GN to OUT (body on VDD) have their gates
on IN. Each conducts only while IN and OUT are more than its threshold apart,
with body effect, and then pulls GP down (or GN up) and turns MP (or MN) fully
on. The comparators slew the rest of the step as above, and at rest both
devices are off.

At the zone edge the first circuit's comparator nodes integrated slowly,
because MPD and MND carried almost no current. Here the three-unit overlap
keeps about 3 Iu flowing in each node. A shunt of 28 fingers of MPD's width
and length sits beside it, and one of 40 fingers of MND beside MND. Each
shunt takes most of its node's standing current, so MP and MN carry about
1.7 uA at rest (tt). The fingers have the diode's own width because the
kit's narrow devices carry more current per micron: a 4.2/1 PMOS diode
carries only about 1.35 times the current of a 0.42/1 one at the same gate
voltage. The PMOS shunt is one device of 28 fingers. The NMOS shunt is five
devices of eight fingers, because the kit's model bins at L = 3 um leave no
model for 40 or 10 fingers of 0.42 um in the HSPICE compatibility mode. Drawn
as fingers, the shunts sit in one compact block on each node.

A limiter in series with each shunt caps it near ten DAC units (0.14 uA), so
the slewing current goes to MPD and MND. The PMOS limiter is five 2/5 devices
on a line that two DAC units set through a sixth, and the NMOS limiter is ten
1/2 devices gated by ND. Both run near weak inversion and drop only 15 to
19 mV at the standing current. Keep the limiter devices small: ten DAC units
of W/L 6/12 in triode put about 0.8 pF on the shunt's source node, and the
falling step then started about 0.1 us late.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Quiescent current, tt, 5.0 V
     - Budget
   * - IBIAS (bench current)
     - 1.0 uA
   * - tail
     - 6.0 uA
   * - fold into the GN sink
     - 1.0 uA
   * - DAC current (diode and two copies, the copies are part of the tail path)
     - 0.6 uA
   * - bias lines PW, NT, PC, PU (two units), the DAC diode and the two followers
     - 4.0 uA
   * - standing current in MP and MN, nominal
     - about 1.7 uA
   * - total (specification 16 uA, stretch 10 uA)
     - about 15 uA

The matching figures are given by the ``trim`` run with its 20 samples a
corner. Every random term is a current-ratio error of a unit array or the
threshold of one pair quarter. The PU line sets the PMOS source currents of
the whole part, and through the DAC diode the DAC current, so its error moves
the two edges by different amounts. It therefore adds to the untrimmed offset
and changes the overlap, and with it the standing current and the idle
current of the part. The line is built from two feeder units and two PMOS
reference units, which halves the variance of its error for 0.5 uA more
supply current. The two feeders share one cascode stack of 6 um, which has
the geometry of the reference cascode and puts the feeders at the
reference's drain voltage. One unit more of standing current at GP raises
the idle current by about 0.4 uA at tt (op, schematic).

Behaviour model
---------------

``model/colbuf.va`` has the pins of ``colbuf`` in the same order and is
compiled by OpenVAF (``make model``). It uses smooth functions and ``ddt``
only. Each side of the output stage is one gate state, the overdrive of MP
or MN above its threshold, charged by the comparator drive:

* the drive of each side is the pair current steered by the input, less the
  reference, plus the standing current and the boost at large steps
  (``source_pair * tanh(vd / source_span) + source_rest + boost``);
* the gate node carries the mirror diode's current, its current-limited
  shunt and a clamp at the rail, and a gate capacitance referred to the
  output current;
* the current that turns a gate off is limited (``source_release``,
  ``sink_release``), and on the sink side the part of it that the gate
  cannot take pulls the fold node away, which must be refilled before any
  drive reaches GN again;
* the damping capacitors take the output's slope into both sides, and the
  current that they add to a side is limited;
* the output current is the diode law of each side times a factor for the
  output level, and ``vd`` is the input less the output less the offset,
  which holds the trim bit weights, the centre at mid code and its change
  with the output level.

The ``model`` bench fits every parameter at the corner that it runs, from
the transistors through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``: DC
sweeps with OUT forced give the static curve, the standing current (from
the supply current), the diode laws (from the gate voltages of MP and MN),
the current limits and boost at the ends of the range, the centre at three
levels and the centre at nine trim codes. Forced-output transients give the
gate capacitances, off depths, turn-off limits, damping and fold node,
fitted against the output current and both gate voltages. The bench then
runs the ``step`` deck on the transistors and on the model, prints both
settling times and ``settle_err_pct``, and writes the fitted card to its run
folder as ``colbuf_model.lib``.
