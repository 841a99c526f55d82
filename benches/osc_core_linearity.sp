Drawn oscillator core, period against input current from 50 nA to 50 uA
* Gear with tight charge control: with trapezoidal steps and the default charge
* tolerance the switching charge of the steering pair came out differently from
* period to period, by up to 1.7 mV on CAP, and periods at 1 MOhm wandered by
* 0.07% in a deterministic run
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

* references through 10 kOhm with 100 pF
vhigh_source high_source 0 1.16
rhigh high_source vth_hi 10k
chigh vth_hi vssa 100p
vlow_source low_source 0 0.339
rlow low_source vth_lo 10k
clow vth_lo vssa 100p

* Input current drawn from DRAIN by a kit NMOS mirror whose reference is set
* per run. The sink sits at a higher drain voltage than its reference, so its
* current is read through a 0 V source.
iref vdda ref 50u
xref ref ref vssa vssa sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink sink ref vssa vssa sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vmeter drain sink 0

* core, both mirror loops closed, and its output load
xcore vdda vssa pd drain drain nin nin mg vth_hi vth_lo osc nbias pbias osc_core
cload osc vssa 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) i(vmeter)

* Run 30 us past release, then three falling edges. A run whose first two
* periods still differ by 0.05% fails in the post script. The
* estimate is the typical schematic's period, and the drawn core at ss_cold runs
* about 28% slower, so the run lasts 4.2 estimated periods past 40 us.
* Longest step: a 250th of the period down to 500 nA, a thousandth below, as
* in the macro's benches: with Gear and tight charge control the steps near
* each trip are set by the truncation error at the faster ramps, while the
* comparators' slow trips need the finer bound.
foreach current 50e-6 5e-6 500e-9 50e-9
  echo "osc_core_linearity: input $current A"
  alter iref dc = $current
  let period = 98.5e-12 / $current
  let stop = 40e-6 + 4.2 * period
  let step = period / 250
  if $current lt 500e-9
    let step = period / 1000
  end
  tran $&step $&stop
  wrdata i{$current}.txt v(osc) i(vmeter)
  destroy all
end
.endc
.end
