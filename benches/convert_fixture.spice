* Aniro conversion fixture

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
Vpd pd_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 {pd_return} 0 {pd_return + 2n} {vdd})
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
