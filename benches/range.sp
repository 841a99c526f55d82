Aniro range ends at 1 kOhm and 33 MOhm
.include spice/aniro.spice
.param rsense=100k vbias_value=0.5 release=5u sleep=1
.include benches/aniro_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)

* Longest step: a 250th of the period up to 1 MOhm (fixture); 33 MOhm below

* 1 kOhm at 50 mV
* Periods here settle slowest, within 0.015% 25 us after release at ff_hot.
alter rsensor = 1000
alter vbias_source dc = 0.05
tran 8n 50u
wrdata r1k_50mv.txt v(osc)
destroy all

* 100 kOhm and 1 MOhm at 0.5 V
alter vbias_source dc = 0.5
alter rsensor = 100e3
tran 80n 125u
wrdata r100k.txt v(osc)
destroy all

alter rsensor = 1e6
tran 0.8u 700u
wrdata r1m.txt v(osc)
destroy all

* 33 MOhm, the longest run of the project
alter rsensor = 33e6
* At 2.5 mV/ms the trip needs a finer step; with 7 us the periods at ss_cold
* differed by 0.11%
tran 0.4u 20.9m
wrdata r33m.txt v(osc)
destroy all
.endc
.end
