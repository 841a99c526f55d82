Aniro start-up at 100 kOhm after a supply ramp with PD low
* Gear with tight charge control: with trapezoidal steps and the default charge
* tolerance the switching charge of the steering pair came out differently from
* period to period, by up to 1.7 mV on CAP, and periods at 1 MOhm wandered by
* 0.07% in a deterministic run
.option method=gear chgtol=1e-16 trtol=1
.include spice/aniro.spice

* supply through 1 Ohm, rising from 0 to VDD over 100 us; PD is low throughout
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vdda 1
vground vssa 0 0
vpd pd_source 0 0
rpd pd_source pd 100

* references through 10 kOhm with 100 pF, present from the start
vbias_source bias_source 0 0.5
rbias bias_source vbias 10k
cbias vbias vssa 100p
vhigh_source high_source 0 1.16
rhigh high_source vth_hi 10k
chigh vth_hi vssa 100p
vlow_source low_source 0 0.339
rlow low_source vth_lo 10k
clow vth_lo vssa 100p

* sensor as R parallel 5 pF
rsensor sense vssa 100k
csensor sense vssa 5p

* macro and its output load
xdut vdda vssa sense vbias vth_hi vth_lo pd osc aniro
cload osc vssa 5f

.control
set num_threads=1
save v(osc)
* longest step a 250th of the period at 100 kOhm, the rule of the macro fixture
tran 80n 330u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(osc)
.endc
.end
