Aniro conversion at 10 kOhm with the conversion control
.param rsense=10k
.include benches/convert_body.spice
