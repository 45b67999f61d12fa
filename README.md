# sukcolumndrive

sukcolumndrive is a trimmed class-B column buffer for the source driver of an
LCD panel. It is built from SKY130 g5v0d10v5 devices and runs from 4.5 to
5.5 V over -40 to 105 C. It buffers gamma taps from 1.5 V to VDD-0.5 V onto a
column line of about 2 kOhm and 100 pF.

An NMOS pair split into four quarters compares IN with OUT. Each of two
current comparators holds the drain current of one IN quarter against a fixed
current built from unit devices, and switches a PMOS or an NMOS
common-source output device through a diode mirror. At balance each
comparator node is four DAC units away from its edge, so the zone is eight
units wide. Inside it a clamp takes each node's surplus, and the clamp and
the output device form a translinear loop whose product of currents is set
by a replica of DAC unit currents, so MP and MN rest near 0.13 uA, a ratio of
currents rather than a difference of large ones. Two small devices gated by
IN pull GP or GN during a large step and are off at rest. A 6-bit current
DAC moves both edges together to cancel the offset, and a production tester
picks its code. The design is described in `doc/architecture.rst`, and
`doc/datasheet.rst` is the user guide.

```
 IBIAS --> [colbuf_bias] NT PC PU PW ND ------------------------------+
 IN  --> [colbuf_input] M1a --cascodes--> GP    M1b --cascodes--> DX    |
 OUT --> [colbuf_input] M2a, M2b --cascodes--> VDD                      |
 [colbuf_cmpp] 2U + 1 Iu into GP, damping 0.5 pF from OUT into KA     |
 [colbuf_cmpn] 4U into DX, fold into GN, 2U + 7 Iu sink, damping DX    |
 TRIM[5:0] --> [colbuf_trimdac] (7 + code) Iu into GP and into DX       |
 [colbuf_output] MPD:MP on GP, MND:MN on GN, clamps and replicas,      |
                 boost from IN ------------------------------> OUT ---+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 4.5 to 5.5 V |
| IBIAS | input | 1 uA bias current into the pin, which sits one NMOS gate-source voltage above VSS (about 0.9 V at tt) |
| IN | input | gamma tap, 1.5 V to VDD-0.5 V |
| OUT | output | column line drive |
| TRIM0 to TRIM5 | input | static trim code at VDD or VSS levels, offset binary, mid code 100000 |

The subcircuit is `colbuf VDD VSS IBIAS IN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5`.

## Results

Figures from `signoff run signoff/colbuf.toml` on the C-only extraction of
the drawn cell, run by `.ci/run` on a clean clone at commit 5972186, with
the bench and corner of each run. Mismatch figures come from 20 fixed-seed
samples per corner. `signoff/colbuf_core.toml` judges the drawn cell on its
own with DRC, LVS and the `step` bench. Each hold window lasts 20 us and opens
3 us after its step, or on 10 pF at OUT's last entry into the 5 mV band of the
input where that is later. The holds follow full-scale steps both ways and
0.2 V approaches from below and from above to 1.5 V, mid range and VDD-0.5 V,
and each ripple figure is the worst of them.

| Row | Limit | tt | ss_cold (4.5 V, -40 C) | ff_hot (5.5 V, 105 C) | Bench, view |
|---|---|---|---|---|---|
| Quiescent current | at most 16 uA (stretch 10) | 13.40 uA | | | `iq`, extracted |
| Quiescent current, every trimmed sample | at most 16 uA | 13.18 to 13.66 uA | | | `trim`, extracted |
| Rest current of MP and MN, every trimmed sample (project row) | at most 0.3 uA | 0.119 to 0.185 uA | 0.103 to 0.183 uA | 0.136 to 0.197 uA | `trim`, extracted |
| Settling, rising, far end, 5 mV | at most 3 us | 1.81 us | 1.84 us | 1.99 us | `step`, extracted |
| Settling, falling | at most 3 us | 1.94 us | 1.74 us | 2.21 us | `step`, extracted |
| Static error after trim, worst of 20 | at most 4 mV | 1.23 mV | 1.02 mV | 1.72 mV | `trim`, extracted |
| Untrimmed offset sigma | stretch, at most 3 mV | 1.58 mV | 1.57 mV | 1.60 mV | `trim`, extracted |
| Hold ripple, 10 pF | at most 2 mV | 0.128 mV | 0.114 mV | 0.234 mV | `hold`, extracted |
| Hold ripple, column line | at most 2 mV | 0.88 mV | 1.44 mV | 1.54 mV | `hold`, extracted |
| Current pulses above 100 nA, 10 pF and line | none | 0 | 0 | 0 | `hold`, extracted |
| Hold ripple with the zone closed edge to edge, 10 pF | at most 2 mV | 0.099 mV | 0.091 mV | 0.324 mV | `hold_narrow`, extracted |
| Hold ripple with the zone closed edge to edge, line | at most 2 mV | 0.211 mV | 0.156 mV | 0.241 mV | `hold_narrow`, extracted |
| Current pulses, zone closed edge to edge | none | 0 | 0 | 0 | `hold_narrow`, extracted |
| Trim step, smallest | at least 0.5 mV | 0.860 mV | 0.674 mV | 1.076 mV | `trimdac`, extracted |
| Trim step, largest | at most 1.5 mV | 0.963 mV | 0.759 mV | 1.197 mV | `trimdac`, extracted |
| Trim half-range, smaller | stretch, at least 12 mV | 28.1 mV | 22.1 mV | 34.9 mV | `trimdac`, extracted |
| Zone centre at mid code | (design aim 0.3 mV) | +0.96 mV | +0.87 mV | +0.78 mV | `trimdac`, extracted |
| Gray-level misses after a supply ramp | none | 0 | 0 | 0 | `function`, extracted |
| Settling, worse of both, drawn cell | at most 3 us | 1.94 us | 1.84 us | 2.21 us | `step`, extracted (`colbuf_core`) |
| Model settling against transistors, worse of rise and fall | at most 10 % | 35 % | 33 % | 25 % | `model`, extracted |

The drawn cell has zero DRC errors (KLayout deck and Magic) and an LVS match
(`signoff run signoff/colbuf_core.toml`), and the planted fault that wires
one pair finger to the other side is caught by LVS. Two planted circuit
faults are caught on the extraction by `signoff run signoff/colbuf.toml`.
With the replicas drawn at the size of the mirror diodes, `iq` fails
(22.57 uA against 13.40 uA at tt, extracted), and with DAC bit 5 built at
the weight of bit 4, `trim_step_min` fails (-13.26, -10.43 and -16.50 mV at
tt, ss_cold and ff_hot, extracted). The behaviour model was written for the
earlier cell, whose comparator nodes overlapped, and has not been refitted
to the rest law of this one, so its settling misses the 10 % limit at every
corner. Rows that are not met yet are listed, with their reasons, in
`signoff/pending`, which CI prints at the end of every run. The runs at the
crossings of the corners are recorded in `doc/crossings.rst`.

## Using the IP

Take the 1 uA bias from a current source that can rise to about 1 V. Drive the
TRIM pins from static levels and write the code that the production tester
picks. With a capacitive load the buffer needs no compensation network. In the
20 us window that opens 3 us after a step, or on 10 pF at OUT's last entry
into the 5 mV band where that is later, OUT holds within 0.24 mV peak to peak
on 10 pF and within 1.54 mV on the full line at the sign-off corners (`hold`,
extracted). The bias lines start by themselves while the supply ramps, and the
`function` bench's first level, 3 us after a 20 us supply ramp, is within 2.6
mV at every sign-off corner (1.89, 2.56 and 1.84 mV at tt, ss_cold and ff_hot,
`function`, extracted).

### Production trim

The tester `tester/colbuf_tester.py` reads a CSV file with the header
`code,level,approach,error_mv`. It holds the error Vout-Vin in mV at the far
end, measured at 1.5 V (`low`) and VDD-0.5 V (`high`), each approached from
0.2 V below and from 0.2 V above, at codes 16, 31, 32 and 48. Measure the
part at 27 C and 5.0 V.

```
python3 tester/colbuf_tester.py measurements.csv --out code.txt
```

It fits a line through codes 16 and 31 for codes 0 to 31, and one through 32
and 48 for codes 32 to 63, so the weight error of bit 5 is measured rather
than assumed. It writes the code with the smallest predicted worst error over
both levels and both approaches. A missing, repeated or garbled measurement
stops it with exit status 2 and a message.

## Building and checking

The project needs ngspice, xschem, the SKY130 kit in `$PDK_ROOT` and
`signoff`, the sign-off command that judges every figure against the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make signoff` | netlists the xschem cells, draws the layout and runs both sign-off configurations (about 30 minutes on 8 cores) |
| `make layout` | draws the buffer in Magic from the netlist into `build/layout/colbuf.gds` |
| `make layout-png` | writes the picture `doc/layout.png` |
| `make datasheet` | writes the datasheet's table `doc/datasheet_table.rst` and its plots in `doc/plots/` from the last sign-off run in a few minutes, or from another run with `DATASHEET_FLAGS=--signoff-dir=DIR` |
| `make linearity` | fits the behaviour model at the three corners and records its error at all 256 gray levels after trim (about 7 minutes) |
| `make yield` | records the trimmed static error of 2000 drawn model parts per corner, from the trim samples of the last sign-off run (about 5 minutes with `RECORDS_FLAGS=--reuse`) |
| `make crossings` | runs the short benches once at the corner crossings, outside CI; results in `doc/crossings.rst` |
| `make hold-crossings` | runs the `hold` bench at the ten crossings of supply, temperature and process that CI does not run; results in `doc/crossings.rst` |
| `make test` | runs the pytest cases of the tester, of the trim bench's measurements and of the datasheet script |
| `make check` | both, as CI does |
| `.ci/run` | installs what CI needs, runs `make check` with an empty HOME and prints `signoff/pending` |

