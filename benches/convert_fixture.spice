* Aniro conversion fixture

.include spice/aniro.spice

* supplies, references, power-down, sensor and macro
.include benches/aniro_fixture.spice

* Control inputs
Vclk clk_source 0 pulse(0 {vdd} 13.3n 2n 2n 29.25n 62.5n)
Rclk clk_source clk 100
Vreset reset_source 0 pwl(0 0 1u 0 1.002u {vdd})
Rreset reset_source rst_n 100
Vtie tie_high 0 {vdd}
Vhalf half 0 {vdd/2}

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
