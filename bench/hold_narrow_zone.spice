Zone closed by the pair quarters

* The includes of the corner and the cell come first, from bench/hold_narrow.py.
* INCLUDES

* Feed the supply and the bias
vsup vdd 0 {vdd}
ibias_probe vdd bias_probe 1u

* Force the output at mid range
vforce out_probe 0 {(vdd+1)/2}
vlevel level_probe 0 {(vdd+1)/2}
vdiff src_probe level_probe 0
rsrc_probe src_probe in_probe 1k
xprobe vdd 0 bias_probe in_probe out_probe 0 0 0 0 0 vdd colbuf

.control
* Run on one thread
set num_threads=1
save i(vforce) v(src_probe) v(level_probe)

* Each DC point costs a full operating point, so the sweep steps 0.2 mV
* over the zone of mid code, whose edges lie within 6 mV of zero at the
* sign-off corners with no mismatch.
* Find the edges of the open zone
* The edges are the input offsets where the output sources and sinks 1 uA.
let zone_open = 1e30
let zone_narrow = 1e30
let edge_source = 1e30
let edge_sink = 1e30
let shift = 0
let moved = 0
dc vdiff -8m 8m 0.2m
let input_offset = v(src_probe) - v(level_probe)
meas dc edge_source find input_offset when i(vforce)=1u cross=1 > /dev/null
meas dc edge_sink find input_offset when i(vforce)=-1u cross=1 > /dev/null
let zone_open = edge_source - edge_sink
if zone_open > 1e29
  echo Error: the open zone was not measured
  quit 1
end

* Move M1a up and M1b down by half the zone each
* bench/hold_narrow.py writes the lines for each view here, because the
* extracted layout names its devices other than the schematic.
* EDGE DEVICES

* Find the edges of the narrowed zone
let edge_source = 1e30
let edge_sink = 1e30
dc vdiff -8m 8m 0.2m
let input_offset = v(src_probe) - v(level_probe)
meas dc edge_source find input_offset when i(vforce)=1u cross=1 > /dev/null
meas dc edge_sink find input_offset when i(vforce)=-1u cross=1 > /dev/null
let zone_narrow = edge_source - edge_sink
if (zone_open > 1e29) or (zone_narrow > 1e29)
  echo Error: the zone was not measured
  quit 1
end
if zone_narrow >= zone_open
  echo Error: the threshold shift did not narrow the zone
  quit 1
end
let zone_open_mv = 1e3*zone_open
let zone_narrow_mv = 1e3*zone_narrow
let shift_mv = 1e3*shift
print zone_open_mv zone_narrow_mv shift_mv

* Report the CPU time
rusage time
.endc

.end
