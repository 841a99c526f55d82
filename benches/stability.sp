Sensor bias loop and mirror loops at the six sensor points and 33 MOhm at 50 mV

* The sensor loop closes inside sensor_bias (OTA input and pass source share SENSE),
* so no probe can be inserted there. The OTA inputs are gates and SENSE is fed back at
* unity gain, so its return ratio follows from the closed-loop response to VBIAS as
* T = H / (1 - H), exact up to the OTA's common-mode gain.
* The two mirror loops close at this level instead (DRAIN to DRAIN_SENSE, NIN to
* NIN_SENSE), where each gets a Tian probe: a series voltage source and a shunt
* current source, run one at a time.

.param bias_ac=1 drain_v=0 drain_i=0 nin_v=0 nin_i=0

vsup sup 0 {vdd}
rsup sup vdda 1
vpd pd 0 0

* thresholds through 10 kOhm with 100 pF, and the ramp node held mid-window
vhigh_source high_source 0 1.16
rhigh high_source vth_hi 10k
chigh vth_hi 0 100p
vlow_source low_source 0 0.339
rlow low_source vth_lo 10k
clow vth_lo 0 100p

* point p1k: 1k Ohm at 0.05 V
vref_p1k ref_p1k 0 dc 0.05 ac {bias_ac}
rref_p1k ref_p1k bias_p1k 10k
cref_p1k bias_p1k 0 100p
xbias_p1k vdda 0 pd nbias_p1k pbias_p1k bias_core
xsensor_p1k vdda 0 pd bias_p1k sense_p1k drain_p1k mg_p1k nbias_p1k pbias_p1k sensor_bias
xcore_p1k vdda 0 pd drain_p1k dsense_p1k nin_p1k nsense_p1k mg_p1k vth_hi vth_lo osc_p1k nbias_p1k pbias_p1k osc_core
vdrain_p1k drain_p1k dsense_p1k dc 0 ac {drain_v}
idrain_p1k 0 drain_p1k dc 0 ac {drain_i}
vnin_p1k nin_p1k nsense_p1k dc 0 ac {nin_v}
inin_p1k 0 nin_p1k dc 0 ac {nin_i}
vcap_p1k xcore_p1k.cap 0 0.75
rsensor_p1k sense_p1k 0 1k
csensor_p1k sense_p1k 0 5p

* point p10k: 10k Ohm at 0.5 V
vref_p10k ref_p10k 0 dc 0.5 ac {bias_ac}
rref_p10k ref_p10k bias_p10k 10k
cref_p10k bias_p10k 0 100p
xbias_p10k vdda 0 pd nbias_p10k pbias_p10k bias_core
xsensor_p10k vdda 0 pd bias_p10k sense_p10k drain_p10k mg_p10k nbias_p10k pbias_p10k sensor_bias
xcore_p10k vdda 0 pd drain_p10k dsense_p10k nin_p10k nsense_p10k mg_p10k vth_hi vth_lo osc_p10k nbias_p10k pbias_p10k osc_core
vdrain_p10k drain_p10k dsense_p10k dc 0 ac {drain_v}
idrain_p10k 0 drain_p10k dc 0 ac {drain_i}
vnin_p10k nin_p10k nsense_p10k dc 0 ac {nin_v}
inin_p10k 0 nin_p10k dc 0 ac {nin_i}
vcap_p10k xcore_p10k.cap 0 0.75
rsensor_p10k sense_p10k 0 10k
csensor_p10k sense_p10k 0 5p

* point p100k: 100k Ohm at 0.5 V
vref_p100k ref_p100k 0 dc 0.5 ac {bias_ac}
rref_p100k ref_p100k bias_p100k 10k
cref_p100k bias_p100k 0 100p
xbias_p100k vdda 0 pd nbias_p100k pbias_p100k bias_core
xsensor_p100k vdda 0 pd bias_p100k sense_p100k drain_p100k mg_p100k nbias_p100k pbias_p100k sensor_bias
xcore_p100k vdda 0 pd drain_p100k dsense_p100k nin_p100k nsense_p100k mg_p100k vth_hi vth_lo osc_p100k nbias_p100k pbias_p100k osc_core
vdrain_p100k drain_p100k dsense_p100k dc 0 ac {drain_v}
idrain_p100k 0 drain_p100k dc 0 ac {drain_i}
vnin_p100k nin_p100k nsense_p100k dc 0 ac {nin_v}
inin_p100k 0 nin_p100k dc 0 ac {nin_i}
vcap_p100k xcore_p100k.cap 0 0.75
rsensor_p100k sense_p100k 0 100k
csensor_p100k sense_p100k 0 5p

