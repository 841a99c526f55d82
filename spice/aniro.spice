* Aniro top level

.subckt aniro VDDA VSSA SENSE VBIAS VTH_HI VTH_LO PD OSC

* bias and sensor loop
xbias VDDA VSSA PD NBIAS PBIAS bias_core
xsensor VDDA VSSA PD VBIAS SENSE DRAIN MG NBIAS PBIAS sensor_bias

* oscillator core, with both mirror loops closed here
xosc VDDA VSSA PD DRAIN DRAIN NIN NIN MG VTH_HI VTH_LO OSC NBIAS PBIAS osc_core

* wire estimates between blocks
cw_drain DRAIN VSSA 20f
cw_mg MG VSSA 20f
cw_nbias NBIAS VSSA 30f
cw_pbias PBIAS VSSA 30f
cw_sense SENSE VSSA 10f

.ends aniro
