Mirror ratios against the sensor current from 15 nA to 50 uA

* The ramp node of each core is held at 0.75 V. The charge current is read in the
* charging state, then CAP is pulsed above VTH_HI so that the latch steers the sink
* into CAP, and the net current is read again at 0.75 V.

* Tighten the step control, because with the long steps of a held ramp the
* femtofarad latch nodes go unseen and a step can land the latch in its other state
.option method=gear chgtol=1e-16 trtol=1

vsup sup 0 {vdd}
rsup sup vdda 1
* Start active from the operating point. A release from power-down made three
* fifths of the time steps in the first 0.1 ms. From the operating point every
* current is within 0.001% of its final value 0.5 ms in (tt, drawn core).
vpd pd_src 0 0
rpd pd_src pd 100

* references through 10 kOhm with 100 pF
vbias_src bias_src 0 0.5
rbias bias_src bias 10k
cbias bias 0 100p
vhigh_source high_source 0 1.16
rhigh high_source vth_hi 10k
chigh vth_hi 0 100p
vlow_source low_source 0 0.339
rlow low_source vth_lo 10k
clow vth_lo 0 100p

* ramp node: held low until the comparators have reset the latch, then at 0.75 V,
* pulsed above VTH_HI at 1 ms to steer the sink into CAP, and held again
vcap_src cap_src 0 pwl(0 0 30u 0 40u 0.75 1m 0.75 1.002m 1.3 1.02m 1.3 1.022m 0.75)

* point i15n: 15nA through 33.3meg Ohm at 0.5 V
xbias_i15n vdda 0 pd nbias_i15n pbias_i15n bias_core
xsensor_i15n vdda 0 pd bias sense_i15n pass_i15n mg_i15n nbias_i15n pbias_i15n sensor_bias
vin_i15n drain_i15n pass_i15n 0
xcore_i15n vdda 0 pd drain_i15n drain_i15n nin_i15n nin_i15n mg_i15n vth_hi vth_lo osc_i15n nbias_i15n pbias_i15n osc_core
vcap_i15n xcore_i15n.cap cap_src 0
rsensor_i15n sense_i15n 0 33.3meg
csensor_i15n sense_i15n 0 5p

* point i50n: 50nA through 10meg Ohm at 0.5 V
xbias_i50n vdda 0 pd nbias_i50n pbias_i50n bias_core
xsensor_i50n vdda 0 pd bias sense_i50n pass_i50n mg_i50n nbias_i50n pbias_i50n sensor_bias
vin_i50n drain_i50n pass_i50n 0
xcore_i50n vdda 0 pd drain_i50n drain_i50n nin_i50n nin_i50n mg_i50n vth_hi vth_lo osc_i50n nbias_i50n pbias_i50n osc_core
vcap_i50n xcore_i50n.cap cap_src 0
rsensor_i50n sense_i50n 0 10meg
csensor_i50n sense_i50n 0 5p

* point i150n: 150nA through 3.33meg Ohm at 0.5 V
xbias_i150n vdda 0 pd nbias_i150n pbias_i150n bias_core
xsensor_i150n vdda 0 pd bias sense_i150n pass_i150n mg_i150n nbias_i150n pbias_i150n sensor_bias
vin_i150n drain_i150n pass_i150n 0
xcore_i150n vdda 0 pd drain_i150n drain_i150n nin_i150n nin_i150n mg_i150n vth_hi vth_lo osc_i150n nbias_i150n pbias_i150n osc_core
vcap_i150n xcore_i150n.cap cap_src 0
rsensor_i150n sense_i150n 0 3.33meg
csensor_i150n sense_i150n 0 5p

* point i500n: 500nA through 1meg Ohm at 0.5 V
xbias_i500n vdda 0 pd nbias_i500n pbias_i500n bias_core
xsensor_i500n vdda 0 pd bias sense_i500n pass_i500n mg_i500n nbias_i500n pbias_i500n sensor_bias
vin_i500n drain_i500n pass_i500n 0
xcore_i500n vdda 0 pd drain_i500n drain_i500n nin_i500n nin_i500n mg_i500n vth_hi vth_lo osc_i500n nbias_i500n pbias_i500n osc_core
vcap_i500n xcore_i500n.cap cap_src 0
rsensor_i500n sense_i500n 0 1meg
csensor_i500n sense_i500n 0 5p