* point p1m: 1meg Ohm at 0.5 V
vref_p1m ref_p1m 0 dc 0.5 ac {bias_ac}
rref_p1m ref_p1m bias_p1m 10k
cref_p1m bias_p1m 0 100p
xbias_p1m vdda 0 pd nbias_p1m pbias_p1m bias_core
xsensor_p1m vdda 0 pd bias_p1m sense_p1m drain_p1m mg_p1m nbias_p1m pbias_p1m sensor_bias
xcore_p1m vdda 0 pd drain_p1m dsense_p1m nin_p1m nsense_p1m mg_p1m vth_hi vth_lo osc_p1m nbias_p1m pbias_p1m osc_core
vdrain_p1m drain_p1m dsense_p1m dc 0 ac {drain_v}
idrain_p1m 0 drain_p1m dc 0 ac {drain_i}
vnin_p1m nin_p1m nsense_p1m dc 0 ac {nin_v}
inin_p1m 0 nin_p1m dc 0 ac {nin_i}
vcap_p1m xcore_p1m.cap 0 0.75
rsensor_p1m sense_p1m 0 1meg
csensor_p1m sense_p1m 0 5p

* point p10m: 10meg Ohm at 0.5 V
vref_p10m ref_p10m 0 dc 0.5 ac {bias_ac}
rref_p10m ref_p10m bias_p10m 10k
cref_p10m bias_p10m 0 100p
xbias_p10m vdda 0 pd nbias_p10m pbias_p10m bias_core
xsensor_p10m vdda 0 pd bias_p10m sense_p10m drain_p10m mg_p10m nbias_p10m pbias_p10m sensor_bias
xcore_p10m vdda 0 pd drain_p10m dsense_p10m nin_p10m nsense_p10m mg_p10m vth_hi vth_lo osc_p10m nbias_p10m pbias_p10m osc_core
vdrain_p10m drain_p10m dsense_p10m dc 0 ac {drain_v}
idrain_p10m 0 drain_p10m dc 0 ac {drain_i}
vnin_p10m nin_p10m nsense_p10m dc 0 ac {nin_v}
inin_p10m 0 nin_p10m dc 0 ac {nin_i}
vcap_p10m xcore_p10m.cap 0 0.75
rsensor_p10m sense_p10m 0 10meg
csensor_p10m sense_p10m 0 5p

* point p33m: 33meg Ohm at 0.5 V
vref_p33m ref_p33m 0 dc 0.5 ac {bias_ac}
rref_p33m ref_p33m bias_p33m 10k
cref_p33m bias_p33m 0 100p
xbias_p33m vdda 0 pd nbias_p33m pbias_p33m bias_core
xsensor_p33m vdda 0 pd bias_p33m sense_p33m drain_p33m mg_p33m nbias_p33m pbias_p33m sensor_bias
xcore_p33m vdda 0 pd drain_p33m dsense_p33m nin_p33m nsense_p33m mg_p33m vth_hi vth_lo osc_p33m nbias_p33m pbias_p33m osc_core
vdrain_p33m drain_p33m dsense_p33m dc 0 ac {drain_v}
idrain_p33m 0 drain_p33m dc 0 ac {drain_i}
vnin_p33m nin_p33m nsense_p33m dc 0 ac {nin_v}
inin_p33m 0 nin_p33m dc 0 ac {nin_i}
vcap_p33m xcore_p33m.cap 0 0.75
rsensor_p33m sense_p33m 0 33meg
csensor_p33m sense_p33m 0 5p

