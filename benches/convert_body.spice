* Aniro conversion bench body

.include spice/aniro.spice

* Supply, references and sensor
Vsupply supply 0 {vdd}
Rsupply supply vdda 1
Vbias_source vbias_source 0 0.5
Rbias vbias_source vbias 10k
Cbias vbias 0 100p
Vhigh_source vth_hi_source 0 1.16
Rhigh vth_hi_source vth_hi 10k
Chigh vth_hi 0 100p
Vlow_source vth_lo_source 0 0.339
Rlow vth_lo_source vth_lo 10k
Clow vth_lo 0 100p
Rsensor sense 0 {rsense}
Csensor sense 0 5p

* Control inputs
Vpd pd_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
Rpd pd_source pd 100
Vclk clk_source 0 pulse(0 {vdd} 13.3n 2n 2n 29.25n 62.5n)
Rclk clk_source clk 100
Vreset reset_source 0 pwl(0 0 1u 0 1.002u {vdd})
Rreset reset_source rst_n 100
Vtie tie_high 0 {vdd}
Vhalf half 0 {vdd/2}

* Macro under test
Xaniro vdda 0 sense vbias vth_hi vth_lo pd osc aniro
Cosc osc 0 5f

* Conversion control in Icarus, NPER = 4
Ainputs [clk rst_n pd osc 0 0 0 0 tie_high 0 0]
+ [clk_d rst_n_d pd_d osc_d nper6 nper5 nper4 nper3 nper2 nper1 nper0] input_bridge
Acontrol [clk_d rst_n_d pd_d osc_d nper6 nper5 nper4 nper3 nper2 nper1 nper0]
+ [done_d fault_d c31_d c30_d c29_d c28_d c27_d c26_d c25_d c24_d c23_d c22_d c21_d c20_d c19_d c18_d
+ c17_d c16_d c15_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] control

* Read the outputs as 0 V and 1 V
Aoutputs [done_d fault_d c31_d c30_d c29_d c28_d c27_d c26_d c25_d c24_d c23_d c22_d c21_d c20_d c19_d c18_d
+ c17_d c16_d c15_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [done fault c31 c30 c29 c28 c27 c26 c25 c24 c23 c22 c21 c20 c19 c18
+ c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] output_bridge

.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/conversion_control_cosim.vvp"]
.model output_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

.csparam nominal_period={0.197n * rsense}

.control
set num_threads=1
save osc done fault half c31 c30 c29 c28 c27 c26 c25 c24 c23 c22 c21 c20 c19 c18
+ c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
* Stop three periods after DONE rises, or at 400 us
stop when v(done) > 0.5
tran 0.1u 400u
if v(done)[length(time) - 1] gt 0.5
  let tsettled = time[length(time) - 1] + 3.2 * nominal_period + 1u
  delete all
  stop when time > $&tsettled
  resume
end

* Read FAULT and COUNT at the end of the run
let last = length(time) - 1
let fault_end = v(fault)[last]
let count = 0
let bit = 31
while bit ge 0
  let level = v(c$&bit)[last]
  let count = 2 * count + (level gt 0.5)
  let bit = bit - 1
end

* Find DONE
* A failed measure keeps the value set before it, so -1 marks a miss.
let threshold = v(half)[0]
let tdone = -1
let tlast = -1
let tfirst = -1
let tprevious = -1
meas tran tdone when v(done)=0.5 rise=1

* Find the last counted falling edge, which closely precedes DONE
if tdone gt 0
  let tsearch = tdone - 0.6u
  meas tran tlast when v(osc)=$&threshold fall=1 td=$&tsearch
end

* Number the falling edges up to it
if tlast gt 0
  let edge = 0
  let tedge = 0
  while (tedge lt tlast - 1n) and (edge lt 100)
    let edge = edge + 1
    meas tran tedge when v(osc)=$&threshold fall=$&edge
  end
  let first = edge - 4
  let previous = edge - 1
  if first ge 1
    meas tran tfirst when v(osc)=$&threshold fall=$&first
    meas tran tprevious when v(osc)=$&threshold fall=$&previous
  end
end

* Report only a complete conversion without FAULT
if tdone lt 0
  echo DONE never rose, and no figure is printed
else
  if fault_end gt 0.5
    echo FAULT is set, and no figure is printed
  else
    if tfirst lt 0
      echo the counted edges were not found, and no figure is printed
    else
      let period_us = (tlast - tprevious) * 1e6
      let count_error = abs(count - (tlast - tfirst) * 16e6)
      echo count = $&count
      echo period_us = $&period_us
      echo count_error = $&count_error

      * Compare COUNT with two settled periods after DONE
      meas tran tafter when v(osc)=$&threshold fall=1 td=$&tdone
      meas tran tlater when v(osc)=$&threshold fall=3 td=$&tdone
      let settled_period = (tlater - tafter) / 2
      let settled_error = abs(count - 4 * settled_period * 16e6)
      let settled_period_us = settled_period * 1e6
      echo settled_period_us = $&settled_period_us
      echo settled_error = $&settled_error
    end
  end
end
.endc

.end
