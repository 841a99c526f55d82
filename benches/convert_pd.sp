Aniro conversion cut by power-down in the last counted period
.param rsense=100k vbias_value=0.5 release=5u sleep=150u
.include benches/convert_fixture.spice

.control
set num_threads=1
save done fault osc
tran 0.1u 170u

* read DONE and FAULT in power-down
let last = length(time) - 1
let done_flag = v(done)[last] gt 0.5
let fault_flag = v(fault)[last] gt 0.5
echo done_flag = $&done_flag
echo fault_flag = $&fault_flag
.endc
.end
