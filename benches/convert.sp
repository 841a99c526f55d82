Aniro conversion at 100 kOhm with the conversion control
* its settled check is the 10 kOhm bench's, so the run stops at DONE
.param rsense=100k vbias_value=0.5 release=5u sleep=1 settle_periods=0
.include benches/convert_fixture.spice
.include benches/convert_count.spice
.end
