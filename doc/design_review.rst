Design review
=============

The tables keep the nine faults found in the plan before any circuit was
designed and the four cases that a second reading of the plan added. Each
fault has its failing case, its severity, the fix and the run that covers
it. Results are from ``signoff run signoff/colbuf.toml`` on
the schematic netlist at tt unless a corner is named.

Faults of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - Comparator mismatch. An edge moves 2 I_MB0 / gm per unit of relative
       current error (1.34 mV per 1 %). Small copies and sinks in weak
       inversion give an edge sigma of 1.4 to 3 mV, so static_error fails at
       ff_hot and the zone closes at ss_cold.
     - serious
     - Planned: copies near 260 um2 at gm/ID 3 /V and sinks near 1000 um2.
       Not built in this revision: the copies are W/L 3/3 so that the PB
       node stays fast enough for the loop (fault 10).
     - ``trim`` (zone per sample, iq_samples, static_error). At tt the zone
       ranges from closed to 5.6 mV, iq_samples reaches 37.4 uA (6 of 20
       over 16 uA). Open, listed.
   * - 2
     - Copy VSD. The ``colbuf_cmpn`` copy sat near VDD - 0.5 V against MB's
       1.1 V, so channel-length modulation made it 2 to 34 % strong and both
       outputs conducted at rest.
     - serious
     - MB and both copies are wide-swing cascoded from PC. The sink of
       ``colbuf_cmpp`` also got a second cascode, because impact ionization
       in a single cascode moved the upper edge by -2.9 mV/V of supply.
     - ``iq`` 8.44 uA; ``hold`` at ff_hot 0.37 mV on 10 pF, 0 pulses. The
       crossings are listed as not run yet.
   * - 3
     - Gate-to-OUT damping capacitor. It takes the slew current and kicks OUT
       across the zone on each gate's return.
     - serious
     - No capacitor from a gate to OUT. Damping goes from OUT into a cascode
       source that does not swing.
     - ``step`` 2.00 / 1.93 us rise / fall; ``hold`` 0.53 mV on 10 pF,
       0 pulses.
   * - 4
     - Drift across the zone at ff_hot. The idle comparator node sits a few
       Ut from its rail, the output device leaks, and OUT crosses the zone
       within 20 us after an approach from above.
     - moderate
     - The ``hold`` bench measures after a rising and after a falling
       approach and prints the worse.
     - ``hold`` ff_hot 0.37 mV. At ss_cold OUT drifts 6.03 mV on 10 pF with
       no pulse. Open, listed under ripple_lumped.
   * - 5
     - Trim staircase. Levels of 1.3 V + 0.5 V k missed both ends of the
       range, and codes below mid were extrapolated across bit 5.
     - serious
     - Levels 1.5 V + 0.5 V k to VDD - 0.5 V, entered from 1.3 V and
       VDD - 0.3 V and not judged there. The tester interpolates each side
       of mid code on its own.
     - ``trim`` static_error 3.56 mV worst of 20 at tt; tester pytest cases.
   * - 6
     - CI time. The trim command needs two ngspice runs per sample, 120 in
       all.
     - moderate
     - Each run is held by its step and point counts, never a timer.
     - ``trim`` runs took at most 20 s of CPU each. The whole sign-off took
       7.6 minutes on 8 cores.
   * - 7
     - gm/ID. The plan's 27 /V made the step and the zone 25 % too large at
       ff_hot.
     - moderate
     - Pair at W/L 80/2, unit current near 8.6 nA, budgets from the kit's
       values.
     - ``trimdac`` step 0.64 to 0.74 mV at tt and up to 1.25 mV at ff_hot.
       At ss_cold the smallest step is 0.43 mV, under 0.5 mV. Open, listed.
   * - 8
     - Edge formula. With d taken as the sink's offset the zone came out a
       third narrower than intended.
     - moderate
     - d referred to I_MB0, and the sinks set by DC sweeps with OUT forced.
     - ``trimdac`` zone 2.45 mV at mid code.
   * - 9
     - Planted fault. A ``colbuf_cmpp`` sink of k/2 + d makes the zones
       complementary, so iq cannot catch it.
     - moderate
     - Plant the two sinks swapped, which overlaps the zones.
     - Planted by ``tests/faults/sinks_swapped.patch`` and caught by ``iq``
       on the extraction, 675.0 uA against 15.03 uA without it.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 10
     - The loop leaves out the PB pole. At 10 pF the output integrator
       N k gm / 2 C_L is near 500 Mrad/s against a PB pole near 3 Mrad/s, so
       the buffer oscillates, and damping large enough for the slow PB node
       limits slewing to about 0.3 V/us.
     - serious
     - Held. The first cut cycled by 4 V on 10 pF. MB and the copies were
       cut to W/L 3/3 (PB near 10 ns), a 0.75 pF MIM capacitor goes from OUT
       into the sink cascode source of ``colbuf_cmpp`` and the copy cascode
       source of ``colbuf_cmpn``, and NC and PC carry 2 pF of gate
       capacitance each. Slewing is about 3 V/us.
     - ``hold`` and ``step`` at every corner: no pulse on either load,
       settling 2.00 us at tt. Settling at ff_hot (4.43 / 5.19 us) is open,
       listed.
   * - 11
     - The trim bench re-trimmed at each corner's temperature, which hides the
       drift of a part trimmed once.
     - serious
     - Held. The ``trim`` command runs the tester's measurement at the
       corner's process but 27 C and 5.0 V, then judges that code at the
       corner's temperature and supply, with the same mismatch draw.
     - ``trim`` static_error 6.27 mV at ff_hot and 5.06 mV at ss_cold.
       Open, listed.
   * - 12
     - Mismatch can narrow the zone below the gate kick, and no row held the
       buffer on such a part.
     - serious
     - Held as a case. The ``hold_narrow`` bench shifts the thresholds of
       both sinks until the zone is closed edge to edge (the 4 sigma part of
       the matching budget), then runs the hold on both loads. It has its
       own rows at every corner.
     - ``hold_narrow``: zone 0.12 mV at tt, ripple at most 0.003 mV at all
       three corners, no pulse.
   * - 13
     - Interpolating from code 16 to 32 spreads bit 5's weight error over
       codes that do not use bit 5.
     - moderate
     - Held. The tester also measures code 31 and fits codes 16 to 31 and
       32 to 48 on their own.
     - pytest case with bit 5 two percent heavy (``part_bit5_heavy``).

