Sensor bias headroom at 10 kOhm and 100 kOhm with 0.5 V bias, and 10 kOhm with 50 mV bias

.option method=gear

* supplies and power-down, released at 2 us
vsup sup 0 {vdd}
rsup sup vdda 1
vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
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

* case a: 10 kOhm, 0.5 V
vsup_a sup_a 0 {vdd}
rsup_a sup_a vdda_a 1
xbias_a vdda 0 pd nbias_a pbias_a bias_core
xsensor_a vdda_a 0 pd bias_high sense_a drain_a mg_a nbias_a pbias_a sensor_bias
xcore_a vdda 0 pd drain_a drain_a nin_a nin_a mg_a vth_hi vth_lo osc_a nbias_a pbias_a osc_core
vcap_a xcore_a.cap 0 0.75
rsensor_a sense_a 0 10k
csensor_a sense_a 0 5p

* case b: 100 kOhm, 0.5 V
vsup_b sup_b 0 {vdd}
rsup_b sup_b vdda_b 1
xbias_b vdda 0 pd nbias_b pbias_b bias_core
xsensor_b vdda_b 0 pd bias_high sense_b drain_b mg_b nbias_b pbias_b sensor_bias
xcore_b vdda 0 pd drain_b drain_b nin_b nin_b mg_b vth_hi vth_lo osc_b nbias_b pbias_b osc_core
vcap_b xcore_b.cap 0 0.75
rsensor_b sense_b 0 100k
csensor_b sense_b 0 5p

* case c: 10 kOhm, 50 mV
vsup_c sup_c 0 {vdd}
rsup_c sup_c vdda_c 1
xbias_c vdda 0 pd nbias_c pbias_c bias_core
xsensor_c vdda_c 0 pd bias_low sense_c drain_c mg_c nbias_c pbias_c sensor_bias
xcore_c vdda 0 pd drain_c drain_c nin_c nin_c mg_c vth_hi vth_lo osc_c nbias_c pbias_c osc_core
vcap_c xcore_c.cap 0 0.75
rsensor_c sense_c 0 10k
csensor_c sense_c 0 5p

.control
set num_threads=1
echo "headroom: transient, 40 us after release"
tran 10n 42u

* tail source is the copy under the supply switch
let error_a = v(sense_a) - v(bias_high)
let error_b = v(sense_b) - v(bias_high)
let error_c = v(sense_c) - v(bias_low)
let vsd_a = v(xsensor_a.supply_sw) - v(xsensor_a.tail)
let vsd_b = v(xsensor_b.supply_sw) - v(xsensor_b.tail)
let vsd_c = v(xsensor_c.supply_sw) - v(xsensor_c.tail)
foreach case a b c
  echo "headroom: case $case"
  let vds = v(drain_$case) - v(sense_$case)
  let error = error_$case
  let vsd = vsd_$case
  let iota = i(vsup_$case)
  meas tran error_avg avg error from=40u to=42u
  meas tran vds_avg avg vds from=40u to=42u
  meas tran vsd_avg avg vsd from=40u to=42u
  meas tran iota_avg avg iota from=40u to=42u
  let sense_error_mv = abs(error_avg) * 1000
  let ota_ua = -iota_avg * 1e6
  echo "sense_error_mv = $&sense_error_mv"
  echo "pass_vds_v = $&vds_avg"
  echo "tail_vsd_v = $&vsd_avg"
  echo "ota_ua = $&ota_ua"
end
.endc
.end
