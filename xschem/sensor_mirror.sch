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
T {metal strap that joins DRAIN and MG, because the input is a plain diode} -260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=400 L=4 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=MG}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=DRAIN}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VDDA}
T {input diode, W/L 100 keeps VSG at 0.75 V for 50 uA at ss_cold} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=40 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=MG}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=CHARGE_X}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VDDA}
T {charge source, 1/10 of M1 at the same L} 470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M3 W=40 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l11 lab=CHARGE_X}
C {lab_pin.sym} 380 200 0 0 {name=l12 lab=VCP}
C {lab_pin.sym} 420 230 0 1 {name=l13 lab=CAP}
C {lab_pin.sym} 420 200 0 1 {name=l14 lab=CHARGE_X}
T {charge cascode in its own well, density of M7, falls into triode near the top of the ramp at 50 uA, where the charge error cancels} 470 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M4 W=40 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=MG}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=COPY_X}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VDDA}
T {copy into the NMOS side, 1/10 of M1} 870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M5 W=40 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l19 lab=COPY_X}
C {lab_pin.sym} 780 200 0 0 {name=l20 lab=VCP}
C {lab_pin.sym} 820 230 0 1 {name=l21 lab=NX}
C {lab_pin.sym} 820 200 0 1 {name=l22 lab=COPY_X}
T {cascode holds COPY_X at V(MG) so that M4 sees the VSD of M1 at every current} 870 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M6 W=20 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=STACK_S}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=PA}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=PA}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=VDDA}
T {diode at the density of M1 puts PA at V(MG)} 1270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M24 W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1180 -300 0 0 {name=l28 lab=PD}
C {lab_pin.sym} 1220 -270 0 1 {name=l29 lab=STACK_S}
C {lab_pin.sym} 1220 -300 0 1 {name=l30 lab=VDDA}
T {opens the bias stack in power-down, where VCP is parked low} 1270 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M7 W=20 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l31 lab=PA}
C {lab_pin.sym} 1180 200 0 0 {name=l32 lab=VCP}
C {lab_pin.sym} 1220 230 0 1 {name=l33 lab=VCP}
C {lab_pin.sym} 1220 200 0 1 {name=l34 lab=PA}
T {diode at the density of M3 and M5, so VCP = VDDA - 2 VSG(M1)} 1270 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M8 W=5.0 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l35 lab=VCP}
C {lab_pin.sym} 1180 500 0 0 {name=l36 lab=VCN}
C {lab_pin.sym} 1220 530 0 1 {name=l37 lab=BIAS_X}
C {lab_pin.sym} 1220 500 0 1 {name=l38 lab=VSSA}
T {cascode, so that M20 copies at the VDS of M10} 1270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M20 W=5.0 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l39 lab=BIAS_X}
C {lab_pin.sym} 1180 700 0 0 {name=l40 lab=NX}
C {lab_pin.sym} 1220 730 0 1 {name=l41 lab=VSSA}
C {lab_pin.sym} 1220 700 0 1 {name=l42 lab=VSSA}
T {1/20 copy of M10 sinks the bias stack} 1270 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M21 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l43 lab=VCP}
C {lab_pin.sym} 1380 300 0 0 {name=l44 lab=VCN}
C {lab_pin.sym} 1420 330 0 1 {name=l45 lab=START_X}
C {lab_pin.sym} 1420 300 0 1 {name=l46 lab=VSSA}
T {start-up, with M22 and M23 about 1/25 of the stack current. Without it the stack and NX can both rest at zero current} 1470 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M22 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l47 lab=START_X}
C {lab_pin.sym} 1380 500 0 0 {name=l48 lab=VCN}
C {lab_pin.sym} 1420 530 0 1 {name=l49 lab=START_Y}
C {lab_pin.sym} 1420 500 0 1 {name=l50 lab=VSSA}
T {start-up} 1470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M23 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l51 lab=START_Y}
C {lab_pin.sym} 1380 700 0 0 {name=l52 lab=VCN}
C {lab_pin.sym} 1420 730 0 1 {name=l53 lab=VSSA}
C {lab_pin.sym} 1420 700 0 1 {name=l54 lab=VSSA}
T {start-up} 1470 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M9 W=10 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l55 lab=NX}
C {lab_pin.sym} 780 500 0 0 {name=l56 lab=VCN}
C {lab_pin.sym} 820 530 0 1 {name=l57 lab=NDIODE_X}
C {lab_pin.sym} 820 500 0 1 {name=l58 lab=VSSA}
T {diode-side cascode, density of M12} 870 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M10 W=10 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l59 lab=NDIODE_X}
C {lab_pin.sym} 780 700 0 0 {name=l60 lab=NX}
C {lab_pin.sym} 820 730 0 1 {name=l61 lab=NDUMMY}
C {lab_pin.sym} 820 700 0 1 {name=l62 lab=VSSA}
T {NMOS diode of the wide-swing mirror. Short L keeps the gate charge that the sink draws from NX at each switch-on small} 870 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l63 lab=NDUMMY}
C {lab_pin.sym} 780 900 0 0 {name=l64 lab=PD_B}
C {lab_pin.sym} 820 930 0 1 {name=l65 lab=VSSA}
C {lab_pin.sym} 820 900 0 1 {name=l66 lab=VSSA}
T {dummy of the ramp_latch switch at half width and half current} 870 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M12 W=20 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l67 lab=CAP}
C {lab_pin.sym} 380 500 0 0 {name=l68 lab=VCN}
C {lab_pin.sym} 420 530 0 1 {name=l69 lab=SINK_X}
C {lab_pin.sym} 420 500 0 1 {name=l70 lab=VSSA}
T {sink cascode, holds the VDS of M13 equal to that of M10 from CAP = 0.31 V up} 470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M13 W=20 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l71 lab=SINK_X}
C {lab_pin.sym} 380 700 0 0 {name=l72 lab=NX}
C {lab_pin.sym} 420 730 0 1 {name=l73 lab=SINK_S}
C {lab_pin.sym} 420 700 0 1 {name=l74 lab=VSSA}
T {sink, twice M10} 470 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M14 W=20 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l76 lab=MG}
C {lab_pin.sym} 1620 30 0 1 {name=l77 lab=VCN}
C {lab_pin.sym} 1620 0 0 1 {name=l78 lab=VDDA}
T {1/20 copy feeds the NMOS cascode bias} 1670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l79 lab=VCN}
C {lab_pin.sym} 1580 500 0 0 {name=l80 lab=VCN}
C {lab_pin.sym} 1620 530 0 1 {name=l81 lab=VSSA}
C {lab_pin.sym} 1620 500 0 1 {name=l82 lab=VSSA}
T {weak diode, 1/12 of the cascode density, leaves M10 and M13 0.1 V to 0.17 V} 1670 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M16 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l84 lab=PD_B}
C {lab_pin.sym} 20 330 0 1 {name=l85 lab=MG}
C {lab_pin.sym} 20 300 0 1 {name=l86 lab=VDDA}
T {power-down pull-up of MG turns every copy off} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M17 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l87 lab=NX}
C {lab_pin.sym} 1180 800 0 0 {name=l88 lab=PD}
C {lab_pin.sym} 1220 830 0 1 {name=l89 lab=VSSA}
C {lab_pin.sym} 1220 800 0 1 {name=l90 lab=VSSA}
T {power-down pull-down of NX, long L keeps its leakage off the 5 nA diode current} 1270 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M18 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l91 lab=VCP}
C {lab_pin.sym} 1580 800 0 0 {name=l92 lab=PD}
C {lab_pin.sym} 1620 830 0 1 {name=l93 lab=VSSA}
C {lab_pin.sym} 1620 800 0 1 {name=l94 lab=VSSA}
T {parks VCP low so that the cascodes conduct at release} 1670 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M19P W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l96 lab=PD}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=PD_B}
C {lab_pin.sym} 20 600 0 1 {name=l98 lab=VDDA}
T {PD_B inverter} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M19N W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l99 lab=PD_B}
C {lab_pin.sym} -20 720 0 0 {name=l100 lab=PD}
C {lab_pin.sym} 20 750 0 1 {name=l101 lab=VSSA}
C {lab_pin.sym} 20 720 0 1 {name=l102 lab=VSSA}
T {PD_B inverter} 70 700 0 0 0.2 0.2 {}
T {Generated by tools/osc_schematics.py, which holds the sizes and reasons} -600 -700 0 0 0.2 0.2 {}
