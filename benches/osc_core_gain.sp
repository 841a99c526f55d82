Drawn oscillator core, period against input current at 5 uA and 500 nA

* Tighten the step control so that no latch transition goes unseen, as in the
* comparator delay bench
.option method=gear chgtol=1e-16 trtol=1

* supply through 1 Ohm, power-down released at 5 us with 2 ns edges
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground vssa 0 0
vpd pd_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rpd pd_source pd 100

* bias lines from kit diodes fed 1 uA
inbias vdda nbias 1u
xnbias nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipbias pbias vssa 1u
xpbias pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* references through 10 kOhm with 100 pF, one pair for each core
vhigh_source high_source 0 1.16
vlow_source low_source 0 0.339
rhigh_fast high_source vth_hi_fast 10k
chigh_fast vth_hi_fast vssa 100p
rlow_fast low_source vth_lo_fast 10k
clow_fast vth_lo_fast vssa 100p
rhigh_slow high_source vth_hi_slow 10k
chigh_slow vth_hi_slow vssa 100p
rlow_slow low_source vth_lo_slow 10k
clow_slow vth_lo_slow vssa 100p

* Input currents drawn from DRAIN by kit NMOS mirrors. The sink runs at a
* higher drain voltage than its reference, so its current is read through
* a 0 V source instead of being taken from the reference.
iref_fast vdda ref_fast 5u
xref_fast ref_fast ref_fast vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_fast sink_fast ref_fast vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter_fast drain_fast sink_fast 0
iref_slow vdda ref_slow 500n
xref_slow ref_slow ref_slow vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_slow sink_slow ref_slow vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter_slow drain_slow sink_slow 0

* cores, MG left to the core, and their output loads
xfast vdda vssa pd drain_fast mg_fast vth_hi_fast vth_lo_fast osc_fast nbias pbias osc_core
xslow vdda vssa pd drain_slow mg_slow vth_hi_slow vth_lo_slow osc_slow nbias pbias osc_core
cload_fast osc_fast vssa 20f
cload_slow osc_slow vssa 20f

.control
set num_threads=1
save v(supply) v(osc_fast) v(osc_slow) i(vmeter_fast) i(vmeter_slow)
echo "osc_core_gain: 5 uA and 500 nA cores, 720 us"
tran 50n 720u
let half = v(supply)[0] / 2

* Time the first two whole periods that start 50 us after release
echo "osc_core_gain: periods and input currents"
meas tran fast_0 when v(osc_fast)=$&half fall=1 from=55u
meas tran fast_1 when v(osc_fast)=$&half fall=2 from=55u
meas tran fast_2 when v(osc_fast)=$&half fall=3 from=55u
meas tran slow_0 when v(osc_slow)=$&half fall=1 from=55u
meas tran slow_1 when v(osc_slow)=$&half fall=2 from=55u
meas tran slow_2 when v(osc_slow)=$&half fall=3 from=55u
meas tran current_fast avg i(vmeter_fast) from=fast_0 to=fast_2
meas tran current_slow avg i(vmeter_slow) from=slow_0 to=slow_2

* figures
let period_fast_us = (fast_2 - fast_0) / 2 * 1e6
let period_slow_us = (slow_2 - slow_0) / 2 * 1e6
let input_fast_ua = current_fast * 1e6
let input_slow_ua = current_slow * 1e6
let settle_fast_pct = abs((fast_2 - fast_1) / (fast_1 - fast_0) - 1) * 100
let settle_slow_pct = abs((slow_2 - slow_1) / (slow_1 - slow_0) - 1) * 100
let gain_match_pct = abs(period_slow_us * input_slow_ua / (period_fast_us * input_fast_ua) - 1) * 100

* Two periods that still differ by more than 0.05% are no settled figure
if (settle_fast_pct > 0.05) | (settle_slow_pct > 0.05)
  echo "osc_core_gain: periods not settled"
  let gain_match_pct = 100
end
print period_fast_us period_slow_us input_fast_ua input_slow_ua settle_fast_pct settle_slow_pct
print gain_match_pct
.endc
.end
