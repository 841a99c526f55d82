Aniro active current at 100 kOhm
.include spice/aniro.spice
.param rsense=100k vbias_value=0.5 release=5u sleep=1
.include benches/aniro_fixture.spice

.control
set num_threads=1
save v(osc) i(vsupply) v(sense)
* longest step a 250th of the period at 100 kOhm (fixture)
tran 80n 125u
set wr_singlescale
set wr_vecnames
wrdata active.txt v(osc) i(vsupply) v(sense)
.endc
.end
