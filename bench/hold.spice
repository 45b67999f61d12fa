Hold ripple and limit cycle

* The includes of the corner and the cell come first, from bench/hold.py.
* INCLUDES

* Feed the supply
vsup vdd 0 {vdd}

* Step the input through its source resistance
* bench/hold.py writes the sequence of steps here.
* SOURCE
ibias vdd bias 1u
rsrc src in 1k
xbuffer vdd 0 bias in out 0 0 0 0 0 vdd colbuf
vprobe out load 0

* Load the output
* bench/hold.py writes either 10 pF or the column line here.
* LOAD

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

* Alter the buffer's devices
* bench/hold_narrow.py writes the lines that close the zone here, and
* bench/hold.py leaves the buffer as drawn.
* EDGE DEVICES

save v(in) v(out) i(vprobe)
* TRAN

* Write the waveforms for bench/hold.py
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(in) v(out) i(vprobe)

* Report the CPU time
rusage time
.endc

.end
