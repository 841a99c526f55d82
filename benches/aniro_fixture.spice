* Aniro bench fixture

* Gear with tight charge control: with trapezoidal steps and the default charge
* tolerance the switching charge of the steering pair came out differently from
* period to period, by up to 1.7 mV on CAP, and periods at 1 MOhm wandered by
* 0.07% in a deterministic run
.option method=gear chgtol=1e-16 trtol=1
*
* Longest step: a 250th of the period up to 1 MOhm, a thousandth above. With Gear and this
* charge control the steps near each trip are set by the truncation error below 1 MOhm: a 250th
* in place of a thousandth moved the periods of the linearity bench from 10 kOhm to 1 MOhm by at
* most 0.002% at tt, ss_cold and ff_hot on the drawn core. At 3 MOhm and above the comparators'
* slow trips need the finer bound: at ss_cold and ff_hot a 2 us bound at 3 MOhm put two
* successive periods 0.5% apart.

* supply through 1 Ohm
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground vssa 0 0

* references through 10 kOhm with 100 pF
vbias_source bias_source 0 {vbias_value}
rbias bias_source vbias 10k
cbias vbias vssa 100p
vhigh_source high_source 0 1.16
rhigh high_source vth_hi 10k
chigh vth_hi vssa 100p
vlow_source low_source 0 0.339
rlow low_source vth_lo 10k
clow vth_lo vssa 100p

* power-down released at {release} and raised again at {sleep}, 2 ns edges through 100 Ohm
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0 {sleep} 0 {sleep+2n} {vdd})
rpd pd_source pd 100

* sensor as R parallel 5 pF
rsensor sense vssa {rsense}
csensor sense vssa 5p

* macro and its output load
xdut vdda vssa sense vbias vth_hi vth_lo pd osc aniro
cload osc vssa 5f