* point i1u5: 1.5uA through 333k Ohm at 0.5 V
xbias_i1u5 vdda 0 pd nbias_i1u5 pbias_i1u5 bias_core
xsensor_i1u5 vdda 0 pd bias sense_i1u5 pass_i1u5 mg_i1u5 nbias_i1u5 pbias_i1u5 sensor_bias
vin_i1u5 drain_i1u5 pass_i1u5 0
xcore_i1u5 vdda 0 pd drain_i1u5 drain_i1u5 nin_i1u5 nin_i1u5 mg_i1u5 vth_hi vth_lo osc_i1u5 nbias_i1u5 pbias_i1u5 osc_core
vcap_i1u5 xcore_i1u5.cap cap_src 0
rsensor_i1u5 sense_i1u5 0 333k
csensor_i1u5 sense_i1u5 0 5p

* point i5u: 5uA through 100k Ohm at 0.5 V
xbias_i5u vdda 0 pd nbias_i5u pbias_i5u bias_core
xsensor_i5u vdda 0 pd bias sense_i5u pass_i5u mg_i5u nbias_i5u pbias_i5u sensor_bias
vin_i5u drain_i5u pass_i5u 0
xcore_i5u vdda 0 pd drain_i5u drain_i5u nin_i5u nin_i5u mg_i5u vth_hi vth_lo osc_i5u nbias_i5u pbias_i5u osc_core
vcap_i5u xcore_i5u.cap cap_src 0
rsensor_i5u sense_i5u 0 100k
csensor_i5u sense_i5u 0 5p

* point i15u: 15uA through 33.3k Ohm at 0.5 V
xbias_i15u vdda 0 pd nbias_i15u pbias_i15u bias_core
xsensor_i15u vdda 0 pd bias sense_i15u pass_i15u mg_i15u nbias_i15u pbias_i15u sensor_bias
vin_i15u drain_i15u pass_i15u 0
xcore_i15u vdda 0 pd drain_i15u drain_i15u nin_i15u nin_i15u mg_i15u vth_hi vth_lo osc_i15u nbias_i15u pbias_i15u osc_core
vcap_i15u xcore_i15u.cap cap_src 0
rsensor_i15u sense_i15u 0 33.3k
csensor_i15u sense_i15u 0 5p

* point i50u: 50uA through 10k Ohm at 0.5 V
xbias_i50u vdda 0 pd nbias_i50u pbias_i50u bias_core
xsensor_i50u vdda 0 pd bias sense_i50u pass_i50u mg_i50u nbias_i50u pbias_i50u sensor_bias
vin_i50u drain_i50u pass_i50u 0
xcore_i50u vdda 0 pd drain_i50u drain_i50u nin_i50u nin_i50u mg_i50u vth_hi vth_lo osc_i50u nbias_i50u pbias_i50u osc_core
vcap_i50u xcore_i50u.cap cap_src 0
rsensor_i50u sense_i50u 0 10k
csensor_i50u sense_i50u 0 5p

.control
set num_threads=1
save i(vin_i15n) i(vcap_i15n) i(vin_i50n) i(vcap_i50n) i(vin_i150n) i(vcap_i150n) i(vin_i500n) i(vcap_i500n) i(vin_i1u5) i(vcap_i1u5) i(vin_i5u) i(vcap_i5u) i(vin_i15u) i(vcap_i15u) i(vin_i50u) i(vcap_i50u)
echo "mirror_ratio: transient, 1.6 ms"
tran 1u 1.6m 0 2u
foreach point i15n i50n i150n i500n i1u5 i5u i15u i50u
  meas tran input_$point avg i(vin_$point) from=0.8m to=1m
  meas tran charge_$point avg i(vcap_$point) from=0.8m to=1m
  meas tran net_$point avg i(vcap_$point) from=1.4m to=1.6m
  let input = input_$point
  let charge = charge_$point
  let sink = charge_$point - net_$point
  let charge_ratio = 10 * charge / input
  let sink_ratio = 5 * sink / input
  let period_factor = (input / charge + input / (sink - charge)) / 20
  echo "mirror_ratio: point $point"
  let input_ua = input * 1e6
  let pf_$point = period_factor
  echo "input_ua = $&input_ua"
  echo "charge_ratio = $&charge_ratio"
  echo "sink_ratio = $&sink_ratio"
  echo "period_factor = $&period_factor"
end

* spread of the period factor over the linearity range, 50 nA to 50 uA
let mean = (pf_i50n + pf_i150n + pf_i500n + pf_i1u5 + pf_i5u + pf_i15u + pf_i50u) / 7
let worst = 0
foreach point i50n i150n i500n i1u5 i5u i15u i50u
  let deviation = abs(pf_$point / mean - 1) * 100
  if deviation > worst
    let worst = deviation
  end
end
let low_end = abs(pf_i15n / mean - 1) * 100
echo "ratio_spread_pct = $&worst"
echo "ratio_low_end_pct = $&low_end"
.endc
.end
