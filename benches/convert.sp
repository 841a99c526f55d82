Aniro conversion at 100 kOhm with the conversion control
.param rsense=100k vbias_value=0.5 release=5u sleep=1
.include benches/convert_fixture.spice
.include benches/convert_count.spice
.end
