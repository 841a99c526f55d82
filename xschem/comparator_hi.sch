v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=PD}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=INM}
C {opin.sym} -600 -500 0 0 {name=p6 lab=OUT}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=NBIAS}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=PBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1 W=16 L=4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 380 300 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 420 330 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 420 300 0 1 {name=l4 lab=VSSA}
T {tail, 8 uA from NBIAS, which keeps the L=1 loads within 20 ns at ss_cold} 470 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=NA}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=INM}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=VSSA}
T {input pair, 10 um2 each for about 1.1 mV offset sigma} 270 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M3 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VSSA}
T {input pair, matches M2} 670 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M4 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=VDDA_SW}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=NA}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=NA}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=VDDA_SW}
T {lvt diode load at W/L 0.5, which lowers its gm against the pair and so its share of the offset. A longer L would cost the 20 ns fast delay at ss_cold} 270 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M5 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=VDDA_SW}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=NB}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VDDA_SW}
T {lvt diode load, matches M4} 670 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M6 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l21 lab=VDDA_SW}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=NA}
C {lab_pin.sym} 20 -170 0 1 {name=l23 lab=NC}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=VDDA_SW}
T {mirror of M4} 70 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M7 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l25 lab=VDDA_SW}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 820 -170 0 1 {name=l27 lab=N2}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=VDDA_SW}
T {mirror of M5} 870 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M8 W=0.42 L=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=NC}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=NC}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=VSSA}
T {NMOS diode, its level is the balance point of N2} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 W=0.42 L=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=N2}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=NC}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSSA}
T {NMOS mirror} 870 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=M10 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1080 -200 0 0 {name=l38 lab=NA}
C {lab_pin.sym} 1120 -170 0 1 {name=l39 lab=N4}
C {lab_pin.sym} 1120 -200 0 1 {name=l40 lab=VDDA}
T {second stage load, copy of M6, so N4 also balances at V(NC)} 1170 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M11 W=0.42 L=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l41 lab=N4}
C {lab_pin.sym} 1080 300 0 0 {name=l42 lab=N2}
C {lab_pin.sym} 1120 330 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 1120 300 0 1 {name=l44 lab=VSSA}
T {second stage, copy of M8} 1170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M12 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l45 lab=N2}
C {lab_pin.sym} 1080 600 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 1120 630 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 1120 600 0 1 {name=l48 lab=VSSA}
T {power-down clamp of N2} 1170 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M18 W=20 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 380 -500 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 420 -470 0 1 {name=l51 lab=VDDA_SW}
C {lab_pin.sym} 420 -500 0 1 {name=l52 lab=VDDA}
T {header, because an lvt device leaks about 30 nA at ff_hot with VSG = 0. M10 stays on VDDA, where N4 is clamped, so the header is wide to keep its drop below 2 mV} 470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=M13 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1380 -500 0 0 {name=l54 lab=PD_B}
C {lab_pin.sym} 1420 -470 0 1 {name=l55 lab=N4}
C {lab_pin.sym} 1420 -500 0 1 {name=l56 lab=VDDA}
T {power-down clamp, holds OUT low} 1470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M14P W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=N4}
C {lab_pin.sym} 1420 -170 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} 1420 -200 0 1 {name=l60 lab=VDDA}
T {output inverter} 1470 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=M14N W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -110 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 1380 -80 0 0 {name=l62 lab=N4}
C {lab_pin.sym} 1420 -50 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1420 -80 0 1 {name=l64 lab=VSSA}
T {output inverter} 1470 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M16P W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1680 -200 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 1720 -170 0 1 {name=l67 lab=PD_B}
C {lab_pin.sym} 1720 -200 0 1 {name=l68 lab=VDDA}
T {PD_B inverter} 1770 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -80 0 0 {name=M16N W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -110 0 1 {name=l69 lab=PD_B}
C {lab_pin.sym} 1680 -80 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 1720 -50 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 1720 -80 0 1 {name=l72 lab=VSSA}
T {PD_B inverter} 1770 -100 0 0 0.2 0.2 {}
T {Generated by tools/osc_schematics.py, which holds the sizes and reasons} -600 -700 0 0 0.2 0.2 {}
