Trim DAC transfer, one run of codes

* The includes and the run of codes come first, from bench/trimdac.py.
* INCLUDES
* SEGMENT

* Pass the supply to the control block
.csparam supply={vdd}

* Feed the supply and the bias
vsup vdd 0 {vdd}
ibias vdd bias 1u

* Force the output at mid range
vforce out 0 {(vdd+1)/2}

* Offset the input from the output
vmid mid 0 {(vdd+1)/2}
vshift shifted mid 0
vdiff src shifted 0
rsrc src in 1k

* Drive the trim pins
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* Place the unloaded buffer
xbuf vdd 0 bias in out t0 t1 t2 t3 t4 t5 colbuf

.control
* Run on one thread
set num_threads=1
save i(vforce)

* Create every loop variable before the first analysis, so that it lives in
* the constant plot and survives each sweep.
let sink = vector(64)
let source = vector(64)
let centre = vector(64)
let sink_guess = start_guess
let source_guess = start_guess
let last_step = 0.9m
let broken = 0
let wide = 1
let order = 0
let code = first_code
let neighbour = first_code
let level = 0
let middle = 0
let measured = 0
let hit = 0
let far_sink = 0
let far_source = 0

* Each DC point costs a full operating point in HSPICE compatibility mode,
* so every edge is swept only 0.3 mV either side of its prediction. The
* measures write to /dev/null, which keeps the log to the figures, and a
* failed measure still reports its error.
* Walk from the first code in its direction
while order < code_count
  let code = first_code + direction*order
  let neighbour = code - direction

  * Predict the edges from the last step
  if order > 0
    let sink_guess = sink[neighbour] + (code - neighbour)*last_step
    let source_guess = source[neighbour] + (code - neighbour)*last_step
  end

  * Set the trim code
  let level = supply*(code - 2*floor(code/2))
  alter vt0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vt3 dc = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alter vt4 dc = $&level
  let level = supply*(floor(code/32) - 2*floor(code/64))
  alter vt5 dc = $&level

  let measured = 0
  while measured = 0
    * Locate both edges coarsely
    if wide = 1
      let middle = (sink_guess + source_guess)/2
      alter vshift dc = $&middle
      dc vdiff -8m 8m 0.25m
      let current = i(vforce)
      let last = length(current) - 1

      * Widen the search once
      * A bit of the wrong weight moves every code that uses it by several
      * steps. The sweep then covers 40 mV either side, so that the row
      * measures those steps instead of stopping.
      if (current[0] > -1u) or (current[last] < 1u)
        destroy all
        dc vdiff -40m 40m 1m
        let current = i(vforce)
        let last = length(current) - 1
        if (current[0] > -1u) or (current[last] < 1u)
          echo Error: code $&code has no dead zone within 40 mV of its guess
          let broken = 1
          break
        end
        let far_sink = 1e30
        let far_source = 1e30
        meas dc far_sink when i(vforce)=-1u cross=1 > /dev/null
        meas dc far_source when i(vforce)=1u cross=1 > /dev/null
        if (far_sink > 1e29) or (far_source > 1e29)
          echo Error: code $&code far edges were not measured
          let broken = 1
          break
        end
        let middle = middle + (far_sink + far_source)/2
        destroy all
        alter vshift dc = $&middle
        dc vdiff -8m 8m 0.25m
        let current = i(vforce)
        let last = length(current) - 1
        if (current[0] > -1u) or (current[last] < 1u)
          echo Error: code $&code has no dead zone within 8 mV of its far edges
          let broken = 1
          break
        end
      end
      let coarse_sink = 1e30
      let coarse_source = 1e30
      meas dc coarse_sink when i(vforce)=-1u cross=1 > /dev/null
      meas dc coarse_source when i(vforce)=1u cross=1 > /dev/null
      if (coarse_sink > 1e29) or (coarse_source > 1e29)
        echo Error: code $&code coarse edges were not measured
        let broken = 1
        break
      end
      let sink_guess = middle + coarse_sink
      let source_guess = middle + coarse_source
    end

    * Sweep around the sink edge
    let hit = 0
    alter vshift dc = $&sink_guess
    dc vdiff -0.3m 0.3m 0.1m
    let current = i(vforce)
    let last = length(current) - 1
    if (current[0] < -1u) and (current[last] > -1u)
      let fine = 1e30
      meas dc fine when i(vforce)=-1u cross=1 > /dev/null
      if fine < 1e29
        let sink[code] = sink_guess + fine
        let hit = hit + 1
      end
    end

    * Sweep around the source edge
    alter vshift dc = $&source_guess
    dc vdiff -0.3m 0.3m 0.1m
    let current = i(vforce)
    let last = length(current) - 1
    if (current[0] < 1u) and (current[last] > 1u)
      let fine = 1e30
      meas dc fine when i(vforce)=1u cross=1 > /dev/null
      if fine < 1e29
        let source[code] = source_guess + fine
        let hit = hit + 1
      end
    end
    destroy all

    if hit = 2
      let measured = 1
    else
      if wide = 1
        echo Error: code $&code edges lie outside the sweeps around the coarse edges
        let broken = 1
        break
      end
      let wide = 1
    end
  end
  if broken = 1
    break
  end
  let wide = 0

  * Record the centre
  let centre[code] = (sink[code] + source[code])/2
  if order > 0
    let last_step = (centre[code] - centre[neighbour])/(code - neighbour)
  end
  let sink_mv = 1e3*sink[code]
  let source_mv = 1e3*source[code]
  echo code $&code: edges $&sink_mv mV and $&source_mv mV
  let order = order + 1
end

* Report a run that stopped
if broken = 1
  echo Error: the run of codes from $&first_code stopped at code $&code
end

* Report the CPU time
rusage time
.endc

.end
