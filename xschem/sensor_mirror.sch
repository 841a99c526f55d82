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
C {ipin.sym} -600 -520 0 0 {name=p5 lab=DRAIN_SENSE}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=NIN}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=NIN_SENSE}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=MG}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=CAP}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=SINK}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=NBIAS}
C {ipin.sym} -600 -380 0 0 {name=p12 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=400 L=5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=MG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IN_X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {input, W/L 80 puts MG near 0.38 V for 50 uA at ss_cold. 2000 um2, so that M1 and M2 match to about 1% at 1 MOhm} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 W=40.0 L=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=MG}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=COPY_X}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {copy into the NMOS side, 1/10 of M1. Its match to M1 sets the period} 470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 W=40.0 L=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=MG}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=CHARGE_X}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
T {charge source, 1/10 of M1. Its error cancels to first order in the period} 870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 W=160 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=IN_X}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=DRAIN}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VDDA}
T {input cascode. The same device and density as M5 and M6 keeps IN_X, COPY_X and CHARGE_X together} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M5 W=16 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=COPY_X}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=NIN}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=VDDA}
T {copy cascode} 470 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M6 W=16 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=CHARGE_X}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=VCP}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=CAP}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=VDDA}
T {charge cascode, keeps 0.18 V up to CAP = 1.185 V at ss_cold} 870 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 -600 0 0 {name=R1A W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -630 0 1 {name=l25 lab=MG}
C {lab_pin.sym} 3600 -570 0 1 {name=l26 lab=VCP_1}
C {lab_pin.sym} 3580 -600 0 0 {name=l27 lab=VSSA}
T {R1, about 200 kOhm at 1 uA, puts VCP 0.2 V below MG, so the mirror drains sit about 0.2 V below VDDA. Five straight 40 um segments, the height of the capacitor row in the layout. The four inner heads add about 2%} 3640 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 -600 0 0 {name=R1B W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -630 0 1 {name=l28 lab=VCP_1}
C {lab_pin.sym} 3800 -570 0 1 {name=l29 lab=VCP_2}
C {lab_pin.sym} 3780 -600 0 0 {name=l30 lab=VSSA}
T {R1 segment} 3840 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 -600 0 0 {name=R1C W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -630 0 1 {name=l31 lab=VCP_2}
C {lab_pin.sym} 4000 -570 0 1 {name=l32 lab=VCP_3}
C {lab_pin.sym} 3980 -600 0 0 {name=l33 lab=VSSA}
T {R1 segment} 4040 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 -600 0 0 {name=R1D W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -630 0 1 {name=l34 lab=VCP_3}
C {lab_pin.sym} 4200 -570 0 1 {name=l35 lab=VCP_4}
C {lab_pin.sym} 4180 -600 0 0 {name=l36 lab=VSSA}
T {R1 segment} 4240 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -600 0 0 {name=R1E W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -630 0 1 {name=l37 lab=VCP_4}
C {lab_pin.sym} 4400 -570 0 1 {name=l38 lab=VCP}
C {lab_pin.sym} 4380 -600 0 0 {name=l39 lab=VSSA}
T {R1 segment} 4440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M7 W=2 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l40 lab=VCP}
C {lab_pin.sym} 1180 300 0 0 {name=l41 lab=NBIAS}
C {lab_pin.sym} 1220 330 0 1 {name=l42 lab=VSSA}
C {lab_pin.sym} 1220 300 0 1 {name=l43 lab=VSSA}
T {1 uA through R1} 1270 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M8 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 1180 -300 0 0 {name=l45 lab=PBIAS}
C {lab_pin.sym} 1220 -270 0 1 {name=l46 lab=MG}
C {lab_pin.sym} 1220 -300 0 1 {name=l47 lab=VDDA}
T {returns the 1 uA of R1 into MG, so the follower carries only its own bias} 1270 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -300 0 0 {name=M9 W=40 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l48 lab=VDDA}
C {lab_pin.sym} 1580 -300 0 0 {name=l49 lab=DRAIN_SENSE}
C {lab_pin.sym} 1620 -270 0 1 {name=l50 lab=MG}
C {lab_pin.sym} 1620 -300 0 1 {name=l51 lab=MG}
T {MG follower in its own p-well in deep n-well, because body effect at MG = 1.4 V would lift DRAIN into the input cascode at ff_hot} 1670 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M10 W=50 L=1 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l52 lab=MG}
C {lab_pin.sym} 1580 0 0 0 {name=l53 lab=NX}
C {lab_pin.sym} 1620 30 0 1 {name=l54 lab=VSSA}
C {lab_pin.sym} 1620 0 0 1 {name=l55 lab=VSSA}
T {follower bias, ten times the density of M16 for about the sensor current, so the MG pole tracks the input gm} 1670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M11 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l56 lab=MG}
C {lab_pin.sym} 1580 300 0 0 {name=l57 lab=NBIAS}
C {lab_pin.sym} 1620 330 0 1 {name=l58 lab=VSSA}
C {lab_pin.sym} 1620 300 0 1 {name=l59 lab=VSSA}
T {bias floor for the lowest currents} 1670 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l60 lab=MG}
C {lab_pin.sym} 1980 -300 0 0 {name=l61 lab=MG}
C {lab_pin.sym} 2020 -270 0 1 {name=l62 lab=START_X}
C {lab_pin.sym} 2020 -300 0 1 {name=l63 lab=VSSA}
T {start-up. At release MG shares its charge with DRAIN, which is parked at VSSA, and lands near its working point} 2070 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l64 lab=START_X}
C {lab_pin.sym} 1980 0 0 0 {name=l65 lab=PD_B}
C {lab_pin.sym} 2020 30 0 1 {name=l66 lab=DRAIN}
C {lab_pin.sym} 2020 0 0 1 {name=l67 lab=VSSA}
T {opens the start-up path in power-down} 2070 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l68 lab=VDDA}
C {lab_pin.sym} 2780 600 0 0 {name=l69 lab=PD}
C {lab_pin.sym} 2820 630 0 1 {name=l70 lab=START_P}
C {lab_pin.sym} 2820 600 0 1 {name=l71 lab=VDDA}
T {cuts the start-up detector in power-down} 2870 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=M33 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l72 lab=START_P}
C {lab_pin.sym} 2780 800 0 0 {name=l73 lab=DRAIN}
C {lab_pin.sym} 2820 830 0 1 {name=l74 lab=START_G}
C {lab_pin.sym} 2820 800 0 1 {name=l75 lab=VDDA}
T {start-up detector, on only while DRAIN is more than a threshold below VDDA, which never happens once the loop runs} 2870 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=M34 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l76 lab=START_G}
C {lab_pin.sym} 2780 1000 0 0 {name=l77 lab=PD}
C {lab_pin.sym} 2820 1030 0 1 {name=l78 lab=VSSA}
C {lab_pin.sym} 2820 1000 0 1 {name=l79 lab=VSSA}
T {start-up reset in power-down} 2870 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=M35 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l80 lab=START_G}
C {lab_pin.sym} 3180 1000 0 0 {name=l81 lab=NBIAS}
C {lab_pin.sym} 3220 1030 0 1 {name=l82 lab=VSSA}
C {lab_pin.sym} 3220 1000 0 1 {name=l83 lab=VSSA}
T {start-up release, about 0.2 uA} 3270 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 800 0 0 {name=M36 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l84 lab=MG}
C {lab_pin.sym} 3180 800 0 0 {name=l85 lab=START_G}
C {lab_pin.sym} 3220 830 0 1 {name=l86 lab=VSSA}
C {lab_pin.sym} 3220 800 0 1 {name=l87 lab=VSSA}
T {start-up pull-down of MG. Without it MG settles a threshold above DRAIN after release, the input carries only the sensor current and DRAIN stays at SENSE} 3270 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -300 0 0 {name=R2 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -330 0 1 {name=l88 lab=DRAIN_SENSE}
C {lab_pin.sym} 2400 -270 0 1 {name=l89 lab=DRAIN_Z}
C {lab_pin.sym} 2380 -300 0 0 {name=l90 lab=VSSA}
T {about 2 kOhm, the zero that keeps 50 degrees at 10 kOhm and 100 kOhm} 2440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M14 W=180 L=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 2380 0 0 0 {name=l92 lab=DRAIN_Z}
C {lab_pin.sym} 2420 30 0 1 {name=l93 lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=l94 lab=VSSA}
T {30 pF MOS capacitor, the dominant pole of the MG loop} 2470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M15 W=20 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l95 lab=NIN}
C {lab_pin.sym} -20 600 0 0 {name=l96 lab=VCN}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=DIODE_X}
C {lab_pin.sym} 20 600 0 1 {name=l98 lab=VSSA}
T {diode-side cascode} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M16 W=40 L=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l99 lab=DIODE_X}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=NX}
C {lab_pin.sym} 20 830 0 1 {name=l101 lab=VSSA}
C {lab_pin.sym} 20 800 0 1 {name=l102 lab=VSSA}
T {NMOS diode, 320 um2 for about 0.6% against the sink at 1 MOhm. W/L 5 puts NX about 55 mV up at 1.5 nA and ff_hot, where a denser diode sits at VGS = 0, NX loses its follower load and the diode cascode falls into triode} 70 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M17 W=40 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l103 lab=SINK}
C {lab_pin.sym} 380 600 0 0 {name=l104 lab=VCN}
C {lab_pin.sym} 420 630 0 1 {name=l105 lab=SINK_X}
C {lab_pin.sym} 420 600 0 1 {name=l106 lab=VSSA}
T {sink cascode, steered into CAP or the dump in ramp_latch. Drawn as one two-finger unit around a shared drain, because at 1.5 nA and ff_hot a second drain diffusion on SINK leaked enough to shorten the period by about 4%} 470 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M18 W=80 L=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l107 lab=SINK_X}
C {lab_pin.sym} 380 800 0 0 {name=l108 lab=NX}
C {lab_pin.sym} 420 830 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 420 800 0 1 {name=l110 lab=VSSA}
T {sink, twice M16, never switched} 470 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M19 W=40 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 780 600 0 0 {name=l112 lab=NIN_SENSE}
C {lab_pin.sym} 820 630 0 1 {name=l113 lab=NX}
C {lab_pin.sym} 820 600 0 1 {name=l114 lab=VSSA}
T {NX follower. NIN sits a VGS above NX, so the diode cascode keeps its headroom at ff_hot, where NX is near 0.11 V. lvt and wide, so NIN stays under the copy cascode at ss_cold and 50 uA} 870 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M20 W=10 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l115 lab=NX}
C {lab_pin.sym} 780 900 0 0 {name=l116 lab=NX}
C {lab_pin.sym} 820 930 0 1 {name=l117 lab=VSSA}
C {lab_pin.sym} 820 900 0 1 {name=l118 lab=VSSA}
T {NX load at twice the density of M16, about twice the diode current, damps the NX loop} 870 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M21 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l119 lab=NX}
C {lab_pin.sym} 1180 900 0 0 {name=l120 lab=NBIAS}
C {lab_pin.sym} 1220 930 0 1 {name=l121 lab=VSSA}
C {lab_pin.sym} 1220 900 0 1 {name=l122 lab=VSSA}
T {bias floor of the NX follower} 1270 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 1 {name=l123 lab=NIN_SENSE}
C {lab_pin.sym} 800 1230 0 1 {name=l124 lab=NIN_Z}
C {lab_pin.sym} 780 1200 0 0 {name=l125 lab=VSSA}
T {about 6 kOhm, zero of the NX loop} 840 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M22 W=60 L=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l126 lab=VSSA}
C {lab_pin.sym} 1180 1200 0 0 {name=l127 lab=NIN_Z}
C {lab_pin.sym} 1220 1230 0 1 {name=l128 lab=VSSA}
C {lab_pin.sym} 1220 1200 0 1 {name=l129 lab=VSSA}
T {5 pF MOS capacitor, dominant pole of the NX loop} 1270 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M23 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l130 lab=VDDA}
C {lab_pin.sym} 1580 600 0 0 {name=l131 lab=MG}
C {lab_pin.sym} 1620 630 0 1 {name=l132 lab=BIAS_X}
C {lab_pin.sym} 1620 600 0 1 {name=l133 lab=VDDA}
T {1/20 copy feeds the NMOS cascode bias} 1670 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M24 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l134 lab=BIAS_X}
C {lab_pin.sym} 1580 800 0 0 {name=l135 lab=VCP}
C {lab_pin.sym} 1620 830 0 1 {name=l136 lab=VCN}
C {lab_pin.sym} 1620 800 0 1 {name=l137 lab=VDDA}
T {cascode of M23} 1670 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M25 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l138 lab=VCN}
C {lab_pin.sym} 1580 1000 0 0 {name=l139 lab=VCN}
C {lab_pin.sym} 1620 1030 0 1 {name=l140 lab=VSSA}
C {lab_pin.sym} 1620 1000 0 1 {name=l141 lab=VSSA}
T {weak diode, about 1/12 of the cascode density, leaves M16 and M18 0.1 V to 0.17 V} 1670 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M26 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l142 lab=VDDA}
C {lab_pin.sym} 1980 600 0 0 {name=l143 lab=PD_B}
C {lab_pin.sym} 2020 630 0 1 {name=l144 lab=MG}
C {lab_pin.sym} 2020 600 0 1 {name=l145 lab=VDDA}
T {power-down pull-up of MG turns every copy off} 2070 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l146 lab=DRAIN_SENSE}
C {lab_pin.sym} 1980 800 0 0 {name=l147 lab=PD}
C {lab_pin.sym} 2020 830 0 1 {name=l148 lab=VSSA}
C {lab_pin.sym} 2020 800 0 1 {name=l149 lab=VSSA}
T {parks DRAIN at VSSA, so SENSE cannot overshoot at release} 2070 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M28 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l150 lab=NX}
C {lab_pin.sym} 1980 1000 0 0 {name=l151 lab=PD}
C {lab_pin.sym} 2020 1030 0 1 {name=l152 lab=VSSA}
C {lab_pin.sym} 2020 1000 0 1 {name=l153 lab=VSSA}
T {power-down pull-down of NX} 2070 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M29 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l154 lab=NIN_SENSE}
C {lab_pin.sym} 1980 1200 0 0 {name=l155 lab=PD}
C {lab_pin.sym} 2020 1230 0 1 {name=l156 lab=VSSA}
C {lab_pin.sym} 2020 1200 0 1 {name=l157 lab=VSSA}
T {power-down pull-down of NIN} 2070 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=M30 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l158 lab=VCN}
C {lab_pin.sym} 1980 1400 0 0 {name=l159 lab=PD}
C {lab_pin.sym} 2020 1430 0 1 {name=l160 lab=VSSA}
C {lab_pin.sym} 2020 1400 0 1 {name=l161 lab=VSSA}
T {power-down pull-down of VCN} 2070 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M31P W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l162 lab=VDDA}
C {lab_pin.sym} 2380 600 0 0 {name=l163 lab=PD}
C {lab_pin.sym} 2420 630 0 1 {name=l164 lab=PD_B}
C {lab_pin.sym} 2420 600 0 1 {name=l165 lab=VDDA}
T {PD_B inverter} 2470 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 720 0 0 {name=M31N W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 690 0 1 {name=l166 lab=PD_B}
C {lab_pin.sym} 2380 720 0 0 {name=l167 lab=PD}
C {lab_pin.sym} 2420 750 0 1 {name=l168 lab=VSSA}
C {lab_pin.sym} 2420 720 0 1 {name=l169 lab=VSSA}
T {PD_B inverter} 2470 700 0 0 0.2 0.2 {}
T {Generated by tools/osc_schematics.py, which holds the sizes and reasons} -600 -700 0 0 0.2 0.2 {}
