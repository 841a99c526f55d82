Aniro linearity from 10 kOhm to 10 MOhm
.include spice/aniro.spice
.param rsense=100k vbias_value=0.5 release=5u sleep=1
.include benches/aniro_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)

* run 50 us past release, then three falling edges. The estimate is the typical
* schematic's period; the drawn core at ss_cold runs about 28% slower, so the run
* lasts 4.2 estimated periods past 60 us.
* Slow ramps take finer steps, because the comparator trip is placed only to
* within a step and the periods must repeat within 0.05%.
foreach resistance 10000 30000 100000 300000 1000000 3000000 10000000
  alter rsensor = $resistance
  let period = 0.197e-9 * $resistance
  let stop = 60e-6 + 4.2 * period
  let divisions = 4000
  if $resistance gt 200000
    let divisions = 16000
  end
  let step = period / divisions
  tran $&step $&stop
  wrdata r{$resistance}.txt v(osc)
  destroy all
end
.endc
.end
