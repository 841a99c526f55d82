v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=PD}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=CAP}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=SINK}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=HI}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=LO}
C {opin.sym} -600 -460 0 0 {name=p8 lab=OSC}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ARM}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {arms the latch with about 0.1 uA, a tenth of the bias unit, about 2 us after PBIAS comes up at every corner. The comparators can pulse while their bias lines start, and RESET holds the charge state until then} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=ARM}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSSA}
T {disarms the latch in power-down} 70 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M26 W=5 L=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=VSSA}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ARM}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSSA}
T {about 200 fF on ARM} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=LO}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=RESET}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDDA}
T {reset NAND, RESET is high while LO is low or the latch is not armed. L=0.5 on every gate keeps leakage low} 370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=ARM}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=RESET}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VDDA}
T {reset NAND} 570 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l21 lab=RESET}
C {lab_pin.sym} 280 150 0 0 {name=l22 lab=LO}
C {lab_pin.sym} 320 180 0 1 {name=l23 lab=RESET_X}
C {lab_pin.sym} 320 150 0 1 {name=l24 lab=VSSA}
T {reset NAND} 370 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=RESET_X}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=ARM}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=VSSA}
T {reset NAND} 370 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=RESET}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=D_X}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VDDA}
T {NOR latch, D high is the discharge state. Reset wins when HI and RESET are both high. W = 4 um here and 2 um on the NMOS side give about 1 ns a gate with the steering gates and the drawn wiring} 770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l33 lab=D_X}
C {lab_pin.sym} 680 150 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 720 180 0 1 {name=l35 lab=D}
C {lab_pin.sym} 720 150 0 1 {name=l36 lab=VDDA}
T {latch NOR, discharge side} 770 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l37 lab=D}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=RESET}
C {lab_pin.sym} 720 330 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 720 300 0 1 {name=l40 lab=VSSA}
T {latch NOR, discharge side} 770 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l41 lab=D}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=VSSA}
T {latch NOR, discharge side} 970 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=HI}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=DB_X}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VDDA}
T {latch NOR, charge side} 1170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l49 lab=DB_X}
C {lab_pin.sym} 1080 150 0 0 {name=l50 lab=D}
C {lab_pin.sym} 1120 180 0 1 {name=l51 lab=DB}
C {lab_pin.sym} 1120 150 0 1 {name=l52 lab=VDDA}
T {latch NOR, charge side} 1170 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l53 lab=DB}
C {lab_pin.sym} 1080 300 0 0 {name=l54 lab=HI}
C {lab_pin.sym} 1120 330 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1120 300 0 1 {name=l56 lab=VSSA}
T {latch NOR, charge side} 1170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l57 lab=DB}
C {lab_pin.sym} 1280 300 0 0 {name=l58 lab=D}
C {lab_pin.sym} 1320 330 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 1320 300 0 1 {name=l60 lab=VSSA}
T {latch NOR, charge side} 1370 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M15 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=CHARGE_X}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=VDDA}
T {charge-state NOR, holds OSC low while PD is high} 1570 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=M16 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l65 lab=CHARGE_X}
C {lab_pin.sym} 1480 150 0 0 {name=l66 lab=D}
C {lab_pin.sym} 1520 180 0 1 {name=l67 lab=CHARGE}
C {lab_pin.sym} 1520 150 0 1 {name=l68 lab=VDDA}
T {charge-state NOR} 1570 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M17 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l69 lab=CHARGE}
C {lab_pin.sym} 1480 300 0 0 {name=l70 lab=D}
C {lab_pin.sym} 1520 330 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 1520 300 0 1 {name=l72 lab=VSSA}
T {charge-state NOR} 1570 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M18 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l73 lab=CHARGE}
C {lab_pin.sym} 1680 300 0 0 {name=l74 lab=PD}
C {lab_pin.sym} 1720 330 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 1720 300 0 1 {name=l76 lab=VSSA}
T {charge-state NOR} 1770 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M19P W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1880 0 0 0 {name=l78 lab=CHARGE}
C {lab_pin.sym} 1920 30 0 1 {name=l79 lab=OSC_B}
C {lab_pin.sym} 1920 0 0 1 {name=l80 lab=VDDA}
T {OSC buffer} 1970 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 120 0 0 {name=M19N W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 90 0 1 {name=l81 lab=OSC_B}
C {lab_pin.sym} 1880 120 0 0 {name=l82 lab=CHARGE}
C {lab_pin.sym} 1920 150 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 1920 120 0 1 {name=l84 lab=VSSA}
T {OSC buffer} 1970 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M21P W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 2080 0 0 0 {name=l86 lab=OSC_B}
C {lab_pin.sym} 2120 30 0 1 {name=l87 lab=OSC}
C {lab_pin.sym} 2120 0 0 1 {name=l88 lab=VDDA}
T {OSC driver for the port line, about 60 fF drawn, and a logic input} 2170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=M21N W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l89 lab=OSC}
C {lab_pin.sym} 2080 120 0 0 {name=l90 lab=OSC_B}
C {lab_pin.sym} 2120 150 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 2120 120 0 1 {name=l92 lab=VSSA}
T {OSC driver} 2170 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M23 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l93 lab=CAP}
C {lab_pin.sym} 280 600 0 0 {name=l94 lab=D}
C {lab_pin.sym} 320 630 0 1 {name=l95 lab=SINK}
C {lab_pin.sym} 320 600 0 1 {name=l96 lab=VSSA}
T {steers the sink into CAP while D is high. It works as a cascode, so CAP sees no switch charge from the sink gate} 370 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M25 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 480 600 0 0 {name=l98 lab=CHARGE}
C {lab_pin.sym} 520 630 0 1 {name=l99 lab=SINK}
C {lab_pin.sym} 520 600 0 1 {name=l100 lab=VSSA}
T {steers the sink into the dump at VDDA while charging. CHARGE is low in power-down, so both steering gates are low} 570 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M24 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l101 lab=CAP}
C {lab_pin.sym} 680 600 0 0 {name=l102 lab=PD}
C {lab_pin.sym} 720 630 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 720 600 0 1 {name=l104 lab=VSSA}
T {power-down clamp of CAP, L=2 keeps its leakage far below 20 pA} 770 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C1 model=cap_mim_m3_1 W=27.2 L=27.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l105 lab=CAP}
C {lab_pin.sym} 1100 630 0 1 {name=l106 lab=VSSA}
T {integrating capacitor, 4 x 1.5 pF with the bottom plate on VSSA} 1140 590 0 0 0.2 0.2 {}
T {Generated by tools/osc_schematics.py, which holds the sizes and reasons} -600 -700 0 0 0.2 0.2 {}