Review of the first circuit
---------------------------

The first circuit was run at every corner with 20 samples, and its
architecture revision was read again. The cases below keep that review's
numbers. Results are from ``signoff run signoff/colbuf.toml`` on the
split-pair comparator, marked extracted where they come from the C-only
extraction of the drawn cell and schematic otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 10
     - Comparator matching against PB speed. Copies of W/L 3/3 gave an
       untrimmed offset sigma of 4.8 mV and idle current up to 37 uA.
     - serious
     - PB removed. Each comparator holds the drain current of one IN quarter
       of the pair against unit sources, so no matched device sits on a loop
       node.
     - ``trim`` (extracted): offset sigma 1.59 / 1.62 / 1.57 mV at tt /
       ss_cold / ff_hot, above the 1.2 mV aim and listed. iq_samples
       18.5 uA worst, 4 of 20 over, listed.
   * - 11
     - Zone centre drifted with temperature (-4.7 mV at ff_hot) because the
       DAC units and the reference had other geometries.
     - serious
     - Every current from one NMOS or one PMOS unit, DAC current as a count
       of units over a 36-unit diode.
     - ``trimdac`` (extracted) centre_mv -0.11 / +0.13 / -0.49 mV, ff_hot
       above the 0.3 mV aim, listed. ``step`` and ``function`` met at every
       corner.
   * - 12
     - Limit cycle at ss_cold on 10 pF through slow integration of GN.
     - serious
     - One unit of standing current in each comparator node, with
       degenerated shunt diodes so the output devices copy a tenth of it.
     - ``hold`` (extracted): ripple at most 0.048 mV, no pulse above
       100 nA at any corner. ``hold_narrow`` at most 0.019 mV, no pulse.
   * - 13
     - A trim at 27 C left a quarter of the offset at the hot and cold
       corners.
     - serious
     - Untrimmed offset sigma cut from 4.8 to about 1.5 mV.
     - ``trim`` (extracted) static_error 1.75 / 1.28 / 3.01 mV worst of
       20, met.
   * - 14
     - Error moved with the level by up to 2.6 mV in one part.
     - moderate
     - All four quarters cascoded from one gate that follows the tail, two
       cascodes wherever more than 3 V is crossed.
     - ``trim`` (extracted) per-level errors: still up to 2.84 mV from 1.5
       to 4.5 V in a tt part, from the standing current in MP and MN,
       listed.
   * - 15
     - Trim step 0.43 mV at ss_cold.
     - moderate
     - DAC unit U/36 of a 0.5 uA unit, step near 0.9 mV at tt.
     - ``trimdac`` (extracted) 0.67 to 1.20 mV over the corners, met.
   * - 16
     - Slew formula without the output mirror.
     - serious
     - N_p = 381 and N_n = 238, damping 0.5 pF, slewing current I_T / 4.
     - ``step`` (extracted) 2.37 to 2.76 us, met.
   * - 17
     - PB time constant counted only the matched gates.
     - serious
     - No mirror node in the loop. Damping goes into KA and DX, which carry
       their full quarter current.
     - ``hold`` and ``step`` above, both on the extracted layout, met.
   * - 18
     - The ff_hot error budget mixed corners.
     - serious
     - Budget restated in the architecture with the measured figures.
     - ``trim`` (extracted) static_error at ff_hot 3.01 mV, met.

