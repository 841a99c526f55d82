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

* ramp node driven by a source: a slow rise through each threshold, 25 uV/us over
* +-30 mV, after 20 us at the start of the window
vcap xcore.cap vssa pwl(0 1.13 20u 1.13 2.42m 1.19 2.44m 0.309 2.46m 0.309 4.86m 0.369)

.control
set num_threads=1

* A DC sweep found each point only by gmin stepping (about 0.9 s a point),
* because the latch on the comparator outputs holds Newton's method off. A
* slow transient ramp finds the same trip: at 25 uV/us the comparator's delay
* moves it by about 20 uV, which agrees with a 20 uV DC sweep of the same
* sample within 21 uV. Each output is found where it crosses half the
* supply, and each offset is the ramp at the trip minus the threshold there.
echo "comparator_offset: slow ramps through both thresholds"
tran 2u 4.86m
let half = v(supply)[0] / 2
meas tran trip_hi when v(xcore.hi)=half cross=1 from=20u to=2.42m
meas tran cap_hi find v(xcore.cap) at=trip_hi
meas tran vth_hi_at_trip find v(vth_hi) at=trip_hi
let offset_hi_mv = (cap_hi - vth_hi_at_trip) * 1000
print offset_hi_mv
meas tran trip_lo when v(xcore.lo)=half cross=1 from=2.46m to=4.86m
meas tran cap_lo find v(xcore.cap) at=trip_lo
meas tran vth_lo_at_trip find v(vth_lo) at=trip_lo
let offset_lo_mv = (cap_lo - vth_lo_at_trip) * 1000
print offset_lo_mv
.endc
.end
