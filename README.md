# sukcolumndrive

sukcolumndrive is a trimmed class-B column buffer for the source driver of an
LCD panel. It is built from SKY130 g5v0d10v5 devices and runs from 4.5 to
5.5 V over -40 to 105 C. It buffers gamma taps from 1.5 V to VDD-0.5 V onto a
column line of about 2 kOhm and 100 pF.

An NMOS pair compares IN with OUT. Two ratioed current comparators copy the
pair's load current and switch a PMOS and an NMOS common-source output
device. Inside a dead zone of about +-1.2 mV (tt, 27 C) both output devices are
off, so the idle current is that of the input stage, the comparators and the
bias. A 6-bit current DAC in the pair's load moves the dead zone to cancel the
offset, and a production tester picks its code.

```
 IBIAS = NB --> [colbuf_bias] --NC, PC---------------------------+
                                                                  |
 IN --------> [colbuf_input]  pair IN / OUT, loads MA, MB --> PB  |
                                                                  |
 TRIM[5:0] -> [colbuf_trimdac]  code x Iu sunk from PB            |
                                                                  |
              [colbuf_cmpp]  2 x MB copy against a weaker sink --> GP
              [colbuf_cmpn]  2 x MB copy against a stronger sink -> GN
                 |  0.75 pF from OUT into a quiet cascode source  |
              [colbuf_output]  MPD:MP on GP, MND:MN on GN ---> OUT --> column line
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 4.5 to 5.5 V |
| IBIAS | input | 1 uA bias current into the pin (the pin sits near 0.8 V) |
| IN | input | gamma tap, 1.5 V to VDD-0.5 V |
| OUT | output | column line drive |
| TRIM0 to TRIM5 | input | static trim code at VDD or VSS levels, offset binary, mid code 100000 |

The subcircuit is `colbuf VDD VSS IBIAS IN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5`.

## Results

Figures from `signoff run signoff/colbuf.toml` on the schematic netlist (the
xschem leaf cells with estimated wire loads), with the bench and corner of
each run. The buffer is not drawn yet, so no figure comes from an extracted
layout. Mismatch figures come from 20 fixed-seed samples per corner.

| Row | Limit | tt | ss_cold (4.5 V, -40 C) | ff_hot (5.5 V, 105 C) | Bench |
|---|---|---|---|---|---|
| Quiescent current | at most 16 uA (stretch 10) | 8.44 uA | | | `iq` |
| Quiescent current, every trimmed sample | at most 16 uA | 37.4 uA worst, 6 of 20 over | | | `trim` |
| Settling, rising, far end, 5 mV | at most 3 us | 2.00 us | 1.76 us | 4.43 us | `step` |
| Settling, falling | at most 3 us | 1.93 us | 1.86 us | 5.19 us | `step` |
| Static error after trim, worst of 20 | at most 4 mV | 3.56 mV | 5.06 mV | 6.27 mV | `trim` |
| Untrimmed offset sigma | stretch, at most 3 mV | 4.77 mV | 4.72 mV | 4.86 mV | `trim` |
| Hold ripple, 10 pF | at most 2 mV | 0.53 mV | 6.03 mV | 0.37 mV | `hold` |
| Hold ripple, column line | at most 2 mV | 0.33 mV | 0.02 mV | 0.12 mV | `hold` |
| Current pulses above 1 uA, both loads | none | 0 | 0 | 0 | `hold` |
| Hold ripple, zone closed edge to edge, worse load | at most 2 mV | 0.0005 mV | 0.0027 mV | 0.0009 mV | `hold_narrow` |
| Current pulses, zone closed edge to edge | none | 0 | 0 | 0 | `hold_narrow` |
| Trim step, smallest | at least 0.5 mV | 0.641 mV | 0.427 mV | 0.892 mV | `trimdac` |
| Trim step, largest | at most 1.5 mV | 0.736 mV | 0.512 mV | 1.245 mV | `trimdac` |
| Trim half-range, smaller | stretch, at least 12 mV | 21.9 mV | 15.0 mV | 30.8 mV | `trimdac` |
| Gray-level misses after a supply ramp | none | 0 | 0 | 1 | `function` |
| Model settling against transistors | at most 10 % | not built | | | `model` |

Rows that are not met yet are listed, with their reasons, in
`signoff/pending`, which CI prints at the end of every run.

## Using the IP

Take the 1 uA bias from a current source that can rise to about 1 V. Drive
the TRIM pins from static levels and write the code that the production
tester picks. The buffer needs no compensation network. With 10 pF lumped or
the full line it holds without output current pulses at all three corners,
though on 10 pF at ss_cold OUT still drifts by 6 mV inside its window.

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
| `make signoff` | netlists the xschem cells and runs the sign-off of the buffer (about 7 minutes on 8 cores) |
| `make test` | runs the pytest cases of the tester and of the trim bench's measurements |
| `make check` | both, as CI does |
| `.ci/run` | installs what CI needs, runs `make check` with an empty HOME and prints `signoff/pending` |

CI wall time on 8 cores was 6 minutes 43 seconds for the whole of `.ci/run` on a clean clone.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `colbuf_bias`, `colbuf_input`, `colbuf_trimdac`, `colbuf_cmpp`, `colbuf_cmpn`, `colbuf_output` |
| `spice/colbuf.spice` | top level |
| `bench/` | ngspice benches `iq`, `step`, `hold`, `hold_narrow`, `trimdac`, `function` and the `trim` command |
| `tester/` | production trim tester |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/design_review.rst` | review faults and the runs that cover them |
| `doc/design_notes.rst` | design failures met so far, with cause and fix |
