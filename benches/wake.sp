Aniro wake-up at 100 kOhm
.include spice/aniro.spice
.param rsense=100k vbias_value=0.5 release=5u sleep=1
.include benches/aniro_fixture.spice

.control
set num_threads=1
save v(osc)
* longest step a 250th of the period at 100 kOhm (fixture)
tran 80n 230u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(osc)
.endc
.end
