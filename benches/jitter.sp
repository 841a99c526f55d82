Aniro period jitter at 1 MOhm from .noise

.param rsense=1meg vbias_value=0.5 cap_mid=0.75

* supply through 1 Ohm, power-down released
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground vssa 0 0
vpd pd_source 0 0
rpd pd_source pd 100
ehalf half vssa vdda vssa 0.5

* references through 10 kOhm with 100 pF
vbias_source bias_source 0 dc {vbias_value} ac 0
rbias bias_source vbias 10k
cbias vbias vssa 100p
vhigh_source high_source 0 1.16
rhigh high_source vth_hi 10k
chigh vth_hi vssa 100p
vlow_source low_source 0 0.339
rlow low_source vth_lo 10k
clow vth_lo vssa 100p

* sensor loop and oscillator core with CAP held at mid-ramp
xbias_path vdda vssa pd nbias_path pbias_path bias_core
xsensor vdda vssa pd vbias sense drain mg nbias_path pbias_path sensor_bias
rsensor sense vssa {rsense}
csensor sense vssa 5p
xosc vdda vssa pd drain drain nin nin mg hold_high hold_low osc nbias_path pbias_path osc_core
cosc osc vssa 5f
vhold xosc.cap vssa dc {cap_mid} ac 1

* wire estimates between blocks
cw_drain drain vssa 20f
cw_mg mg vssa 20f
cw_nbias nbias_path vssa 30f
cw_pbias pbias_path vssa 30f
cw_sense sense vssa 10f

* Hold the latch in the charge state (both thresholds above CAP) and take the sink current from a
* source on SINK instead of the dump. At 0.2 V below VDDA the dump device is off, so its channel
* noise stays out of the measured current.
vhold_high hold_high vssa 1.3
vhold_low hold_low vssa 0.9
vsink xosc.sink vssa {vdd - 0.2}

* currents as volts at 1 V/A, the net discharge current being the sink less the charge current
hcharge charge_current 0 vhold 1
hsink sink_current 0 vsink -1
hdown_hold down_hold 0 vhold -1
hdown down_current down_hold vsink -1

* Each CAP is held by a source and stepped by bisection until the comparator output sits at half
* supply. A trip-point loop cannot be used, because the comparator gain from CAP to its output is
* above 1e7 and Newton iteration does not converge with such a loop closed. Noise is read at the
* first-stage output N2, because the later stages switch during a real crossing and do not filter it.

* Each comparator core has an ideal supply of its own. Shared, its mirror's noise would reach the
* ramp currents through the 1 Ohm; through any resistance, the latch's supply current when it
* toggles moves the input by microvolts, which the gain of 1e7 turns into hysteresis, so that the
* operating point lands on either side of the trip and the bisection does not close.

* high comparator at its trip point
vsupply_high vdda_high 0 {vdd}
xbias_high vdda_high vssa pd nbias_high pbias_high bias_core
xosc_high vdda_high vssa pd drain_high drain_high nin_high nin_high mg_high vth_hi vth_lo osc_high nbias_high pbias_high osc_core
cosc_high osc_high vssa 5f
vtrip_high trip_high vssa 1.16
voffset_high ramp_high trip_high dc 0
vramp_high xosc_high.cap ramp_high dc 0 ac 0

* low comparator at its trip point
vsupply_low vdda_low 0 {vdd}
xbias_low vdda_low vssa pd nbias_low pbias_low bias_core
xosc_low vdda_low vssa pd drain_low drain_low nin_low nin_low mg_low vth_hi vth_lo osc_low nbias_low pbias_low osc_core
cosc_low osc_low vssa 5f
vtrip_low trip_low vssa 0.339
voffset_low ramp_low trip_low dc 0
vramp_low xosc_low.cap ramp_low dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "jitter: estimate from .noise, not a periodic noise analysis"

* measure the capacitance on CAP
ac lin 1 1k 1k
let capacitance = -imag(i(vhold)) / (2 * pi * 1k)
set capacitance = "$&capacitance"

