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

* Release is at 5 us. On the drawn core at ff_hot the current through 0 Ohm
* averaged 127.7 uA 25 to 30 us after release and 128.0 uA from 35 to 55 us,
* so the mean 25 to 35 us after release is within 0.2% of the settled current.
* ngspice raises the 0 Ohm short to 1 pOhm
foreach short 0 100
  echo "shorted: SENSE to VSSA through $short Ohm"
  alterparam rshort=$short
  reset
  tran 5n 40u
  meas tran isensor avg i(vshort) from=30u to=40u
  let sensor_ua = isensor * 1e6
  echo "sensor_ua = $&sensor_ua"
end
.endc
.end
