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
   GP: MPD, clamp on vcp --> MP ---+                                    |
   DX --fold cascode--> GN: 2U + 7 Iu sink, MND, clamp on vcn --> MN --> OUT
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

   upper edge:  I(M1a) = 2U + I_D + 1 Iu      = 72 + 7 + code + 1        (112 at mid code)
   lower edge:  I(M1b) = 4U + I_D - 2U - 7 Iu = 144 + 7 + code - 72 - 7 (104 at mid code)

At mid code each edge sits four units outside the balance current, so the
zone is 8 Iu wide (9.27 mV between the points where MP and MN carry 1 uA,
at tt, ``hold_narrow`` zone deck, extracted). One
PMOS unit fed by a DAC unit adds into GP, and seven DAC units join the 2U
sink under GN. Every term is a count of one unit geometry:
NMOS units of W/L 6/12 for the tail, the sinks, the reference and the DAC,
and PMOS units of W/L 8/20 for every source, each mirrored from a diode of
the same unit. The zone centre at mid code is therefore a ratio of counts and
moves little with temperature. ``trimdac`` prints it as ``centre_mv``, the
mean of the two input offsets at which the output sources and sinks 1 uA:
0.96, 0.87 and 0.78 mV at tt, ss_cold and ff_hot (``trimdac``, extracted).
Those points lie on the translinear part of the rest law described below,
where MP and MN differ in mirror ratio, so the centre is not the rest point.
The rest point of the nominal part at mid range lies within 0.2 mV of IN
(see the table below), and the tester trims on the rest point.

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

Damping and slewing
-------------------

The loop is the comparator transconductance gm1 / 2 into the output
integrator. A 0.5 pF MIM capacitor goes from OUT into KA, the node between
the two cascodes of M1a, and a 0.3 pF one into DX. The smaller one on the
sink side lets MN turn off sooner at the end of a falling step. Both nodes
carry their full quarter current at all times and do not swing. With the
mirror ratios N_p = 134 (MP 37.5/1 against MPD 0.42/1.5) and N_n = 198
(MN 25/1.5 against MND 0.42/5), the loop and the slew rate are

.. code-block:: text

   omega_u = (gm1 / 2) / (C_d + C_L / N)
   SR      = (I_T / 4) / (C_d + C_L / N)

With I_T / 4 = 1.5 uA, C_d = 0.5 pF and C_L / N_p = 0.75 pF on the line, the
comparators slew the near end at about 1.2 V/us, which leaves the boost
devices below to take the first volts of a large step.

The mirror ratios are low on purpose. At the end of a slew the mirror diode
carries only I_out / N, so the gate of MP or MN is a pole at
I_out / (N nUt C_gate), and after the drive stops the output current decays
roughly as N C_gate nUt / t. The charge that the output device delivers after
OUT crosses IN, which sets the overshoot on 10 pF and the landing error on
the line, therefore scales with N C_gate. With MP at 160/1 and N_p = 571 the
10 pF hold rang across the zone with a period near 1 us.

Two boost devices of W/L 1/4 take over the first part of a large step. An
NMOS from GP to OUT and a PMOS from GN to OUT (body on VDD) have their gates
on IN. Each conducts only while IN and OUT are more than its threshold apart,
with body effect, and then pulls GP down (or GN up) and turns MP (or MN) fully
on. The comparators slew the rest of the step as above, and at rest both
devices are off.

Rest state
----------

Inside the zone GP receives more current than M1a takes, and GN less than
the sink takes. A clamp takes the surplus at each node: two PMOS devices of
10/1 from GP to VSS with their gates on ``vcp``, and two NMOS devices of 10/1
from VDD to GN with their gates on ``vcn``. Each clamp forms a translinear
loop with its output device, because the gate-source voltages of MP and of
the clamp add up to VDD - vcp. A replica sets vcp: R1p, at MP's length
(30/1), carries 8 Iu from VDD, and R2p (40/1) is stacked under it with
4 Iu. In weak inversion the loop gives

.. code-block:: text

   I_MP x I_clamp = (W_MP / W_R1p) (W_clamps / W_R2p) x 8 Iu x 4 Iu = K_p
   I_clamp        = e_p + I_MPD,  e_p the surplus at GP
   I_MP           = K_p / e_p  inside the zone

