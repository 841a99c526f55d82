Aniro conversion at 10 kOhm with the conversion control
* run 4.5 estimated periods past DONE for the settled check
.param rsense=10k vbias_value=0.5 release=5u sleep=1 settle_periods=4.5
.include benches/convert_fixture.spice
.include benches/convert_count.spice
.end
