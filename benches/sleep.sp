Aniro power-down current
.include spice/aniro.spice
.param rsense=100k vbias_value=0.5 release=1 sleep=2
.include benches/aniro_fixture.spice

.control
set num_threads=1
save i(vsupply) i(vbias_source) i(vhigh_source) i(vlow_source)
tran 100n 60u
let total = -(i(vsupply) + i(vbias_source) + i(vhigh_source) + i(vlow_source))
meas tran isleep avg total from=30u to=60u
meas tran isupply avg i(vsupply) from=30u to=60u
let ipd_na = isleep * 1e9
let isupply_na = -isupply * 1e9
print isupply_na
print ipd_na
.endc
.end
