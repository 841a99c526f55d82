Aniro with a shorted sensor
.include spice/aniro.spice
.param rsense=1e12 vbias_value=0.5 release=5u sleep=1 rshort=0
.include benches/aniro_fixture.spice

* short from SENSE to VSSA, its current read by a 0 V source
rshort sense short {rshort}
vshort short vssa 0

.control
set num_threads=1
save i(vshort) v(sense)

* ngspice raises the 0 Ohm short to 1 pOhm
foreach short 0 100
  echo "shorted: SENSE to VSSA through $short Ohm"
  alterparam rshort=$short
  reset
  tran 5n 60u
  meas tran isensor avg i(vshort) from=40u to=60u
  let sensor_ua = isensor * 1e6
  echo "sensor_ua = $&sensor_ua"
end
.endc
.end
