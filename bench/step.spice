Large-step settling

* Feed the supply and the bias
vsup vdd 0 {vdd}
ibias vdd bias 1u

* Step the input up and down
vsrc src 0 pwl(0 1.5 5u 1.5 5.02u {vdd-0.5} 17u {vdd-0.5} 17.02u 1.5 29u 1.5)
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
save v(in) v(far)
tran 5n 29u 0 5n
let error = abs(v(far) - v(in))

* The measures write to /dev/null, which keeps the log to the figures, and a
* failed measure still reports its error.
* Find the last band exit
let rise_exit = 1e30
let fall_exit = 1e30
meas tran rise_exit when error=5m cross=last from=5u to=17u > /dev/null
meas tran fall_exit when error=5m cross=last from=17u to=29u > /dev/null

* A last crossing is also found when the error leaves the band for good, so
* the end of each level is checked as well.
let rise_tail = 1e30
let fall_tail = 1e30
meas tran rise_tail max error from=16.5u to=17u > /dev/null
meas tran fall_tail max error from=28.5u to=29u > /dev/null

* Report both settling times and the worse of the two
let settle_us = -1
if (rise_exit > 1e29) or (rise_tail > 1e29)
  echo Error: the rising step was not measured
else
  if rise_tail > 5m
    let rise_tail = 1e3*rise_tail
    echo rising step: far end still $&rise_tail mV from the input after 12 us
  else
    let settle_rise_us = 1e6*(rise_exit - 5u)
    print settle_rise_us
    let settle_us = settle_rise_us
  end
end
if (fall_exit > 1e29) or (fall_tail > 1e29)
  echo Error: the falling step was not measured
else
  if fall_tail > 5m
    let fall_tail = 1e3*fall_tail
    echo falling step: far end still $&fall_tail mV from the input after 12 us
  else
    let settle_fall_us = 1e6*(fall_exit - 17u)
    print settle_fall_us
    if settle_us >= 0
      if settle_fall_us > settle_us
        let settle_us = settle_fall_us
      end
      print settle_us
    end
  end
end

* Report the CPU time
rusage time
.endc

.end