CI wall time on 8 cores was 29 minutes 46 seconds for the whole of
`.ci/run` on a clean clone at commit 5972186, with no other simulation of
the project running, 22.0 minutes of it in the rows of
`signoff run signoff/colbuf.toml` on the extraction and 6.7 minutes in its
two planted circuit faults.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `colbuf_bias`, `colbuf_input`, `colbuf_trimdac`, `colbuf_cmpp`, `colbuf_cmpn`, `colbuf_output` |
| `spice/colbuf.spice` | top level |
| `layout/` | Magic script of the whole buffer and the picture script |
| `crossings/` | configurations of the crossing runs |
| `bench/` | ngspice benches `step` and `function`, and the commands `iq`, `trim`, `trimdac`, `hold`, `hold_narrow` and `model` with their decks |
| `tester/` | production trim tester |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/datasheet.rst` | user guide with pins, operating conditions, the generated characteristics table, plots, trim procedure and application notes |
| `doc/architecture.rst` | the comparator path, its cascodes, damping and budgets |
| `doc/design_review.rst` | review faults and the runs that cover them |
| `doc/crossings.rst` | the crossing runs and their figures |
| `doc/design_notes.rst` | design failures met so far, with cause and fix |
| `model/` | Verilog-A behaviour model |
| `scripts/records.py` | the long records of the behaviour model |
| `doc/records/`, `doc/plots/` | summaries and plots of the long records |

## Long records

`make linearity` and `make yield` run `scripts/records.py`, which drives the
Verilog-A behaviour model `model/colbuf.va` through runs too long for the
transistors. Both first fit a card at tt, ss_cold and ff_hot with the `model`
bench (`signoff sim signoff/colbuf.toml model`) on the drawn cell. Both trim
each model part with the production tester at the corner itself, while the
transistor `trim` bench trims at 27 C and 5 V. `make linearity` then reads
the error at the far end of the column line at all 256 gray levels from
1.5 V to VDD-0.5 V, each approached from 0.2 V below and from 0.2 V above.
`make yield` reads the untrimmed offset, zone width, trim step and level
dependence of the 20 trimmed samples per corner of a sign-off run (`TRIM_DIR`,
by default `build/signoff/colbuf/spec/trim`). It draws 2000 parts per corner
with seed 1 from independent normal distributions with the samples' means and
standard deviations, and runs the tester and the trim bench's final check on
every part. Each part keeps its corner's bit weights scaled by its step over
the samples' mean step, because the tester measured every sample at 27 C and
5 V. The summaries are in `doc/records/` and the plots in `doc/plots/`.

The figures below come from the run at commit a8ebeb3, on the earlier cell whose comparator nodes overlapped; they have not been recorded again for the rest law of this cell. `make linearity`
fitted the cards and `make yield` reused them on the trim samples of the
sign-off run at commit 715ce02 (extracted).

| Corner | Code | Worst error over 256 levels | Parts within 4 mV | Worst part | Median part |
|---|---|---|---|---|---|
| tt | 32 | 1.41 mV | 2000 of 2000 | 2.60 mV | 1.67 mV |
| ss_cold (4.5 V, -40 C) | 32 | 0.86 mV | 2000 of 2000 | 1.55 mV | 0.99 mV |
| ff_hot (5.5 V, 105 C) | 32 | 2.35 mV | 2000 of 2000 | 3.73 mV | 2.56 mV |

The model's error falls almost linearly with the level, and both approaches
read the same because the fitted zone is zero. Trim only moves the error as a
whole, so the spread over the levels remains, and ff_hot with the steepest
level slope comes closest to the limit. The fitted model's settling time is
16 %, 45 % and 24 % away from the transistors' at tt, ss_cold and ff_hot
(`model`, extracted), so the `model` bench's settling row misses its 10 %
limit at every corner, but the records use settled readings only. `make linearity` took 6.8 minutes on 8 cores with its
own fits, and `make yield` took 4.7 minutes with the cards reused
(`RECORDS_FLAGS=--reuse`).
