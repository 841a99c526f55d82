Bias core start-up after power-down release and after a supply ramp

* Gear integration, because trapezoidal ringing in the copy currents reads as
* a 1% error that never settles
.option method=gear

* release case: settled supply, PD released at 5 us and asserted again at 60 us
vsup_rel sup_rel 0 {vdd}
rsup_rel sup_rel vdda_rel 1
vpd_rel pd_rel_src 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 60u 0 60.002u {vdd})
rpd_rel pd_rel_src pd_rel 100
xrel vdda_rel 0 pd_rel nbias_rel pbias_rel bias_core

* ramp case: PD held low while the supply rises over 100 us
vsup_ramp sup_ramp 0 pwl(0 0 100u {vdd})
rsup_ramp sup_ramp vdda_ramp 1
vpd_ramp pd_ramp 0 0
xramp vdda_ramp 0 pd_ramp nbias_ramp pbias_ramp bias_core

* gate loads of about 30 units of copies across the macro
cnbias_rel nbias_rel 0 2p
cpbias_rel pbias_rel 0 3p
cnbias_ramp nbias_ramp 0 2p
cpbias_ramp pbias_ramp 0 3p

* unit copies that carry the branch current
vload load 0 {vdd/2}
vncopy_rel load ncopy_rel 0
xncopy_rel ncopy_rel nbias_rel 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vpcopy_rel pcopy_rel 0 0
xpcopy_rel pcopy_rel pbias_rel vdda_rel vdda_rel sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vncopy_ramp load ncopy_ramp 0
xncopy_ramp ncopy_ramp nbias_ramp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vpcopy_ramp pcopy_ramp 0 0
xpcopy_ramp pcopy_ramp pbias_ramp vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
set num_threads=1
save time i(vncopy_rel) i(vpcopy_rel) i(vncopy_ramp) i(vpcopy_ramp) i(vsup_rel)
echo "startup: transient over both cases"
tran 10n 160u 0 20n

* settle after release, from the 5 us PD edge to 55 us
echo "startup: settling after release"
let window = (time gt 5e-6) * (time lt 55e-6)
meas tran nfinal_rel find i(vncopy_rel) at=55u
meas tran pfinal_rel find i(vpcopy_rel) at=55u
let nout = (abs(i(vncopy_rel)/nfinal_rel - 1) gt 0.01) * window
let pout = (abs(i(vpcopy_rel)/pfinal_rel - 1) gt 0.01) * window
let settle_rel = (vecmax(time * (nout + pout - nout * pout)) - 5e-6) * 1e6
if settle_rel < 0
  let settle_rel = 0
end
if nfinal_rel < 0.2e-6
  echo "startup: core did not start after release ($&nfinal_rel A)"
  let settle_rel = 1000
end
echo "settle_us = $&settle_rel"

* settle after the ramp, from the end of the ramp at 100 us
echo "startup: settling after the supply ramp"
let nfinal_ramp = i(vncopy_ramp)[length(time) - 1]
let pfinal_ramp = i(vpcopy_ramp)[length(time) - 1]
let window = time gt 100e-6
let nout = (abs(i(vncopy_ramp)/nfinal_ramp - 1) gt 0.01) * window
let pout = (abs(i(vpcopy_ramp)/pfinal_ramp - 1) gt 0.01) * window
let settle_ramp = (vecmax(time * (nout + pout - nout * pout)) - 100e-6) * 1e6
if settle_ramp < 0
  let settle_ramp = 0
end
if nfinal_ramp < 0.2e-6
  echo "startup: core did not start after the ramp ($&nfinal_ramp A)"
  let settle_ramp = 1000
end
echo "settle_us = $&settle_ramp"

* power-down current of the core alone, less the leakage of its copy
echo "startup: power-down current"
meas tran isupply_pd avg i(vsup_rel) from=120u to=160u
meas tran icopy_pd avg i(vpcopy_rel) from=120u to=160u
let startup_pd_na = (-isupply_pd - icopy_pd) * 1e9
echo "startup_pd_na = $&startup_pd_na"
echo "startup: unit current $&nfinal_rel A (NMOS copy), $&pfinal_rel A (PMOS copy)"
.endc
.end
