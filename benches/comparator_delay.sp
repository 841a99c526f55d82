Comparator and latch delay at four ramp rates

* Tighten the step control, because with the default charge tolerance
* (10 fC) and trtol a whole swing of a few-fF latch node goes unseen, and at
* steps of 20 ns or more the latch flips with no comparator edge
.option method=gear chgtol=1e-16 trtol=1

* supply through 1 Ohm, power-down released at 5 us with 2 ns edges
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground vssa 0 0
vpd pd_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rpd pd_source pd 100

* shared bias lines
xbias vdda vssa pd nbias pbias bias_core

* references through 10 kOhm with 100 pF, one pair for each core
vhigh_source high_source 0 1.16
vlow_source low_source 0 0.339
rhigh_fast high_source vth_hi_fast 10k
chigh_fast vth_hi_fast vssa 100p
rlow_fast low_source vth_lo_fast 10k
clow_fast vth_lo_fast vssa 100p
rhigh_83mv high_source vth_hi_83mv 10k
chigh_83mv vth_hi_83mv vssa 100p
rlow_83mv low_source vth_lo_83mv 10k
clow_83mv vth_lo_83mv vssa 100p
rhigh_8mv high_source vth_hi_8mv 10k
chigh_8mv vth_hi_8mv vssa 100p
rlow_8mv low_source vth_lo_8mv 10k
clow_8mv vth_lo_8mv vssa 100p
rhigh_slow high_source vth_hi_slow 10k
chigh_slow vth_hi_slow vssa 100p
rlow_slow low_source vth_lo_slow 10k
clow_slow vth_lo_slow vssa 100p

* Sensor currents of 50 uA, 5 uA, 500 nA and 50 nA give charge ramps of
* 0.83 V/us, 83 mV/us, 8.3 mV/us and 0.83 mV/us on 6 pF. Each current is
* switched off once its core has passed both thresholds, so the faster
* cores do not set the time step for the rest of the run. The slowest
* corner, ss_cold, passes the lower threshold at 18.1 us, 31.8 us, 269 us
* and 2.60 ms on the drawn core.
isense_fast drain_fast vssa pwl(0 0 5u 0 5.01u 50u 20u 50u 20.01u 0)
isense_83mv drain_83mv vssa pwl(0 0 5u 0 5.01u 5u 40u 5u 40.01u 0)
isense_8mv drain_8mv vssa pwl(0 0 5u 0 5.01u 500n 330u 500n 330.01u 0)
isense_slow drain_slow vssa pwl(0 0 5u 0 5.01u 50n)

* cores and their output loads
xfast vdda vssa pd drain_fast drain_fast nin_fast nin_fast mg_fast vth_hi_fast vth_lo_fast osc_fast nbias pbias osc_core
x83mv vdda vssa pd drain_83mv drain_83mv nin_83mv nin_83mv mg_83mv vth_hi_83mv vth_lo_83mv osc_83mv nbias pbias osc_core
x8mv vdda vssa pd drain_8mv drain_8mv nin_8mv nin_8mv mg_8mv vth_hi_8mv vth_lo_8mv osc_8mv nbias pbias osc_core
xslow vdda vssa pd drain_slow drain_slow nin_slow nin_slow mg_slow vth_hi_slow vth_lo_slow osc_slow nbias pbias osc_core
cload_fast osc_fast vssa 20f
cload_83mv osc_83mv vssa 20f
cload_8mv osc_8mv vssa 20f
cload_slow osc_slow vssa 20f

.control
set num_threads=1
save v(supply) v(xfast.cap) v(x83mv.cap) v(x8mv.cap) v(xslow.cap) v(osc_fast) v(osc_83mv) v(osc_8mv) v(osc_slow) v(vth_hi_fast) v(vth_lo_fast) v(vth_hi_83mv) v(vth_lo_83mv) v(vth_hi_8mv) v(vth_lo_8mv) v(vth_hi_slow) v(vth_lo_slow)
echo "comparator_delay: ramps of 0.83 V/us down to 0.83 mV/us, 3 ms"
* A 1 us step bound gives the delays of a 200 ns bound at tt (13.2 and 316 ns)
tran 1u 3m
let half = v(supply)[0] / 2

