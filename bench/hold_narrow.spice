Hold with the zone closed edge to edge

* The includes of the corner and the cell come first, from bench/hold_narrow.py.
* INCLUDES

* Feed the supply
vsup vdd 0 {vdd}

* Approach the hold level from below, then from above
* bench/hold_narrow.py sets the three levels of each run here.
* LEVELS
vsrc_lumped src_lumped 0 pwl(0 {below} 5u {below} 5.02u {level} 31u {level} 31.02u {above} 36u {above} 36.02u {level} 61u {level})
vsrc_line src_line 0 pwl(0 {below} 5u {below} 5.02u {level} 31u {level} 31.02u {above} 36u {above} 36.02u {level} 61u {level})

* Drive the lumped load
ibias_lumped vdd bias_lumped 1u
rsrc_lumped src_lumped in_lumped 1k
xlumped vdd 0 bias_lumped in_lumped out_lumped 0 0 0 0 0 vdd colbuf
vprobe_lumped out_lumped load_lumped 0
cload load_lumped 0 10p


* Drive the column line
ibias_line vdd bias_line 1u
rsrc_line src_line in_line 1k
xline vdd 0 bias_line in_line out_line 0 0 0 0 0 vdd colbuf
vprobe_line out_line near_line 0
xcolumn near_line far_line column


* Build the column line
.subckt column near far
c0 near 0 5p
r1 near n1 200
c1 n1 0 10p
r2 n1 n2 200
c2 n2 0 10p
r3 n2 n3 200
c3 n3 0 10p
r4 n3 n4 200
c4 n4 0 10p
r5 n4 n5 200
c5 n5 0 10p
r6 n5 n6 200
c6 n6 0 10p
r7 n6 n7 200
c7 n7 0 10p
r8 n7 n8 200
c8 n8 0 10p
r9 n8 n9 200
c9 n9 0 10p
r10 n9 far 200
c10 far 0 5p
.ends

.control
* Run the transient
set num_threads=1

* Integrate with gear, because trapezoidal steps leave the current of a
* settled load capacitor ringing at +-100 nA from step to step, which the
* pulse count would take for a limit cycle.
option method=gear

* Close the zone of both buffers by moving M1a up and M1b down
* bench/hold_narrow.py writes the lines for each view here, because the
* extracted layout names its devices other than the schematic.
* EDGE DEVICES

save v(out_lumped) v(out_line) i(vprobe_lumped) i(vprobe_line)
tran 5n 61u 0 5n

* The measures write to /dev/null, which keeps the log to the figures, and a
* failed measure still reports its error.
* Measure the output ripple
let ripple_lumped_rise = 1e30
let ripple_lumped_fall = 1e30
let ripple_line_rise = 1e30
let ripple_line_fall = 1e30
meas tran ripple_lumped_rise pp v(out_lumped) from=10u to=30u > /dev/null
meas tran ripple_lumped_fall pp v(out_lumped) from=41u to=61u > /dev/null
meas tran ripple_line_rise pp v(out_line) from=10u to=30u > /dev/null
meas tran ripple_line_fall pp v(out_line) from=41u to=61u > /dev/null

* Count current pulses above 100 nA
let current_lumped = abs(i(vprobe_lumped))
let current_line = abs(i(vprobe_line))
let pulses = vector(4)
let window = 0
while window < 4
  let start = 10u
  if window > 1
    let start = 41u
  end
  let count = 0
  let above = 0
  let k = 0
  while k < length(time)
    if (time[k] >= start) and (time[k] <= start + 20u)
      let current = current_lumped[k]
      if (window = 1) or (window = 3)
        let current = current_line[k]
      end
      if current > 100n
        if above = 0
          let count = count + 1
        end
        let above = 1
      else
        let above = 0
      end
    end
    let k = k + 1
  end
  let pulses[window] = count
  let window = window + 1
end

* Report the worse approach
if (ripple_lumped_rise > 1e29) or (ripple_lumped_fall > 1e29) or (ripple_line_rise > 1e29) or (ripple_line_fall > 1e29)
  echo Error: an output ripple was not measured
else
  let ripple_lumped_rise = 1e3*ripple_lumped_rise
  let ripple_lumped_fall = 1e3*ripple_lumped_fall
  let ripple_line_rise = 1e3*ripple_line_rise
  let ripple_line_fall = 1e3*ripple_line_fall
  let pulses_lumped_rise = pulses[0]
  let pulses_line_rise = pulses[1]
  let pulses_lumped_fall = pulses[2]
  let pulses_line_fall = pulses[3]
  echo rising approach on 10 pF: $&ripple_lumped_rise mV and $&pulses_lumped_rise pulses
  echo rising approach on the line: $&ripple_line_rise mV and $&pulses_line_rise pulses
  echo falling approach on 10 pF: $&ripple_lumped_fall mV and $&pulses_lumped_fall pulses
  echo falling approach on the line: $&ripple_line_fall mV and $&pulses_line_fall pulses
  let ripple_lumped_mv = ripple_lumped_rise
  if ripple_lumped_fall > ripple_lumped_mv
    let ripple_lumped_mv = ripple_lumped_fall
  end
  let ripple_line_mv = ripple_line_rise
  if ripple_line_fall > ripple_line_mv
    let ripple_line_mv = ripple_line_fall
  end
  let pulses_lumped = pulses_lumped_rise
  if pulses_lumped_fall > pulses_lumped
    let pulses_lumped = pulses_lumped_fall
  end
  let pulses_line = pulses_line_rise
  if pulses_line_fall > pulses_line
    let pulses_line = pulses_line_fall
  end
  print ripple_lumped_mv ripple_line_mv pulses_lumped pulses_line
end

* Report the CPU time
rusage time
.endc

.end