* bisect each ramp offset over +-20 mV until the output is within 1 mV of half supply
* The bracket is kept in the const plot, because strings carry only six digits and the trip
* must be found to well below a nanovolt.
setplot const
let high_below = -20m
let high_above = 20m
let low_below = -20m
let low_above = 20m
let high_offset = 0
let low_offset = 0
set high_done = 0
set low_done = 0
set step = 0
while $step lt 40
  setplot const
  let high_offset = (high_below + high_above) / 2
  let low_offset = (low_below + low_above) / 2
  alter voffset_high dc = high_offset
  alter voffset_low dc = low_offset
  op

  * read which side of the trip each output is on
  let high_out = v(xosc_high.hi) - v(half)
  let low_out = v(xosc_low.lo) - v(half)
  let high_above_trip = high_out gt 0
  let low_above_trip = low_out gt 0
  set high_above_trip = "$&high_above_trip"
  set low_above_trip = "$&low_above_trip"
  if abs(high_out) lt 1m
    set high_done = 1
  end
  if abs(low_out) lt 1m
    set low_done = 1
  end
  echo "jitter: trip search $step, outputs $&high_out V and $&low_out V from half supply"

  * narrow the brackets still open
  setplot const
  if $high_done eq 0
    if $high_above_trip
      let high_above = high_offset
    else
      let high_below = high_offset
    end
  end
  if $low_done eq 0
    if $low_above_trip
      let low_above = low_offset
    else
      let low_below = low_offset
    end
  end
  if $high_done and $low_done
    break
  end
  let next = $step + 1
  set step = "$&next"
end

* check the operating point
op
let charge_dc = i(vhold)
let sink_dc = -i(vsink)
let sense_error = abs(v(sense) - v(vbias))
let high_error = abs(v(xosc_high.hi) - v(half))
let low_error = abs(v(xosc_low.lo) - v(half))
let threshold_high = v(vth_hi)
let threshold_low = v(vth_lo)
print charge_dc sink_dc sense_error high_error low_error
set threshold_high = "$&threshold_high"
set threshold_low = "$&threshold_low"
let ok = charge_dc gt 0 and sink_dc gt charge_dc and sense_error lt 5m and high_error lt 10m and low_error lt 10m
set ok = "$&ok"

* The sweeps run only from a good operating point, and the values file is written last, so the
* post script fails on any earlier error.
if $ok
  * sweep the ramp currents across the window
  dc vhold 0.3 1.2 0.05
  let charge_sweep = i(vhold)
  let discharge_sweep = -i(vhold) - i(vsink)
  wrdata jitter_ramp.txt charge_sweep discharge_sweep

  * noise of the ramp currents and comparators
  alter vhold acmag=0
  alter vbias_source acmag=1
  alter vramp_high acmag=1
  alter vramp_low acmag=1
  * each spectrum is in the plot before its integrated noise
  noise v(charge_current) vbias_source dec 10 0.1 100meg
  setplot previous
  wrdata jitter_charge.txt onoise_spectrum
  noise v(sink_current) vbias_source dec 10 0.1 100meg
  setplot previous
  wrdata jitter_sink.txt onoise_spectrum
  noise v(down_current) vbias_source dec 10 0.1 100meg
  setplot previous
  wrdata jitter_down.txt onoise_spectrum
  noise v(xosc_high.xhigh.n2) vramp_high dec 10 0.1 100meg
  setplot previous
  wrdata jitter_high.txt onoise_spectrum inoise_spectrum
  noise v(xosc_low.xlow.n2) vramp_low dec 10 0.1 100meg
  setplot previous
  wrdata jitter_low.txt onoise_spectrum inoise_spectrum

  echo "capacitance = $capacitance" > jitter_values.txt
  echo "threshold_high = $threshold_high" >> jitter_values.txt
  echo "threshold_low = $threshold_low" >> jitter_values.txt
else
  echo "jitter: the operating point is off (sensor, comparator trip or ramp currents); no sweep is run"
end
.endc
.end
