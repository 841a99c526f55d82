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
* The longest step is a thousandth of a period. With Gear and tight charge
* control, the steps near each trip are set by the truncation error, not by
* this bound: at tt on the drawn core, a thousandth in place of the four and
* sixteen thousandths used before moved the periods of the linearity bench at
* 10 kOhm, 300 kOhm and 10 MOhm by at most 0.0008%.
foreach resistance 10000 30000 100000 300000 1000000 3000000 10000000
  alter rsensor = $resistance
  let period = 0.197e-9 * $resistance
  let stop = 40e-6 + 4.2 * period
  let step = period / 1000
  tran $&step $&stop
  wrdata r{$resistance}.txt v(osc)
  destroy all
end
.endc
.end
