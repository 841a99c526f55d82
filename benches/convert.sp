Aniro conversion at 100 kOhm with the conversion control
.param rsense=100k pd_return=1
.include benches/convert_fixture.spice
.include benches/convert_count.spice
.end
