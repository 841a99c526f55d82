Aniro conversion at 100 kOhm with the conversion control
.param rsense=100k
.include benches/convert_body.spice
