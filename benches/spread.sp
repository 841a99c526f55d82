Aniro period at 1 MOhm under mismatch
.include spice/aniro.spice
.param rsense=1meg vbias_value=0.5 release=5u sleep=1
.include benches/aniro_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)
* longest step about a thousandth of the period at 1 MOhm
tran 200n 700u
wrdata spread.txt v(osc)
.endc
.end
