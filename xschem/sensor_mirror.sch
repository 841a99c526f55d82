v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=PD}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=DRAIN}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=MG}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=CAP}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=SINK_S}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=NBIAS}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=PBIAS}
C {sky130_fd_pr/res_generic_m1.sym} -300 -300 0 0 {name=R1 W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} -300 -330 0 1 {name=l1 lab=DRAIN}
C {lab_pin.sym} -300 -270 0 1 {name=l2 lab=MG}
T {metal strap: the mirror input is a plain diode, so DRAIN and MG are one net} -260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=400 L=4 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=MG}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=DRAIN}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VDDA}
T {input diode, W/L 100: VSG 0.75 V at 50 uA, ss_cold, leaves the pass device 0.37 V} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=40 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=MG}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=CAP}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VDDA}
T {charge source, 1/10 of M1 at equal density and L} 470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3 W=40 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=MG}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=NDIODE}
C {lab_pin.sym} 820 0 0 1 {name=l14 lab=VDDA}
T {copy into the NMOS diode, same size as M2} 870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M4 W=20 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l15 lab=NDIODE}
C {lab_pin.sym} 780 300 0 0 {name=l16 lab=NDIODE}
C {lab_pin.sym} 820 330 0 1 {name=l17 lab=NDUMMY}
C {lab_pin.sym} 820 300 0 1 {name=l18 lab=VSSA}
T {NMOS diode, W/L 5 keeps VGS - VT near 0.1 V at 5 uA} 870 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l19 lab=NDUMMY}
C {lab_pin.sym} 780 500 0 0 {name=l20 lab=PD_B}
C {lab_pin.sym} 820 530 0 1 {name=l21 lab=VSSA}
C {lab_pin.sym} 820 500 0 1 {name=l22 lab=VSSA}
T {dummy of the ramp_latch switch at half width and half current, so the sink sees no degeneration error} 870 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 W=40 L=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=CAP}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=NDIODE}
C {lab_pin.sym} 420 330 0 1 {name=l25 lab=SINK_S}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=VSSA}
T {sink, twice M4; needs about 0.2 V at 10 uA, ss_cold} 470 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=PD_B}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=MG}
C {lab_pin.sym} 20 300 0 1 {name=l30 lab=VDDA}
T {power-down pull-up of MG, turns every copy off} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=NDIODE}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=PD}
C {lab_pin.sym} 1220 330 0 1 {name=l33 lab=VSSA}
C {lab_pin.sym} 1220 300 0 1 {name=l34 lab=VSSA}
T {power-down pull-down of the sink gate; long L keeps its leakage off the 5 nA diode current} 1270 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M9P W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l36 lab=PD}
C {lab_pin.sym} 20 630 0 1 {name=l37 lab=PD_B}
C {lab_pin.sym} 20 600 0 1 {name=l38 lab=VDDA}
T {PD_B inverter} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M9N W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l39 lab=PD_B}
C {lab_pin.sym} -20 720 0 0 {name=l40 lab=PD}
C {lab_pin.sym} 20 750 0 1 {name=l41 lab=VSSA}
C {lab_pin.sym} 20 720 0 1 {name=l42 lab=VSSA}
T {PD_B inverter} 70 700 0 0 0.2 0.2 {}
C {capa.sym} 1200 -300 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 1200 -330 0 1 {name=l43 lab=CAP}
C {lab_pin.sym} 1200 -270 0 1 {name=l44 lab=VSSA}
T {wire estimate} 1240 -310 0 0 0.2 0.2 {}
C {capa.sym} 1400 -300 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 1400 -330 0 1 {name=l45 lab=MG}
C {lab_pin.sym} 1400 -270 0 1 {name=l46 lab=VSSA}
T {wire estimate} 1440 -310 0 0 0.2 0.2 {}
