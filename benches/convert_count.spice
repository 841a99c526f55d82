* Aniro conversion count check

.csparam nominal_period={0.197n * rsense}
.csparam settle_periods={settle_periods}

.control
set num_threads=1
save osc done fault half c31 c30 c29 c28 c27 c26 c25 c24 c23 c22 c21 c20 c19 c18
+ c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
* Stop when DONE rises, or at 400 us, then run settle_periods estimated periods
* more for the settled check (none where the bench does not use it)
stop when v(done) > 0.5
tran 0.1u 400u
if v(done)[length(time) - 1] gt 0.5
  if settle_periods gt 0
    let tsettled = time[length(time) - 1] + settle_periods * nominal_period + 1u
    delete all
    stop when time > $&tsettled
    resume
  end
end

* Read FAULT and COUNT at the end of the run
let last = length(time) - 1
let fault_end = v(fault)[last]
let count = 0
let bit = 31
while bit ge 0
  let level = v(c$&bit)[last]
  let count = 2 * count + (level gt 0.5)
  let bit = bit - 1
end

* Find DONE
* A failed measure keeps the value set before it, so -1 marks a miss.
let threshold = v(half)[0]
let tdone = -1
let tlast = -1
let tfirst = -1
let tprevious = -1
meas tran tdone when v(done)=0.5 rise=1

* Find the last counted falling edge, the last one before DONE
if tdone gt 0
  meas tran tlast when v(osc)=$&threshold fall=last to=$&tdone
end

* Number the falling edges up to it
if tlast gt 0
  let edge = 0
  let tedge = 0
  while (tedge lt tlast - 1n) and (edge lt 1000)
    let edge = edge + 1
    meas tran tedge when v(osc)=$&threshold fall=$&edge
  end
  let first = edge - 4
  let previous = edge - 1
  if first ge 1
    meas tran tfirst when v(osc)=$&threshold fall=$&first
    meas tran tprevious when v(osc)=$&threshold fall=$&previous
  end
end

* Report only a complete conversion without FAULT
if tdone lt 0
  echo DONE never rose, and no figure is printed
else
  if fault_end gt 0.5
    echo FAULT is set, and no figure is printed
  else
    if tfirst lt 0
      echo the counted edges were not found, and no figure is printed
    else
      let period_us = (tlast - tprevious) * 1e6
      let count_error = abs(count - (tlast - tfirst) * 16e6)
      echo count = $&count
      echo period_us = $&period_us
      echo count_error = $&count_error

      * Compare COUNT with two settled periods after DONE
      if settle_periods gt 0
        meas tran tafter when v(osc)=$&threshold fall=1 td=$&tdone
        meas tran tlater when v(osc)=$&threshold fall=3 td=$&tdone
        let settled_period = (tlater - tafter) / 2
        let settled_error = abs(count - 4 * settled_period * 16e6)
        let settled_period_us = settled_period * 1e6
        echo settled_period_us = $&settled_period_us
        echo settled_error = $&settled_error
      end
    end
  end
end
.endc
