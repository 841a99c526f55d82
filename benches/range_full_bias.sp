Aniro at 1 kOhm with 0.5 V of bias
.include spice/aniro.spice
.param rsense=100k vbias_value=0.5 release=5u sleep=1
.include benches/aniro_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)

* 1 kOhm at 0.5 V, 500 uA of sensor current
* Longest step 4 ns, a 75th of the line's period there (0.33 us at tt), ample for a 5% row
alter rsensor = 1000
tran 4n 42u
wrdata r1k_500mv.txt v(osc)
destroy all

* 100 kOhm and 1 MOhm for the line
alter rsensor = 100e3
tran 80n 125u
wrdata r100k.txt v(osc)
destroy all

alter rsensor = 1e6
tran 0.8u 700u
wrdata r1m.txt v(osc)
destroy all
.endc
.end
