* Oscillator core

.subckt osc_core VDDA VSSA PD DRAIN DRAIN_SENSE NIN NIN_SENSE MG VTH_HI VTH_LO OSC NBIAS PBIAS

* mirrors
xmirror VDDA VSSA PD DRAIN DRAIN_SENSE NIN NIN_SENSE MG CAP SINK NBIAS PBIAS sensor_mirror

* comparator window
xhigh VDDA VSSA PD CAP VTH_HI HI NBIAS PBIAS comparator_hi
xlow VDDA VSSA PD CAP VTH_LO LO NBIAS PBIAS comparator_lo

* latch, steering and capacitor
xlatch VDDA VSSA PD CAP SINK HI LO OSC PBIAS ramp_latch

.ends osc_core
