Quiescent current

* The includes of the corner and the cell come first, from bench/iq.py.
* INCLUDES

* Feed the supply and the bias
vsup vdd 0 {vdd}
ibias vdd bias 1u

* Step the input through three levels
vsrc src 0 pwl(0 1.5 20u 1.5 20.02u {(vdd+1)/2} 40u {(vdd+1)/2} 40.02u {vdd-0.5} 60u {vdd-0.5})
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
* Run the transient
set num_threads=1
save i(vsup)
tran 20n 60u 0 20n

* The measures write to /dev/null, which keeps the log to the figures, and a
* failed measure still reports its error.
* Average the late supply current
let iq_low = 1e30
let iq_mid = 1e30
let iq_high = 1e30
meas tran iq_low avg i(vsup) from=16u to=20u > /dev/null
meas tran iq_mid avg i(vsup) from=36u to=40u > /dev/null
meas tran iq_high avg i(vsup) from=56u to=60u > /dev/null

* Report the worst level
if (iq_low > 1e29) or (iq_mid > 1e29) or (iq_high > 1e29)
  echo Error: a supply current average is missing
else
  let iq_low = -1e6*iq_low
  let iq_mid = -1e6*iq_mid
  let iq_high = -1e6*iq_high
  echo input at 1.5 V: $&iq_low uA
  echo input at mid range: $&iq_mid uA
  echo input at VDD-0.5 V: $&iq_high uA
  let iq_ua = iq_low
  if iq_mid > iq_ua
    let iq_ua = iq_mid
  end
  if iq_high > iq_ua
    let iq_ua = iq_high
  end
  print iq_ua
end

* Read the bias units at the end of each level, from bench/iq.py
* BIAS READINGS

* Report the CPU time
rusage time
.endc

.end
