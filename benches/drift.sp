Aniro period drift at 1 MOhm
.include spice/aniro.spice
.param rsense=1meg vbias_value=0.5 release=5u sleep=1
.include benches/aniro_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)

* run cold, at 27 C and hot
option temp = -20
* longest step a 250th of the period at 1 MOhm (fixture); the third edge after 55 us
* comes near 563 us at tt
tran 0.8u 620u
wrdata tm20.txt v(osc)
destroy all

option temp = 27
tran 0.8u 620u
wrdata t27.txt v(osc)
destroy all

option temp = 85
tran 0.8u 620u
wrdata t85.txt v(osc)
destroy all
.endc
.end
