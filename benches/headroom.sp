Sensor bias headroom and SENSE accuracy over the operating range

.option method=gear

* Every case starts from its operating point with PD low. A release from power-down
* takes up to a millisecond to settle at 33 MOhm, which the wake bench covers at 100 kOhm.
vsup sup 0 {vdd}
rsup sup vdda 1
vpd pd_src 0 0
rpd pd_src pd 100

* references through 10 kOhm with 100 pF
vbias_high bias_high_src 0 0.5
rbias_high bias_high_src bias_high 10k
cbias_high bias_high 0 100p
vbias_low bias_low_src 0 0.05
rbias_low bias_low_src bias_low 10k
cbias_low bias_low 0 100p

* thresholds through 10 kOhm with 100 pF, and the ramp node held mid-window
vhigh_source high_source 0 1.16
rhigh high_source vth_hi 10k
chigh vth_hi 0 100p
vlow_source low_source 0 0.339
rlow low_source vth_lo 10k
clow vth_lo 0 100p

* case p1k50: 1 kOhm at 50 mV
vsup_p1k50 sup_p1k50 0 {vdd}
rsup_p1k50 sup_p1k50 vdda_p1k50 1
xbias_p1k50 vdda 0 pd nbias_p1k50 pbias_p1k50 bias_core
xsensor_p1k50 vdda_p1k50 0 pd bias_low sense_p1k50 drain_p1k50 mg_p1k50 nbias_p1k50 pbias_p1k50 sensor_bias
xcore_p1k50 vdda 0 pd drain_p1k50 drain_p1k50 nin_p1k50 nin_p1k50 mg_p1k50 vth_hi vth_lo osc_p1k50 nbias_p1k50 pbias_p1k50 osc_core
vcap_p1k50 xcore_p1k50.cap 0 0.75
rsensor_p1k50 sense_p1k50 0 1k
csensor_p1k50 sense_p1k50 0 5p

* case p10k: 10 kOhm at 0.5 V
vsup_p10k sup_p10k 0 {vdd}
rsup_p10k sup_p10k vdda_p10k 1
xbias_p10k vdda 0 pd nbias_p10k pbias_p10k bias_core
xsensor_p10k vdda_p10k 0 pd bias_high sense_p10k drain_p10k mg_p10k nbias_p10k pbias_p10k sensor_bias
xcore_p10k vdda 0 pd drain_p10k drain_p10k nin_p10k nin_p10k mg_p10k vth_hi vth_lo osc_p10k nbias_p10k pbias_p10k osc_core
vcap_p10k xcore_p10k.cap 0 0.75
rsensor_p10k sense_p10k 0 10k
csensor_p10k sense_p10k 0 5p

* case p10k50: 10 kOhm at 50 mV
vsup_p10k50 sup_p10k50 0 {vdd}
rsup_p10k50 sup_p10k50 vdda_p10k50 1
xbias_p10k50 vdda 0 pd nbias_p10k50 pbias_p10k50 bias_core
xsensor_p10k50 vdda_p10k50 0 pd bias_low sense_p10k50 drain_p10k50 mg_p10k50 nbias_p10k50 pbias_p10k50 sensor_bias
xcore_p10k50 vdda 0 pd drain_p10k50 drain_p10k50 nin_p10k50 nin_p10k50 mg_p10k50 vth_hi vth_lo osc_p10k50 nbias_p10k50 pbias_p10k50 osc_core
vcap_p10k50 xcore_p10k50.cap 0 0.75
rsensor_p10k50 sense_p10k50 0 10k
csensor_p10k50 sense_p10k50 0 5p

