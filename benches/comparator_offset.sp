Comparator input offsets under mismatch

* supply through 1 Ohm, power-down low
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground vssa 0 0
vpd pd 0 0

* references through 10 kOhm with 100 pF
vbias_source bias_source 0 0.5
rbias bias_source vbias 10k
cbias vbias vssa 100p
vhigh_source high_source 0 1.16
rhigh high_source vth_hi 10k
chigh vth_hi vssa 100p
vlow_source low_source 0 0.339
rlow low_source vth_lo 10k
clow vth_lo vssa 100p

* bias, sensor loop at 100 kOhm and the core
xbias vdda vssa pd nbias pbias bias_core
xsensor vdda vssa pd vbias sense drain mg nbias pbias sensor_bias
xcore vdda vssa pd drain drain nin nin mg vth_hi vth_lo osc nbias pbias osc_core
rsensor sense vssa 100k
csensor sense vssa 5p
cload osc vssa 20f

* ramp node held by a source, swept through each threshold
vcap xcore.cap vssa 0.75

.control
set num_threads=1

* Sweep coarsely over +-60 mV, then in 20 uV steps over +-1 mV around the
* coarse trip. Each output is found where it crosses half the supply, and
* each offset is trip minus threshold, printed before the next sweep makes a
* new plot.
echo "comparator_offset: upper threshold"
dc vcap 1.10 1.22 1m
let half = v(supply)[0] / 2
meas dc coarse_hi when v(xcore.hi)=half cross=1
let start = coarse_hi - 1m
let stop = coarse_hi + 1m
dc vcap $&start $&stop 20u
let half = v(supply)[0] / 2
meas dc trip_hi when v(xcore.hi)=half cross=1
meas dc vth_hi_at_trip find v(vth_hi) at=trip_hi
let offset_hi_mv = (trip_hi - vth_hi_at_trip) * 1000
print offset_hi_mv

echo "comparator_offset: lower threshold"
dc vcap 0.279 0.399 1m
let half = v(supply)[0] / 2
meas dc coarse_lo when v(xcore.lo)=half cross=1
let start = coarse_lo - 1m
let stop = coarse_lo + 1m
dc vcap $&start $&stop 20u
let half = v(supply)[0] / 2
meas dc trip_lo when v(xcore.lo)=half cross=1
meas dc vth_lo_at_trip find v(vth_lo) at=trip_lo
let offset_lo_mv = (trip_lo - vth_lo_at_trip) * 1000
print offset_lo_mv
.endc
.end