and the mirror image holds at GN with R1n (20/1.5, at MN's length) and R2n
(40/1), fed from a PMOS line that carries four DAC units. K is 20 Iu2 on
each side, a product of DAC unit currents and device ratios, so it tracks
the corners with Iu. The output rests where MP and MN carry the same
current, e_p + e_n = w, so

.. code-block:: text

   I_x = (K_p + K_n) / w,   e_p / e_n = K_p / K_n

A node's conductance is (I_clamp + I_MPD) / nUt, about 1.6 uS at the rest
point (e near 4 Iu) and 2 sqrt(K / N) / nUt, about 0.3 uS, at the edge.
After an approach the output creeps from where it lands to the rest point
with a time constant near C w_v / (4 I_x), about 1.4 us on the line at tt
and ten times faster on 10 pF. The hold window opens 3 us after a step, so
the creep must end well inside that time, which sets K.

The replicas carry four units rather than one because the clamps' gate
capacitance couples every swing of GP and GN into vcp and vcn. With one
unit, vcn took about 1.5 us to recover from each kick, the N clamp was weak
in the meantime, GN fell far below its rest, and MN came back late after
every overshoot. Decoupling devices on vcn and vcp instead held those nodes
but took about 100 us to charge after the supply ramp.

The rest figures below come from a hand-run deck on the extraction of the
nominal part, with 10 pF at OUT and IN held for 19 us at each level after a
0.2 V approach from below, reading the drain currents of MP and MN and
OUT - IN over the last 2.5 us. The zone is the one that ``trimdac`` reads at
mid code, between the input offsets at which the output sources and sinks
1 uA, and the idle current is that of the 20 trimmed samples (``trim``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rest current of MP, 1.5 V / mid / VDD - 0.5 V
     - Rest point OUT - IN, 1.5 V / mid / VDD - 0.5 V
     - Zone at mid code
     - Idle current, trimmed samples
   * - tt
     - 136 / 129 / 122 nA
     - +0.41 / +0.06 / -0.57 mV
     - 9.28 mV
     - 13.18 to 13.66 uA
   * - ss_cold (4.5 V, -40 C)
     - 123 / 116 / 109 nA
     - +0.32 / +0.05 / -0.39 mV
     - 7.58 mV
     - 13.02 to 13.52 uA
   * - ff_hot (5.5 V, 105 C)
     - 151 / 143 / 140 nA
     - +0.63 / +0.18 / -0.78 mV
     - 10.76 mV
     - 13.41 to 13.85 uA

MP is 37.5/1 and MN 25/1.5. Both are small, because the charge after a
crossing scales with N C_gate. The rest point moves with K_p / K_n, and the
drain voltage of a short output device changes K. In weak inversion a PMOS
of L = 0.5 um carries 6.5 times more current at 4.5 V of drain voltage than
at 0.5 V, and an NMOS 5.8 times. At L = 1 um the ratios are 1.5 and 1.27,
and at L = 0.8 um the NMOS ratio is 1.8 (hand-run ngspice, tt, 27 C). MN at
1.5 um brought the rest point at VDD - 0.5 V and ff_hot from 2.1 to 0.8 mV
below IN. MP at 37.5/1 balances the rising step at 5.5 V and 105 C, which
overshoots more with a wider MP, against the narrowed hold at ff_hot, which
settles later with a narrower one.

The zone width spreads with mismatch by 1.5 to 2 Iu sigma, and the rest
current moves as 1/w. ``hold_narrow`` closes the zone of the nominal part
edge to edge with the pair quarters, which is about 4 sigma and the point
where the loop is weakest. The wide side is weak in another way: with the
zone opened to twice its width the rest current halves and the creep on the
line outlasts the hold window (review case 43).

The rest current, the zone and the hold pull against each other. A lower K
or a wider zone slows the creep after an approach, and a narrower zone
spreads the rest current more over the samples. A zone of 6 Iu with K of
15 Iu2 held every hold with more margin, but one of 20 trimmed samples
rested at 0.42 uA at ss_cold (``trim``, extracted). The cell keeps a zone of
8 Iu and K of 20 Iu2, where the largest rest current of the trimmed samples
is 0.197 uA (``trim``, ff_hot, extracted).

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
   * - zone units, replica branches and clamp currents
     - 0.4 uA
   * - rest current in MP and MN, nominal
     - 0.12 to 0.15 uA
   * - total (specification 16 uA, stretch 10 uA), ``iq`` schematic
     - 13.4 uA

The matching figures are given by the ``trim`` run with its 20 samples a
corner. Every random term is a current-ratio error of a unit array or the
threshold of one pair quarter. The PU line sets the PMOS source currents of
the whole part, and through the DAC diode the DAC current, so its error moves
the two edges by different amounts. It therefore adds to the untrimmed offset
and changes the zone width, and with it the rest current of the part. The line is built from two feeder units and two PMOS
reference units, which halves the variance of its error for 0.5 uA more
supply current. The two feeders share one cascode stack of 6 um, which has
the geometry of the reference cascode and puts the feeders at the
reference's drain voltage.

Behaviour model
---------------

The model below was written for the earlier cell, whose comparator nodes
overlapped by three units. It has no clamp or rest law yet, so it is fitted
to a cell that it no longer describes, and ``model_settle`` stays open.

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