* case p100k: 100 kOhm at 0.5 V
vsup_p100k sup_p100k 0 {vdd}
rsup_p100k sup_p100k vdda_p100k 1
xbias_p100k vdda 0 pd nbias_p100k pbias_p100k bias_core
xsensor_p100k vdda_p100k 0 pd bias_high sense_p100k drain_p100k mg_p100k nbias_p100k pbias_p100k sensor_bias
xcore_p100k vdda 0 pd drain_p100k drain_p100k nin_p100k nin_p100k mg_p100k vth_hi vth_lo osc_p100k nbias_p100k pbias_p100k osc_core
vcap_p100k xcore_p100k.cap 0 0.75
rsensor_p100k sense_p100k 0 100k
csensor_p100k sense_p100k 0 5p

* case p100k50: 100 kOhm at 50 mV
vsup_p100k50 sup_p100k50 0 {vdd}
rsup_p100k50 sup_p100k50 vdda_p100k50 1
xbias_p100k50 vdda 0 pd nbias_p100k50 pbias_p100k50 bias_core
xsensor_p100k50 vdda_p100k50 0 pd bias_low sense_p100k50 drain_p100k50 mg_p100k50 nbias_p100k50 pbias_p100k50 sensor_bias
xcore_p100k50 vdda 0 pd drain_p100k50 drain_p100k50 nin_p100k50 nin_p100k50 mg_p100k50 vth_hi vth_lo osc_p100k50 nbias_p100k50 pbias_p100k50 osc_core
vcap_p100k50 xcore_p100k50.cap 0 0.75
rsensor_p100k50 sense_p100k50 0 100k
csensor_p100k50 sense_p100k50 0 5p

* case p1m: 1 MOhm at 0.5 V
vsup_p1m sup_p1m 0 {vdd}
rsup_p1m sup_p1m vdda_p1m 1
xbias_p1m vdda 0 pd nbias_p1m pbias_p1m bias_core
xsensor_p1m vdda_p1m 0 pd bias_high sense_p1m drain_p1m mg_p1m nbias_p1m pbias_p1m sensor_bias
xcore_p1m vdda 0 pd drain_p1m drain_p1m nin_p1m nin_p1m mg_p1m vth_hi vth_lo osc_p1m nbias_p1m pbias_p1m osc_core
vcap_p1m xcore_p1m.cap 0 0.75
rsensor_p1m sense_p1m 0 1meg
csensor_p1m sense_p1m 0 5p

* case p1m50: 1 MOhm at 50 mV
vsup_p1m50 sup_p1m50 0 {vdd}
rsup_p1m50 sup_p1m50 vdda_p1m50 1
xbias_p1m50 vdda 0 pd nbias_p1m50 pbias_p1m50 bias_core
xsensor_p1m50 vdda_p1m50 0 pd bias_low sense_p1m50 drain_p1m50 mg_p1m50 nbias_p1m50 pbias_p1m50 sensor_bias
xcore_p1m50 vdda 0 pd drain_p1m50 drain_p1m50 nin_p1m50 nin_p1m50 mg_p1m50 vth_hi vth_lo osc_p1m50 nbias_p1m50 pbias_p1m50 osc_core
vcap_p1m50 xcore_p1m50.cap 0 0.75
rsensor_p1m50 sense_p1m50 0 1meg
csensor_p1m50 sense_p1m50 0 5p

* case p10m: 10 MOhm at 0.5 V
vsup_p10m sup_p10m 0 {vdd}
rsup_p10m sup_p10m vdda_p10m 1
xbias_p10m vdda 0 pd nbias_p10m pbias_p10m bias_core
xsensor_p10m vdda_p10m 0 pd bias_high sense_p10m drain_p10m mg_p10m nbias_p10m pbias_p10m sensor_bias
xcore_p10m vdda 0 pd drain_p10m drain_p10m nin_p10m nin_p10m mg_p10m vth_hi vth_lo osc_p10m nbias_p10m pbias_p10m osc_core
vcap_p10m xcore_p10m.cap 0 0.75
rsensor_p10m sense_p10m 0 10meg
csensor_p10m sense_p10m 0 5p