* point p33m50: 33meg Ohm at 0.05 V
vref_p33m50 ref_p33m50 0 dc 0.05 ac {bias_ac}
rref_p33m50 ref_p33m50 bias_p33m50 10k
cref_p33m50 bias_p33m50 0 100p
xbias_p33m50 vdda 0 pd nbias_p33m50 pbias_p33m50 bias_core
xsensor_p33m50 vdda 0 pd bias_p33m50 sense_p33m50 drain_p33m50 mg_p33m50 nbias_p33m50 pbias_p33m50 sensor_bias
xcore_p33m50 vdda 0 pd drain_p33m50 dsense_p33m50 nin_p33m50 nsense_p33m50 mg_p33m50 vth_hi vth_lo osc_p33m50 nbias_p33m50 pbias_p33m50 osc_core
vdrain_p33m50 drain_p33m50 dsense_p33m50 dc 0 ac {drain_v}
idrain_p33m50 0 drain_p33m50 dc 0 ac {drain_i}
vnin_p33m50 nin_p33m50 nsense_p33m50 dc 0 ac {nin_v}
inin_p33m50 0 nin_p33m50 dc 0 ac {nin_i}
vcap_p33m50 xcore_p33m50.cap 0 0.75
rsensor_p33m50 sense_p33m50 0 33meg
csensor_p33m50 sense_p33m50 0 5p

.control
set num_threads=1
echo "stability: operating point"
op
foreach point p1k p10k p100k p1m p10m p33m p33m50
  let offset_$point = abs(v(sense_$point) - v(bias_$point))
end

* sensor loop from the closed-loop response
echo "stability: sensor loop"
ac dec 40 10 1g
foreach point p1k p10k p100k p1m p10m p33m p33m50
  let closed = v(sense_$point) / v(bias_$point)
  let loop_gain = closed / (1 - closed)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac peak_db max loop_db
  if peak_db < 0
    * below unity gain over the whole sweep: no crossing, so the loop cannot
    * ring, and its margin is printed as 180 degrees
    echo "stability: sensor loop at $point stays below unity gain, peak $&peak_db dB"
    let ugf = 0
    let pm_$point = 180
  else
    meas ac ugf when loop_db=0 fall=1
    meas ac phase_at_ugf find loop_phase at=ugf
    let pm_$point = 180 + phase_at_ugf
  end

  * a loop that is not biased at its point has no margin to report
  let offset = op1.offset_$point
  if offset > 0.01
    echo "stability: $point is not at its operating point"
    let pm_$point = 0
  end
  echo "ugf_hz_$point = $&ugf"
end
echo "stability: sensor loop at the six points"
foreach point p1k p10k p100k p1m p10m p33m
  let pm = pm_$point
  echo "pm_deg = $&pm"
end
echo "stability: sensor loop at 33 MOhm and 50 mV"
echo "pm_low_bias_deg = $&pm_p33m50"

* mirror loops by Tian probes, voltage then current injection
foreach loop drain nin
  echo "stability: $loop loop"
  alterparam bias_ac=0
  alterparam {$loop}_v=1
  alterparam {$loop}_i=0
  reset
  ac dec 40 10 1g
  set voltage_plot = $curplot
  foreach point p1k p10k p100k p1m p10m p33m p33m50
    let v1_$point = v({$loop}_$point)
    let i1_$point = i(v{$loop}_$point)
  end
  alterparam {$loop}_v=0
  alterparam {$loop}_i=1
  reset
  ac dec 40 10 1g
  foreach point p1k p10k p100k p1m p10m p33m p33m50
    let v2 = v({$loop}_$point)
    let i2 = i(v{$loop}_$point)
    let v1 = {$voltage_plot}.v1_$point
    let i1 = {$voltage_plot}.i1_$point
    let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    let loop_db = db(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    meas ac peak_db max loop_db
    if peak_db < 0
      * below unity gain from 10 Hz to 1 GHz: no crossing, so the loop cannot
      * ring, and its margin is printed as 180 degrees
      echo "stability: $loop loop at $point stays below unity gain, peak $&peak_db dB"
      let ugf = 0
      let pm = 180
    else
      meas ac ugf when loop_db=0 fall=1
      meas ac phase_at_ugf find loop_phase at=ugf
      let pm = 180 + phase_at_ugf
    end
    echo "stability: point $point, $loop loop"
    echo "pm_{$loop}_deg = $&pm"
    echo "ugf_{$loop}_hz_$point = $&ugf"
  end
  alterparam {$loop}_i=0
end
.endc
.end
