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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=M20 W=32 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 980 -800 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 1020 -770 0 1 {name=l3 lab=VDDA_SW}
C {lab_pin.sym} 1020 -800 0 1 {name=l4 lab=VDDA}
T {header of every lvt source, which would leak about 30 nA at ff_hot with VSG = 0. Wide, because its drop comes off their VSG} 1070 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=M1 W=24 L=4 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l5 lab=VDDA_SW}
C {lab_pin.sym} 380 -500 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} 420 -470 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 -500 0 1 {name=l8 lab=VDDA}
T {tail, 5.5 uA in 4 um fingers like the PBIAS diode} 470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M2 W=72 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=INM}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=NA}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=VDDA}
T {lvt input pair, 144 um2 each for 1.3 mV of pair offset sigma. Its well is on VDDA, which lifts VSG and leaves the loads 0.2 V more at ff_hot} 270 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M3 W=72 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=NB}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=VDDA}
T {input pair, interdigitated with M2} 670 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R1 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l17 lab=NA}
C {lab_pin.sym} 200 630 0 1 {name=l18 lab=NA_R1}
T {poly load, four units of 42 kOhm in series for a common-centroid pair. A gain of 8 that still leaves the pair 0.27 V of VSD at ff_hot} 240 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 600 0 1 {name=l19 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 900 0 0 {name=R2 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 870 0 1 {name=l20 lab=NA_R1}
C {lab_pin.sym} 200 930 0 1 {name=l21 lab=NA_R2}
T {poly load, four units of 42 kOhm in series for a common-centroid pair. A gain of 8 that still leaves the pair 0.27 V of VSD at ff_hot} 240 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 900 0 1 {name=l22 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R3 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l23 lab=NA_R2}
C {lab_pin.sym} 200 1230 0 1 {name=l24 lab=NA_R3}
T {poly load, four units of 42 kOhm in series for a common-centroid pair. A gain of 8 that still leaves the pair 0.27 V of VSD at ff_hot} 240 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1200 0 1 {name=l25 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=R4 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1470 0 1 {name=l26 lab=NA_R3}
C {lab_pin.sym} 200 1530 0 1 {name=l27 lab=VSSA}
T {poly load, four units of 42 kOhm in series for a common-centroid pair. A gain of 8 that still leaves the pair 0.27 V of VSD at ff_hot} 240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1500 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R5 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l29 lab=NB}
C {lab_pin.sym} 600 630 0 1 {name=l30 lab=NB_R1}
T {poly load, four units of 42 kOhm in series for a common-centroid pair. A gain of 8 that still leaves the pair 0.27 V of VSD at ff_hot} 640 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 600 0 1 {name=l31 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=R6 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 1 {name=l32 lab=NB_R1}
C {lab_pin.sym} 600 930 0 1 {name=l33 lab=NB_R2}
T {poly load, four units of 42 kOhm in series for a common-centroid pair. A gain of 8 that still leaves the pair 0.27 V of VSD at ff_hot} 640 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 900 0 1 {name=l34 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=R7 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 1 {name=l35 lab=NB_R2}
C {lab_pin.sym} 600 1230 0 1 {name=l36 lab=NB_R3}
T {poly load, four units of 42 kOhm in series for a common-centroid pair. A gain of 8 that still leaves the pair 0.27 V of VSD at ff_hot} 640 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1200 0 1 {name=l37 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R8 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 0 1 {name=l38 lab=NB_R3}
C {lab_pin.sym} 600 1530 0 1 {name=l39 lab=VSSA}
T {poly load, four units of 42 kOhm in series for a common-centroid pair. A gain of 8 that still leaves the pair 0.27 V of VSD at ff_hot} 640 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1500 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -500 0 0 {name=M4 W=16 L=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l41 lab=VDDA_SW}
C {lab_pin.sym} 980 -500 0 0 {name=l42 lab=PBIAS}
C {lab_pin.sym} 1020 -470 0 1 {name=l43 lab=TAIL2}
C {lab_pin.sym} 1020 -500 0 1 {name=l44 lab=VDDA}
T {tail, 3.6 uA} 1070 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M5 W=6 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l45 lab=TAIL2}
C {lab_pin.sym} 880 -300 0 0 {name=l46 lab=NA}
C {lab_pin.sym} 920 -270 0 1 {name=l47 lab=N2}
C {lab_pin.sym} 920 -300 0 1 {name=l48 lab=VDDA}
T {second pair, 6 um2 of lvt, well on VDDA like the input pair. Its offset is divided by the preamplifier gain} 970 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M6 W=6 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l49 lab=TAIL2}
C {lab_pin.sym} 1080 -300 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1120 -270 0 1 {name=l51 lab=NC}
C {lab_pin.sym} 1120 -300 0 1 {name=l52 lab=VDDA}
T {second pair, matches M5} 1170 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M7 W=1 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l53 lab=NC}
C {lab_pin.sym} 880 200 0 0 {name=l54 lab=NC}
C {lab_pin.sym} 920 230 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 920 200 0 1 {name=l56 lab=VSSA}
T {mirror diode, its level is the balance point of N2} 970 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M8 W=1 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l57 lab=N2}
C {lab_pin.sym} 1080 200 0 0 {name=l58 lab=NC}
C {lab_pin.sym} 1120 230 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 1120 200 0 1 {name=l60 lab=VSSA}
T {mirror, matches M7} 1170 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M9 W=1 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=N3}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=N2}
C {lab_pin.sym} 1420 230 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=VSSA}
T {copy of M7, so that N3 switches where N2 passes V(NC). It pulls N3 down on the critical edge} 1470 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=M10 W=8.8 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l65 lab=VDDA_SW}
C {lab_pin.sym} 1380 -500 0 0 {name=l66 lab=PBIAS}
C {lab_pin.sym} 1420 -470 0 1 {name=l67 lab=N3}
C {lab_pin.sym} 1420 -500 0 1 {name=l68 lab=VDDA}
T {source a tenth above the current of M7, about 2 uA, so that LO waits for about 0.05 mV below VTH_LO. At the balance current the trip wandered by 0.8 mV from ramp to ramp at 1 MOhm} 1470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l69 lab=N2}
C {lab_pin.sym} 1080 600 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 1120 630 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 1120 600 0 1 {name=l72 lab=VSSA}
T {power-down clamp, holds N2 low so that M9 starts off} 1170 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l73 lab=N4}
C {lab_pin.sym} 1680 300 0 0 {name=l74 lab=PD}
C {lab_pin.sym} 1720 330 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 1720 300 0 1 {name=l76 lab=VSSA}
T {power-down clamp, holds OUT high. Every clamp pulls low, so none can charge VDDA_SW through an lvt device} 1770 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=M12P W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l77 lab=VDDA_SW}
C {lab_pin.sym} 1680 -300 0 0 {name=l78 lab=N3}
C {lab_pin.sym} 1720 -270 0 1 {name=l79 lab=N4}
C {lab_pin.sym} 1720 -300 0 1 {name=l80 lab=VDDA_SW}
T {first inverter, lvt pull-up sets a high trip, so N3 needs a short fall} 1770 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M12N W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l81 lab=N4}
C {lab_pin.sym} 1680 0 0 0 {name=l82 lab=N3}
C {lab_pin.sym} 1720 30 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 1720 0 0 1 {name=l84 lab=VSSA}
T {first inverter, weak pull-down} 1770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M13P W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1980 -300 0 0 {name=l86 lab=N4}
C {lab_pin.sym} 2020 -270 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 2020 -300 0 1 {name=l88 lab=VDDA}
T {output inverter} 2070 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=M13N W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 1 {name=l89 lab=OUT}
C {lab_pin.sym} 1980 -180 0 0 {name=l90 lab=N4}
C {lab_pin.sym} 2020 -150 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 2020 -180 0 1 {name=l92 lab=VSSA}
T {output inverter, drives the latch} 2070 -200 0 0 0.2 0.2 {}
T {Generated by tools/osc_schematics.py, which holds the sizes and reasons} -600 -700 0 0 0.2 0.2 {}