Review of the split-pair architecture
-------------------------------------

One reader, given only the specification and the architecture text, worked
cases through the split-pair design by hand after its first schematic had
been simulated. The cases and the runs that cover them follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 19
     - The edge equations in the text left out the two-unit sink on GP, so
       they showed no overlap and no standing current.
     - serious
     - Text corrected. The cell has the sink, so the edges sit at 107 and
       109 units at mid code.
     - ``hold`` at every corner: ripple at most 0.065 mV on 10 pF.
   * - 20
     - Mismatch of the quarters and of the single-unit PU feeder moves the
       overlap by about two units, which can close it or double the standing
       current.
     - serious
     - Two PU feeder units and a three-unit overlap, with the shunts as
       fingers of the diodes' width.
     - ``trim`` (extracted): iq_samples 14.1 to 18.5 uA at tt, 4 of 20
       over, listed.
   * - 21
     - Settling at ff_hot has about 7 % margin, less with a trim code far
       from mid code.
     - moderate
     - Slew boost from IN onto GP and GN, off at rest.
     - ``step`` (extracted) 2.76 us at ff_hot, met.
   * - 22
     - Mismatch of the DAC units in weak inversion spreads the step at the
       bit-5 transition.
     - moderate
     - Not changed. The sign-off judges the nominal DAC.
     - ``trimdac`` without mismatch 0.54 to 1.20 mV, met.
   * - 23
     - The error after a 27 C trim drifts at the corners.
     - moderate
     - Untrimmed offset near 1.6 mV.
     - ``trim`` (extracted) static_error at most 3.01 mV, met.
   * - 24
     - Minimum-width mirror diodes spread the standing current.
     - minor
     - Not changed.
     - ``trim`` iq_samples above, listed.
   * - 25
     - Pair VDS near the top of the range depends on the PMOS against NMOS
       spread.
     - minor
     - Not changed.
     - ``trim`` per-level errors, listed under the level error.
   * - 26
     - The tail cascode crosses more than 3 V at ff_hot and 5.0 V.
     - minor
     - Not changed.
     - ``trim`` per-level errors at ff_hot.
   * - 27
     - Several figures of the text did not match its formulas.
     - minor
     - Slew and bias figures corrected.
     - This table and the results in the README.

Review of the drawn buffer
--------------------------