* case p10m50: 10 MOhm at 50 mV
vsup_p10m50 sup_p10m50 0 {vdd}
rsup_p10m50 sup_p10m50 vdda_p10m50 1
xbias_p10m50 vdda 0 pd nbias_p10m50 pbias_p10m50 bias_core
xsensor_p10m50 vdda_p10m50 0 pd bias_low sense_p10m50 drain_p10m50 mg_p10m50 nbias_p10m50 pbias_p10m50 sensor_bias
xcore_p10m50 vdda 0 pd drain_p10m50 drain_p10m50 nin_p10m50 nin_p10m50 mg_p10m50 vth_hi vth_lo osc_p10m50 nbias_p10m50 pbias_p10m50 osc_core
vcap_p10m50 xcore_p10m50.cap 0 0.75
rsensor_p10m50 sense_p10m50 0 10meg
csensor_p10m50 sense_p10m50 0 5p

* case p33m: 33 MOhm at 0.5 V
vsup_p33m sup_p33m 0 {vdd}
rsup_p33m sup_p33m vdda_p33m 1
xbias_p33m vdda 0 pd nbias_p33m pbias_p33m bias_core
xsensor_p33m vdda_p33m 0 pd bias_high sense_p33m drain_p33m mg_p33m nbias_p33m pbias_p33m sensor_bias
xcore_p33m vdda 0 pd drain_p33m drain_p33m nin_p33m nin_p33m mg_p33m vth_hi vth_lo osc_p33m nbias_p33m pbias_p33m osc_core
vcap_p33m xcore_p33m.cap 0 0.75
rsensor_p33m sense_p33m 0 33meg
csensor_p33m sense_p33m 0 5p

* case p33m50: 33 MOhm at 50 mV
vsup_p33m50 sup_p33m50 0 {vdd}
rsup_p33m50 sup_p33m50 vdda_p33m50 1
xbias_p33m50 vdda 0 pd nbias_p33m50 pbias_p33m50 bias_core
xsensor_p33m50 vdda_p33m50 0 pd bias_low sense_p33m50 drain_p33m50 mg_p33m50 nbias_p33m50 pbias_p33m50 sensor_bias
xcore_p33m50 vdda 0 pd drain_p33m50 drain_p33m50 nin_p33m50 nin_p33m50 mg_p33m50 vth_hi vth_lo osc_p33m50 nbias_p33m50 pbias_p33m50 osc_core
vcap_p33m50 xcore_p33m50.cap 0 0.75
rsensor_p33m50 sense_p33m50 0 33meg
csensor_p33m50 sense_p33m50 0 5p

.control
set num_threads=1
echo "headroom: transient from the operating point"
* Averages from 40 to 50 us read within 0.4 nV of those from 80 to 100 us in all eleven
* cases at tt on the drawn core.
tran 100n 50u

* reference of each case
foreach case p1k50 p10k50 p100k50 p1m50 p10m50 p33m50
  let ref_$case = v(bias_low)
end
foreach case p10k p100k p1m p10m p33m
  let ref_$case = v(bias_high)
end

foreach case p1k50 p10k p10k50 p100k p100k50 p1m p1m50 p10m p10m50 p33m p33m50
  echo "headroom: case $case"
  let error = v(sense_$case) - ref_$case

  * tail source is the stack under the supply switch
  let vds = v(drain_$case) - v(sense_$case)
  let vsd = v(xsensor_{$case}.supply_sw) - v(xsensor_{$case}.tail)
  let iota = i(vsup_$case)
  meas tran error_avg avg error from=40u to=50u
  meas tran vds_avg avg vds from=40u to=50u
  meas tran vsd_avg avg vsd from=40u to=50u
  meas tran iota_avg avg iota from=40u to=50u
  let sense_error_mv = abs(error_avg) * 1000
  let ota_ua = -iota_avg * 1e6
  echo "sense_error_mv = $&sense_error_mv"
  echo "pass_vds_v = $&vds_avg"
  echo "tail_vsd_v = $&vsd_avg"
  echo "ota_ua = $&ota_ua"
end
.endc
.end
