Aniro period at 1 MOhm under mismatch
.include spice/aniro.spice
.param rsense=1meg vbias_value=0.5 release=5u sleep=1
.include benches/aniro_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)
* longest step a 250th of the period at 1 MOhm (fixture); the third edge after 55 us
* comes near 563 us at tt, and near 574 us in the slowest of the 30 samples
tran 0.8u 620u
wrdata spread.txt v(osc)
.endc
.end
