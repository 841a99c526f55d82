Aniro conversion at 1 kOhm with 0.5 V of bias
* the run stops at DONE
.param rsense=1k vbias_value=0.5 release=5u sleep=1 settle_periods=0
.include benches/convert_fixture.spice
.include benches/convert_count.spice
.end
