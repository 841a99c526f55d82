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
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1 W=14 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 380 300 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 420 330 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 420 300 0 1 {name=l4 lab=VSSA}
T {tail, about 12 uA, which with 64 kOhm loads keeps the gain of 8 and puts the pole near 2.5 ns for the wiring of the drawn core. L = 2 keeps the channel charge that it draws through the pair at release small} 470 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=NA}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=INM}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=VSSA}
T {input pair, 32 um2 each for 0.84 mV of pair offset sigma. L = 2 keeps its drain capacitance low} 270 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M3 W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VSSA}
T {input pair, interdigitated with M2} 670 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -1400 0 0 {name=R1 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1430 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 200 -1370 0 1 {name=l14 lab=NA_R1}
T {poly load, four units of 16 kOhm in series for a common-centroid pair. A gain of about 8, and 0.4% matching where an lvt load would add 3 mV of offset} 240 -1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -1400 0 1 {name=l15 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 -1100 0 0 {name=R2 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1130 0 1 {name=l16 lab=NA_R1}
C {lab_pin.sym} 200 -1070 0 1 {name=l17 lab=NA_R2}
T {poly load, four units of 16 kOhm in series for a common-centroid pair. A gain of about 8, and 0.4% matching where an lvt load would add 3 mV of offset} 240 -1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -1100 0 1 {name=l18 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 -800 0 0 {name=R3 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -830 0 1 {name=l19 lab=NA_R2}
C {lab_pin.sym} 200 -770 0 1 {name=l20 lab=NA_R3}
T {poly load, four units of 16 kOhm in series for a common-centroid pair. A gain of about 8, and 0.4% matching where an lvt load would add 3 mV of offset} 240 -810 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -800 0 1 {name=l21 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=R4 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -530 0 1 {name=l22 lab=NA_R3}
C {lab_pin.sym} 200 -470 0 1 {name=l23 lab=NA}
T {poly load, four units of 16 kOhm in series for a common-centroid pair. A gain of about 8, and 0.4% matching where an lvt load would add 3 mV of offset} 240 -510 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -500 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 -1400 0 0 {name=R5 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1430 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 600 -1370 0 1 {name=l26 lab=NB_R1}
T {poly load, four units of 16 kOhm in series for a common-centroid pair. A gain of about 8, and 0.4% matching where an lvt load would add 3 mV of offset} 640 -1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -1400 0 1 {name=l27 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 -1100 0 0 {name=R6 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1130 0 1 {name=l28 lab=NB_R1}
C {lab_pin.sym} 600 -1070 0 1 {name=l29 lab=NB_R2}
T {poly load, four units of 16 kOhm in series for a common-centroid pair. A gain of about 8, and 0.4% matching where an lvt load would add 3 mV of offset} 640 -1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -1100 0 1 {name=l30 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 -800 0 0 {name=R7 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -830 0 1 {name=l31 lab=NB_R2}
C {lab_pin.sym} 600 -770 0 1 {name=l32 lab=NB_R3}
T {poly load, four units of 16 kOhm in series for a common-centroid pair. A gain of about 8, and 0.4% matching where an lvt load would add 3 mV of offset} 640 -810 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -800 0 1 {name=l33 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=R8 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -530 0 1 {name=l34 lab=NB_R3}
C {lab_pin.sym} 600 -470 0 1 {name=l35 lab=NB}
T {poly load, four units of 16 kOhm in series for a common-centroid pair. A gain of about 8, and 0.4% matching where an lvt load would add 3 mV of offset} 640 -510 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -500 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M4 W=16 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l37 lab=TAIL2}
C {lab_pin.sym} 980 300 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 1020 330 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 1020 300 0 1 {name=l40 lab=VSSA}
T {tail, about 14 uA, so that N2 and N3 slew in a few nanoseconds with the wiring of the drawn core. A short gate, because the channel that forms at release draws charge from TAIL2 and through M5 and M6 from N2} 1070 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M5 W=2 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l41 lab=N2}
C {lab_pin.sym} 880 100 0 0 {name=l42 lab=NA}
C {lab_pin.sym} 920 130 0 1 {name=l43 lab=TAIL2}
C {lab_pin.sym} 920 100 0 1 {name=l44 lab=VSSA}
T {second pair, small and fast, its offset is divided by the preamplifier gain} 970 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M6 W=2 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l45 lab=NC}
C {lab_pin.sym} 1080 100 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1120 130 0 1 {name=l47 lab=TAIL2}
C {lab_pin.sym} 1120 100 0 1 {name=l48 lab=VSSA}
T {second pair, matches M5} 1170 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=M7 W=1.68 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 880 -200 0 0 {name=l50 lab=NC}
C {lab_pin.sym} 920 -170 0 1 {name=l51 lab=NC}
C {lab_pin.sym} 920 -200 0 1 {name=l52 lab=VDDA}
T {mirror diode, its level is the balance point of N2} 970 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=M8 W=1.68 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1080 -200 0 0 {name=l54 lab=NC}
C {lab_pin.sym} 1120 -170 0 1 {name=l55 lab=N2}
C {lab_pin.sym} 1120 -200 0 1 {name=l56 lab=VDDA}
T {mirror, matches M7} 1170 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 880 -500 0 0 {name=l58 lab=PD_B}
C {lab_pin.sym} 920 -470 0 1 {name=l59 lab=NC}
C {lab_pin.sym} 920 -500 0 1 {name=l60 lab=VDDA}
T {power-down clamp. With NC and N2 at VDDA, M7 and M8 see no VSD and cannot leak} 970 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1080 -500 0 0 {name=l62 lab=PD_B}
C {lab_pin.sym} 1120 -470 0 1 {name=l63 lab=N2}
C {lab_pin.sym} 1120 -500 0 1 {name=l64 lab=VDDA}
T {power-down clamp, holds N2 high so that M9 starts off at release and HI cannot pulse} 1170 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=M15 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1380 -500 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 1420 -470 0 1 {name=l67 lab=VDDA_SW}
C {lab_pin.sym} 1420 -500 0 1 {name=l68 lab=VDDA}
T {header of M9 alone. In power-down its source then floats down, where on VDDA it would leak into the N3 clamp} 1470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=M9 W=1.68 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l69 lab=VDDA_SW}
C {lab_pin.sym} 1380 -200 0 0 {name=l70 lab=N2}
C {lab_pin.sym} 1420 -170 0 1 {name=l71 lab=N3}
C {lab_pin.sym} 1420 -200 0 1 {name=l72 lab=VDDA}
T {copy of M7, so that N3 switches where N2 passes V(NC). It pulls N3 up on the critical edge} 1470 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M10 W=9.6 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l73 lab=N3}
C {lab_pin.sym} 1380 300 0 0 {name=l74 lab=NBIAS}
C {lab_pin.sym} 1420 330 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 1420 300 0 1 {name=l76 lab=VSSA}
T {sink of about 8 uA, a tenth above the current of M7, so that HI waits for about 0.05 mV past VTH_HI. This keeps the slow-ramp delay positive} 1470 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l77 lab=N3}
C {lab_pin.sym} 1380 600 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 1420 630 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 1420 600 0 1 {name=l80 lab=VSSA}
T {power-down clamp, holds OUT low} 1470 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M12P W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 1680 -200 0 0 {name=l82 lab=N3}
C {lab_pin.sym} 1720 -170 0 1 {name=l83 lab=N4}
C {lab_pin.sym} 1720 -200 0 1 {name=l84 lab=VDDA}
T {first inverter, weak pull-up} 1770 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 100 0 0 {name=M12N W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l85 lab=N4}
C {lab_pin.sym} 1680 100 0 0 {name=l86 lab=N3}
C {lab_pin.sym} 1720 130 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 1720 100 0 1 {name=l88 lab=VSSA}
T {lvt pull-down sets a low trip, so N3 needs a short rise} 1770 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M13P W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1980 -200 0 0 {name=l90 lab=N4}
C {lab_pin.sym} 2020 -170 0 1 {name=l91 lab=OUT}
C {lab_pin.sym} 2020 -200 0 1 {name=l92 lab=VDDA}
T {output inverter, drives the latch through about 35 fF of drawn line} 2070 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -80 0 0 {name=M13N W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 1980 -80 0 0 {name=l94 lab=N4}
C {lab_pin.sym} 2020 -50 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 2020 -80 0 1 {name=l96 lab=VSSA}
T {output inverter} 2070 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=M16P W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 1980 200 0 0 {name=l98 lab=PD}
C {lab_pin.sym} 2020 230 0 1 {name=l99 lab=PD_B}
C {lab_pin.sym} 2020 200 0 1 {name=l100 lab=VDDA}
T {PD_B inverter} 2070 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=M16N W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l101 lab=PD_B}
C {lab_pin.sym} 1980 320 0 0 {name=l102 lab=PD}
C {lab_pin.sym} 2020 350 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 2020 320 0 1 {name=l104 lab=VSSA}
T {PD_B inverter} 2070 300 0 0 0.2 0.2 {}
T {Generated by tools/osc_schematics.py, which holds the sizes and reasons} -600 -700 0 0 0.2 0.2 {}
