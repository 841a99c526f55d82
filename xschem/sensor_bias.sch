v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VBIAS}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=SENSE}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=DRAIN}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=MG}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=NBIAS}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=6 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {Input pair, SENSE side. Bulk on VDDA, so body effect lifts TAIL at 50 mV common mode and the pair stays saturated at ff_hot. W/L 1 balances that against tail headroom at 0.5 V, ss_cold.} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=6 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {Input pair, VBIAS side, bulk on VDDA as M1. 36 um2 for about 1 mV of offset.} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=CAS1}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {Load, lower half of a self-cascoded lvt diode. Low VGS keeps the pair drains well below TAIL at 50 mV common mode.} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 W=64 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=CAS1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSSA}
T {Load, upper half. W/L 16 times that of M3, so M3 sits just in saturation. L=2 raises the first-stage gain against the offset from STAGE1 and DIODE sitting at different voltages. A longer L adds DIODE capacitance that costs margin at 33 MOhm.} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M5 W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=CAS2}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSSA}
T {Load mirror, lower half, matches M3.} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M6 W=64 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=CAS2}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSSA}
T {Load mirror, upper half, matches M4.} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M7 W=10 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l25 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} -20 320 0 1 {name=l26 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 320 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {Supply switch for the tail and output sources. Cuts about 14 nA of lvt leakage in power-down at ff_hot. Wide, so it drops under 10 mV.} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=M8 W=4 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 320 0 1 {name=l30 sig_type=std_logic lab=MG}
C {lab_pin.sym} 420 290 0 0 {name=l31 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 420 320 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {Tail copy of the sensor current, 1/20 of the mirror input by W/L, regular Vt like every device on MG. Keeps OTA bandwidth in step with the SENSE pole. Short L keeps its gate off the MG line.} 340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 320 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l33 sig_type=std_logic lab=FLOOR1}
C {lab_pin.sym} 780 320 0 1 {name=l34 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 820 320 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {Tail floor, six stacked long devices from PBIAS give a few nA. A larger floor costs phase margin at 33 MOhm.} 740 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 320 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=l37 sig_type=std_logic lab=FLOOR2}
C {lab_pin.sym} 1180 320 0 1 {name=l38 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 290 0 0 {name=l39 sig_type=std_logic lab=FLOOR1}
C {lab_pin.sym} 1220 320 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 1140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 320 0 0 {name=M11 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 350 0 0 {name=l41 sig_type=std_logic lab=FLOOR3}
C {lab_pin.sym} 1580 320 0 1 {name=l42 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1620 290 0 0 {name=l43 sig_type=std_logic lab=FLOOR2}
C {lab_pin.sym} 1620 320 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 1540 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 320 0 0 {name=M12 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=l45 sig_type=std_logic lab=FLOOR4}
C {lab_pin.sym} 1980 320 0 1 {name=l46 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2020 290 0 0 {name=l47 sig_type=std_logic lab=FLOOR3}
C {lab_pin.sym} 2020 320 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 1940 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=M29 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 sig_type=std_logic lab=FLOOR5}
C {lab_pin.sym} -20 640 0 1 {name=l50 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 610 0 0 {name=l51 sig_type=std_logic lab=FLOOR4}
C {lab_pin.sym} 20 640 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 0 {name=M30 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 640 0 1 {name=l54 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 610 0 0 {name=l55 sig_type=std_logic lab=FLOOR5}
C {lab_pin.sym} 420 640 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 640 0 0 {name=M13 W=20 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l57 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 780 640 0 1 {name=l58 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 820 670 0 0 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 640 0 0 {name=l60 sig_type=std_logic lab=VSSA}
T {Second stage. W/L 40 puts STAGE1 inside the window between the load diode and the pair drains at both bias ends.} 740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 640 0 0 {name=M14 W=8 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l61 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1180 640 0 1 {name=l62 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 610 0 0 {name=l63 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 1220 640 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {Second-stage source, two PBIAS units (2 uA). Also the drive budget of the pass gate.} 1140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 640 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 610 0 0 {name=l65 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1600 670 0 0 {name=l66 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 1580 640 0 1 {name=l67 sig_type=std_logic lab=VSSA}
T {Nulling resistor, about 37 kOhm, moves the right-half-plane zero of C1.} 1540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 640 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 610 0 0 {name=l68 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 2000 670 0 0 {name=l69 sig_type=std_logic lab=GATE}
T {Miller capacitor, about 1.5 pF. With the 1/20 tail copy, GBW is about a tenth of the SENSE pole, which leaves room for the excess tail current at 33 MOhm, ff_hot.} 1940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M15 W=40 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l70 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} -20 960 0 1 {name=l71 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 990 0 0 {name=l72 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 20 960 0 0 {name=l73 sig_type=std_logic lab=VSSA}
T {Pass device. Regular Vt keeps its leakage into the sensor under 1 nA at ff_hot. W/L 80 gives VGS of 0.8 V at 50 uA, ss_cold.} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M16 W=0.8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l74 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 380 960 0 1 {name=l75 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 990 0 0 {name=l76 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 420 960 0 0 {name=l77 sig_type=std_logic lab=VSSA}
T {Drive limit, 1/50 replica of M15. Sinks the 2 uA of M14 when the pass current reaches about 100 uA (shorted sensor).} 340 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l78 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 780 960 0 1 {name=l79 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 990 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 960 0 0 {name=l81 sig_type=std_logic lab=VSSA}
T {Parks the pass gate at VSSA in power-down, so no sensor current flows.} 740 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l82 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1180 960 0 1 {name=l83 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 990 0 0 {name=l84 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 960 0 0 {name=l85 sig_type=std_logic lab=VSSA}
T {Arms the wake boost in power-down.} 1140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 960 0 0 {name=M19 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l86 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 1580 960 0 1 {name=l87 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1620 930 0 0 {name=l88 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 1620 960 0 0 {name=l89 sig_type=std_logic lab=VDDA}
T {Replica of the tail floor for the boost detector.} 1540 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 960 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 990 0 0 {name=l90 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 1980 960 0 1 {name=l91 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2020 930 0 0 {name=l92 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 2020 960 0 0 {name=l93 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 1940 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l94 sig_type=std_logic lab=REF3}
C {lab_pin.sym} -20 1280 0 1 {name=l95 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 1250 0 0 {name=l96 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 20 1280 0 0 {name=l97 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1280 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1310 0 0 {name=l98 sig_type=std_logic lab=REF4}
C {lab_pin.sym} 380 1280 0 1 {name=l99 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 1250 0 0 {name=l100 sig_type=std_logic lab=REF3}
C {lab_pin.sym} 420 1280 0 0 {name=l101 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1280 0 0 {name=M31 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1310 0 0 {name=l102 sig_type=std_logic lab=REF5}
C {lab_pin.sym} 780 1280 0 1 {name=l103 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 1250 0 0 {name=l104 sig_type=std_logic lab=REF4}
C {lab_pin.sym} 820 1280 0 0 {name=l105 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 740 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1280 0 0 {name=M32 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1310 0 0 {name=l106 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1180 1280 0 1 {name=l107 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 1250 0 0 {name=l108 sig_type=std_logic lab=REF5}
C {lab_pin.sym} 1220 1280 0 0 {name=l109 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 1140 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1280 0 0 {name=M23 W=4 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1310 0 0 {name=l110 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1580 1280 0 1 {name=l111 sig_type=std_logic lab=MG}
C {lab_pin.sym} 1620 1250 0 0 {name=l112 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 1620 1280 0 0 {name=l113 sig_type=std_logic lab=VDDA}
T {Replica of the tail copy M8. DETECT compares the whole tail current with 1.5 times the DIODE branch current.} 1540 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1280 0 0 {name=M24 W=12 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 0 {name=l114 sig_type=std_logic lab=CAS3}
C {lab_pin.sym} 1980 1280 0 1 {name=l115 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 2020 1310 0 0 {name=l116 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 1280 0 0 {name=l117 sig_type=std_logic lab=VSSA}
T {1.5 times M3. DETECT falls once more than 2/3 of the tail runs in the SENSE branch.} 1940 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=M25 W=48 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l118 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} -20 1600 0 1 {name=l119 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 20 1630 0 0 {name=l120 sig_type=std_logic lab=CAS3}
C {lab_pin.sym} 20 1600 0 0 {name=l121 sig_type=std_logic lab=VSSA}
T {1.5 times M4.} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=M26 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1630 0 0 {name=l122 sig_type=std_logic lab=DETECT_B}
C {lab_pin.sym} 380 1600 0 1 {name=l123 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 420 1570 0 0 {name=l124 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1600 0 0 {name=l125 sig_type=std_logic lab=VDDA}
T {Detector inverter.} 340 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M27 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l126 sig_type=std_logic lab=DETECT_B}
C {lab_pin.sym} 780 1600 0 1 {name=l127 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 820 1630 0 0 {name=l128 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 1600 0 0 {name=l129 sig_type=std_logic lab=VSSA}
T {Detector inverter.} 740 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M28 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l130 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1180 1600 0 1 {name=l131 sig_type=std_logic lab=DETECT_B}
C {lab_pin.sym} 1220 1630 0 0 {name=l132 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 1600 0 0 {name=l133 sig_type=std_logic lab=VSSA}
T {Wake boost. Holds STAGE1 low while SENSE is far below VBIAS, so M14 charges the pass gate at 2 uA instead of the floor slewing C1.} 1140 1650 0 0 0.2 0.2 {}
C {capa.sym} 1600 1600 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1570 0 0 {name=l134 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1600 1630 0 0 {name=l135 sig_type=std_logic lab=VSSA}
T {wire estimate} 1540 1650 0 0 0.2 0.2 {}
C {capa.sym} 2000 1600 0 0 {name=C3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1570 0 0 {name=l136 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2000 1630 0 0 {name=l137 sig_type=std_logic lab=VSSA}
T {wire estimate} 1940 1650 0 0 0.2 0.2 {}
C {capa.sym} 0 1920 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1890 0 0 {name=l138 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 0 1950 0 0 {name=l139 sig_type=std_logic lab=VSSA}
T {wire estimate} -60 1970 0 0 0.2 0.2 {}