* Upper threshold: CAP rising through VTH_HI to OSC falling, searched from
* 10 us after release, because the latch is not armed while the bias lines
* start and the first fast ramp can pass VTH_HI before that.
* Lower threshold: CAP falling through VTH_LO to OSC rising again, both
* searched from the upper edge on. The first ramp also passes VTH_LO on its way
* up, where a few microvolts of kickback from the toggling comparator can dip
* CAP back through the threshold. Each search ends where its sensor current
* stops, so a core that is too slow fails instead of reading late edges.
echo "comparator_delay: threshold crossings and OSC edges"
meas tran cross_hi_fast when v(xfast.cap)=v(vth_hi_fast) rise=1 from=15u to=20u
meas tran edge_hi_fast when v(osc_fast)=$&half fall=1 from=cross_hi_fast to=20u
meas tran cross_lo_fast when v(xfast.cap)=v(vth_lo_fast) fall=1 from=edge_hi_fast to=20u
meas tran edge_lo_fast when v(osc_fast)=$&half rise=1 from=edge_hi_fast to=20u
meas tran cross_hi_83mv when v(x83mv.cap)=v(vth_hi_83mv) rise=1 from=15u to=40u
meas tran edge_hi_83mv when v(osc_83mv)=$&half fall=1 from=cross_hi_83mv to=40u
meas tran cross_lo_83mv when v(x83mv.cap)=v(vth_lo_83mv) fall=1 from=edge_hi_83mv to=40u
meas tran edge_lo_83mv when v(osc_83mv)=$&half rise=1 from=edge_hi_83mv to=40u
meas tran cross_hi_8mv when v(x8mv.cap)=v(vth_hi_8mv) rise=1 from=15u to=330u
meas tran edge_hi_8mv when v(osc_8mv)=$&half fall=1 from=cross_hi_8mv to=330u
meas tran cross_lo_8mv when v(x8mv.cap)=v(vth_lo_8mv) fall=1 from=edge_hi_8mv to=330u
meas tran edge_lo_8mv when v(osc_8mv)=$&half rise=1 from=edge_hi_8mv to=330u
meas tran cross_hi_slow when v(xslow.cap)=v(vth_hi_slow) rise=1 from=15u to=3m
meas tran edge_hi_slow when v(osc_slow)=$&half fall=1 from=cross_hi_slow to=3m
meas tran cross_lo_slow when v(xslow.cap)=v(vth_lo_slow) fall=1 from=edge_hi_slow to=3m
meas tran edge_lo_slow when v(osc_slow)=$&half rise=1 from=edge_hi_slow to=3m

* figures
let delay_fast_ns = (edge_hi_fast - cross_hi_fast) * 1e9
let delay_lo_fast_ns = (edge_lo_fast - cross_lo_fast) * 1e9
let delay_83mv_ns = (edge_hi_83mv - cross_hi_83mv) * 1e9
let delay_lo_83mv_ns = (edge_lo_83mv - cross_lo_83mv) * 1e9
let delay_8mv_ns = (edge_hi_8mv - cross_hi_8mv) * 1e9
let delay_lo_8mv_ns = (edge_lo_8mv - cross_lo_8mv) * 1e9
let delay_slow_ns = (edge_hi_slow - cross_hi_slow) * 1e9
let delay_lo_slow_ns = (edge_lo_slow - cross_lo_slow) * 1e9
print delay_fast_ns delay_83mv_ns delay_8mv_ns delay_slow_ns
print delay_lo_fast_ns delay_lo_83mv_ns delay_lo_8mv_ns delay_lo_slow_ns
.endc
.end