The drawn buffer was measured at every corner with 20 samples (extracted).
Its comparator nodes overlapped by three units, so MP and MN carried 1.2 to
2.3 uA at rest. The cases below were found then, and each names what now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 28
     - No dead zone. The rest current was a difference of 100 to 180 Iu
       currents, and the idle current read 14.1 to 18.5 uA over 20 parts.
     - serious
     - Zone of 8 Iu with a translinear rest, K a product of DAC units.
     - ``iq`` 13.35 uA, ``iq_samples`` 13.26 to 13.60 uA (extracted, tt).
       ``trim`` prints ``rest_ua`` per sample, 0.073 to 0.221 uA over the
       three corners (extracted), held by the project row
       ``rest_current``.
   * - 29
     - The narrowed hold ran on the side that adds overlap.
     - serious
     - ``hold_narrow`` closes the zone edge to edge with the pair quarters,
       where the loop is weakest.
     - ``hold_narrow`` at tt: zone 7.33 mV closed to 0.23 mV, at most
       0.003 mV on 10 pF and 0.004 mV on the line over 1.5 V, mid range and
       VDD - 0.5 V, no pulse (schematic).
   * - 30
     - The error moved with the level by 4.65 mV in one ff_hot part.
     - moderate
     - Output devices of L = 1 um (MP) and 0.8 um (MN), rest current near
       0.1 uA.
     - The rest point moves 1.5 mV at tt, 1.1 mV at ss_cold and 2.0 mV at
       ff_hot over the level range (probe deck, schematic). Listed against
       the 0.5 mV aim.
   * - 31
     - Settling at the 5.5 V crossings was run on the schematic only.
     - serious
     - Crossings and the worst trimmed ff_hot samples run on the
       extraction.
     - ``make crossings`` (extracted): every figure met, falling step
       2.35 us at ff_passives_high. ``step`` on ff_hot samples 2, 19 and 11
       at their codes: at most 2.26 us (extracted), see Crossing runs.
   * - 32
     - NT's label said 0.1 uA where it carries 0.5 uA.
     - moderate
     - NT keeps 0.5 uA and its label in colbuf_bias says so.
     - Reading. ``iq`` prints the VDS of a tail unit, an ND diode unit, a
       GN sink unit and a bit-5 unit against their VDSAT at three levels:
       at least 159 mV of margin at tt (extracted).
   * - 33
     - The behaviour model has no node for KA or DX.
     - serious
     - Left to the model's refit on this cell.
     - ``model_settle``, listed.
   * - 34
     - A pending reason quoted a figure of an earlier shunt.
     - moderate
     - Every pending reason rewritten for the cell as it stands.
     - signoff/pending.
   * - 35
     - Measurement code without known-answer tests.
     - moderate
     - Tests for the model bench's parsers and fits, worst-of picks in both
       orders and garbled input.
     - pytest.
   * - 36
     - Loose ends in figures, plots, the Makefile and CI.
     - moderate
     - PNG text chunks naming the generator, only SIGNOFF PASS or OPEN
       accepted, ``openvaf`` checked by CI.
     - pytest, ``.ci/run``.
   * - 37
     - The drawn cell is about ten times the area its gate area needs.
     - moderate
     - Not changed. The cell grew to 167,270 um2 with the larger output
       devices and the replicas, after narrower rows took it down from
       178,640 um2.
     - ``colbuf.area_um2`` of ``colbuf_core``.
   * - 38 to 42
     - Cases of the first revision of the rest state (passive clamp at a
       fixed margin, zone trim, NT current, budget).
     - serious
     - Rest set by a current ratio, no zone trim, NT unchanged.
     - See the cases below.

Review of the rest state
------------------------

One reader, given the specification, the revision and the prototype
netlist, worked cases through the translinear rest with two short ngspice
decks of the prototype and by hand. The cell was built before this review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 43
     - The wide side of the zone creeps. A part with w near 14 Iu at ff_hot
       overshoots to +11.6 mV on the line and creeps back with a time
       constant of about 7.5 us: 3.07 mV peak to peak from 5 to 25 us
       after a 1.5 V to 3.0 V step, and 4.9 mV from its rest 3 us after the
       step. At 7 to 8 us the two approaches still differ by 1.4 to 3.6 mV.
       No K meets both 4-sigma sides with a passive clamp.
     - serious
     - Not fixed. The active clamp of the revision raises the rest
       conductance without raising I_x. The first sign-off run of the cell
       also missed 4 of 12 levels of ``function`` at every corner, because
       the clamp gate lines were slow. Replicas at four units fixed that
       (``function``, schematic, no miss).
     - Listed. ``trim`` reads the approaches in every sample.
   * - 44
     - At 4 sigma narrow the rest current is 1.2 to 1.5 uA, and once the
       zone closes MP copies the overlap at N_p = 571, so one unit of
       overlap costs 3.5 uA of idle current.
     - moderate
     - Not fixed, tied to case 43.
     - ``hold_narrow`` at w near 0, ``iq_samples``.
   * - 45
     - The level error scales with w, not with the rest current: 0.14 w
       over the level range, 2.0 to 2.5 mV in a wide part.
     - moderate
     - Not fixed. A replica whose drain follows OUT would remove it.
     - ``trim`` per-level errors, listed.
   * - 46
     - Falling settling at ff_hot was 2.90 us on the schematic, which the
       extraction may push past 3 us.
     - serious
     - MN at L = 0.8 um, MND at 0.42/4, 0.4 pF damping into DX, replicas
       at four units.
     - ``step`` at ff_hot: 2.69 us (``colbuf_core``, extracted).

Checked and found sound by the reader: headroom of every new stack at
ss_cold and 4.5 V (gns 0.23 V, gnu 0.46 V, vcp 2.12 V), MPD's share of the
rest (0.2 nA), the replica and clamp threshold mismatch (sigma of ln K 0.14
PMOS and 0.12 NMOS), the idle current and the hold on 10 pF.

Hold after settling
-------------------

The hold was rerun with its window opened 3 us after each step, after
full-scale steps and 0.2 V approaches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 47
     - Window 3 us after each step: 10 pF rang (8.61 mV), the line crept
       (3.47 mV), ff_hot.
     - serious
     - Smaller MP and MN, MN longer, K of 20 Iu2.
     - ``hold``, ``hold_narrow``; crossings recorded.
