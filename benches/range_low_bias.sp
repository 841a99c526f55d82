Aniro at 33 MOhm with 50 mV of bias
.include spice/aniro.spice
.param rsense=100k vbias_value=0.5 release=5u sleep=1
.include benches/aniro_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)

* 100 kOhm and 1 MOhm at 0.5 V for the line
alter rsensor = 100e3
tran 80n 125u
wrdata r100k.txt v(osc)
destroy all

alter rsensor = 1e6
tran 0.8u 700u
wrdata r1m.txt v(osc)
destroy all

* 33 MOhm at 50 mV, 1.5 nA of sensor current and periods near 75 ms
* The ramp is ten times slower than at 33 MOhm and 0.5 V, so the longest step
* is ten times that run's 0.4 us
alter rsensor = 33e6
alter vbias_source dc = 0.05
tran 4u 240m
wrdata r33m_50mv.txt v(osc)
destroy all
.endc
.end
