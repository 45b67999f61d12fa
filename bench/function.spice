Gray-level function

* Ramp the supply with bias
vsup vdd 0 pwl(0 0 20u {vdd})
ibias vdd bias 1u

* Step through the gray levels
vsrc src 0 pwl(0 1.5 24u 1.5
+ 24.02u {(vdd+1)/2} 28u {(vdd+1)/2}
+ 28.02u {(vdd+1)/2+0.02} 32u {(vdd+1)/2+0.02}
+ 32.02u {(vdd+1)/2-0.01} 36u {(vdd+1)/2-0.01}
+ 36.02u {vdd-0.5} 40u {vdd-0.5}
+ 40.02u 1.5 44u 1.5
+ 44.02u 1.55 48u 1.55
+ 48.02u {1.5+(vdd-2)/3} 52u {1.5+(vdd-2)/3}
+ 52.02u {1.46+(vdd-2)/3} 56u {1.46+(vdd-2)/3}
+ 56.02u {vdd-1} 60u {vdd-1}
+ 60.02u {vdd-1.03} 64u {vdd-1.03}
+ 64.02u 2 68u 2)
rsrc src in 1k

* Load the buffer with the line
xbuf vdd 0 bias in out 0 0 0 0 0 vdd colbuf
xline out far column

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
* Run and take the error
set num_threads=1

* Use gear integration, which gets through the low-supply part of the ramp at
* ss_cold where trapezoidal steps collapse.
option method=gear
save v(in) v(far)
tran 5n 68u 0 5n
let error = abs(v(far) - v(in))

* The start level is judged 3 us after the ramp ends, and every later level
* 3 us after its step. The measures write to /dev/null, which keeps the log to
* the figures, and a failed measure still reports its error.
* Judge every level
let misses = 0
let broken = 0
let level = 0
while level < 12
  let check_time = 23u + 4u*level
  let level_error = 1e30
  let level_input = 1e30
  meas tran level_error find error at=$&check_time > /dev/null
  meas tran level_input find v(in) at=$&check_time > /dev/null
  if (level_error > 1e29) or (level_input > 1e29)
    echo Error: level $&level was not measured
    let broken = 1
    break
  end
  if level_error > 5m
    let misses = misses + 1
  end
  let error_mv = 1e3*level_error
  echo level $&level at $&level_input V: far end $&error_mv mV from the input
  let level = level + 1
end

* Report the misses
if broken = 0
  print misses
end

* Report the CPU time
rusage time
.endc

.end
