Column buffer with its output forced

* The includes, the buffer and the runs come from bench/model.py.
* INCLUDES

* Feed the supply and the bias
vsup vdd 0 {vdd}
ibias vdd bias 1u

* Force the output and offset the input from it
vforce out 0 dc 3
vdiff in shifted dc 0
vshift shifted out dc 0

* Drive the trim pins
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* Place the unloaded buffer
* BUFFER

.control
set num_threads=1
save i(vforce) i(vsup) v(in) v(out) GATES
* RUNS
.endc

.end
