Aniro linearity from 10 kOhm to 10 MOhm
.include spice/aniro.spice
.param rsense=100k vbias_value=0.5 release=5u sleep=1
.include benches/aniro_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)

* Run 30 us past release, then three falling edges. Periods at 10 kOhm settle
* within 0.01% 10 us after release on the drawn core at tt and ss_cold. The
* estimate is the typical schematic's period, and the drawn core at ss_cold runs
* about 28% slower, so the run lasts 4.2 estimated periods past 40 us.
* Longest step: a 250th of the period up to 1 MOhm, a thousandth above (fixture).
foreach resistance 10000 30000 100000 300000 1000000 3000000 10000000
  alter rsensor = $resistance
  let period = 0.197e-9 * $resistance
  let stop = 40e-6 + 4.2 * period
  let step = period / 250
  if $resistance gt 1000000
    let step = period / 1000
  end
  tran $&step $&stop
  wrdata r{$resistance}.txt v(osc)
  destroy all
end
.endc
.end
