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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M1 W=40 L=4 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 380 -300 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 420 -270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 420 -300 0 1 {name=l4 lab=VDDA}
T {tail, 10 uA from PBIAS, which keeps the L=1 PMOS stages as fast as the first cut} 470 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M2 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=INM}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=NA}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=TAIL}
T {lvt input pair in its own well, 10 um2 each} 270 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M3 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 620 -70 0 1 {name=l11 lab=NB}
C {lab_pin.sym} 620 -100 0 1 {name=l12 lab=TAIL}
T {input pair, matches M2} 670 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=NA}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=NA}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=VSSA}
T {diode load, W/L 2 keeps NA low enough for the lvt pair to stay saturated} 270 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=NB}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=VSSA}
T {diode load, matches M4} 670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M6 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=NC}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=NA}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VSSA}
T {mirror of M4} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=N2}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=VSSA}
T {mirror of M5} 870 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M8 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l30 lab=NC}
C {lab_pin.sym} 20 -270 0 1 {name=l31 lab=NC}
C {lab_pin.sym} 20 -300 0 1 {name=l32 lab=VDDA}
T {PMOS diode, its level is the balance point of N2} 70 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M9 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=NC}
C {lab_pin.sym} 820 -270 0 1 {name=l35 lab=N2}
C {lab_pin.sym} 820 -300 0 1 {name=l36 lab=VDDA}
T {PMOS mirror} 870 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M10 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l37 lab=N4}
C {lab_pin.sym} 1080 200 0 0 {name=l38 lab=NA}
C {lab_pin.sym} 1120 230 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 1120 200 0 1 {name=l40 lab=VSSA}
T {second stage load, copy of M6, so N4 also balances at V(NC)} 1170 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M11 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1080 -300 0 0 {name=l42 lab=N2}
C {lab_pin.sym} 1120 -270 0 1 {name=l43 lab=N4}
C {lab_pin.sym} 1120 -300 0 1 {name=l44 lab=VDDA}
T {second stage, copy of M8} 1170 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M12 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 780 -600 0 0 {name=l46 lab=PD_B}
C {lab_pin.sym} 820 -570 0 1 {name=l47 lab=N2}
C {lab_pin.sym} 820 -600 0 1 {name=l48 lab=VDDA}
T {power-down clamp of N2} 870 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M23 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l49 lab=NA}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 220 530 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 220 500 0 1 {name=l52 lab=VSSA}
T {power-down clamp of NA} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=M25 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1680 -600 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 1720 -570 0 1 {name=l55 lab=VDDA_SW}
C {lab_pin.sym} 1720 -600 0 1 {name=l56 lab=VDDA}
T {header of M17, which would leak about 30 nA at ff_hot with VSG = 0} 1770 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M24 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l57 lab=NB}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 620 530 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 620 500 0 1 {name=l60 lab=VSSA}
T {power-down clamp of NB} 670 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M13 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1380 -600 0 0 {name=l62 lab=PD_B}
C {lab_pin.sym} 1420 -570 0 1 {name=l63 lab=N4}
C {lab_pin.sym} 1420 -600 0 1 {name=l64 lab=VDDA}
T {power-down clamp of N4} 1470 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M14 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1380 -300 0 0 {name=l66 lab=N4}
C {lab_pin.sym} 1420 -270 0 1 {name=l67 lab=N5}
C {lab_pin.sym} 1420 -300 0 1 {name=l68 lab=VDDA}
T {third stage, copy of M8} 1470 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M15 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l69 lab=N5}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 1420 230 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 1420 200 0 1 {name=l72 lab=VSSA}
T {third stage load, copy of M7, gains current as INP falls} 1470 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=M16 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 1380 -900 0 0 {name=l74 lab=PD_B}
C {lab_pin.sym} 1420 -870 0 1 {name=l75 lab=N5}
C {lab_pin.sym} 1420 -900 0 1 {name=l76 lab=VDDA}
T {power-down clamp, holds OUT high} 1470 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=M17 W=2.0 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l77 lab=VDDA_SW}
C {lab_pin.sym} 1680 -300 0 0 {name=l78 lab=N5}
C {lab_pin.sym} 1720 -270 0 1 {name=l79 lab=N6}
C {lab_pin.sym} 1720 -300 0 1 {name=l80 lab=VDDA_SW}
T {first inverter, lvt so that its trip tracks V(NC)} 1770 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M18 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l81 lab=N6}
C {lab_pin.sym} 1680 0 0 0 {name=l82 lab=N5}
C {lab_pin.sym} 1720 30 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 1720 0 0 1 {name=l84 lab=VSSA}
T {weak pull-down puts the trip near V(NC) at every corner} 1770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M19P W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1980 -300 0 0 {name=l86 lab=N6}
C {lab_pin.sym} 2020 -270 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 2020 -300 0 1 {name=l88 lab=VDDA}
T {output inverter} 2070 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=M19N W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 1 {name=l89 lab=OUT}
C {lab_pin.sym} 1980 -180 0 0 {name=l90 lab=N6}
C {lab_pin.sym} 2020 -150 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 2020 -180 0 1 {name=l92 lab=VSSA}
T {output inverter} 2070 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M21P W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 1680 200 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 1720 230 0 1 {name=l95 lab=PD_B}
C {lab_pin.sym} 1720 200 0 1 {name=l96 lab=VDDA}
T {PD_B inverter} 1770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=M21N W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 290 0 1 {name=l97 lab=PD_B}
C {lab_pin.sym} 1680 320 0 0 {name=l98 lab=PD}
C {lab_pin.sym} 1720 350 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 1720 320 0 1 {name=l100 lab=VSSA}
T {PD_B inverter} 1770 300 0 0 0.2 0.2 {}
T {Generated by tools/osc_schematics.py, which holds the sizes and reasons} -600 -700 0 0 0.2 0.2 {}
