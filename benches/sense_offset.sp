Sensor bias offset at 1 MOhm and 0.5 V

* One run is one mismatch sample; the sample's seed and mismatch models come with the run.
.option method=gear

vsup sup 0 {vdd}
rsup sup vdda 1
vpd pd_src 0 0
rpd pd_src pd 100

* references through 10 kOhm with 100 pF
vbias_source bias_source 0 0.5
rbias bias_source vbias 10k
cbias vbias 0 100p
vhigh_source high_source 0 1.16
rhigh high_source vth_hi 10k
chigh vth_hi 0 100p
vlow_source low_source 0 0.339
rlow low_source vth_lo 10k
clow vth_lo 0 100p

* sensor loop with its bias and mirror, the ramp node held mid-window
xbias vdda 0 pd nbias pbias bias_core
xsensor vdda 0 pd vbias sense drain mg nbias pbias sensor_bias
xcore vdda 0 pd drain drain nin nin mg vth_hi vth_lo osc nbias pbias osc_core
vcap xcore.cap 0 0.75
rsensor sense 0 1meg
csensor sense 0 5p

.control
set num_threads=1
echo "sense_offset: transient from the operating point"
tran 100n 50u
let error = v(sense) - v(vbias)
meas tran error_avg avg error from=40u to=50u
let sense_offset_mv = error_avg * 1000
echo "sense_offset_mv = $&sense_offset_mv"
.endc
.end
