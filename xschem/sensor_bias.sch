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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=14 L=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {Input pair, SENSE side. Bulk on VDDA, so body effect lifts TAIL at 50 mV common mode. 280 um2 for 0.65 mV of Vth sigma. W/L 0.7 leaves about 0.3 V of tail headroom at 0.5 V, ss_cold, with the tail capped.} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=14 L=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {Input pair, VBIAS side, matches M1.} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=16 L=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=CAS1}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {Load, lower half of a self-cascoded diode. Regular Vt under the lvt upper half keeps it saturated at 50 uA. 96 um2 keep the load's share of the offset near 0.5 mV.} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 W=32 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=CAS1}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSSA}
T {Load, upper half, W/L 16. Its VDS falls to 3 UT at 1.5 nA and ff_hot, but STAGE1 follows DIODE, so M6 sits at the same VDS.} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 W=16 L=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=CAS2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSSA}
T {Load mirror, lower half, matches M3.} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M6 W=32 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=CAS2}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=STAGE1}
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
C {lab_pin.sym} 420 290 0 0 {name=l31 sig_type=std_logic lab=CAP_X}
C {lab_pin.sym} 420 320 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {Tail copy of the sensor current, 1/20 of the mirror input by W/L and about 1/7 with its short L. Regular Vt like every device on MG. Keeps OTA bandwidth in step with the SENSE pole.} 340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 320 0 0 {name=M45 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l33 sig_type=std_logic lab=CAP_X}
C {lab_pin.sym} 780 320 0 1 {name=l34 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 820 320 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {Caps the tail copy below one PBIAS unit (0.7 uA with M8 in series), so DIODE stays low enough at 50 uA and 50 mV for the pair to stay saturated.} 740 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 320 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=l37 sig_type=std_logic lab=FLOOR1}
C {lab_pin.sym} 1180 320 0 1 {name=l38 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 290 0 0 {name=l39 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 1220 320 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {Tail floor, twelve stacked long devices from PBIAS give about 2 nA. A larger floor costs phase margin at 33 MOhm and 50 mV.} 1140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 320 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 350 0 0 {name=l41 sig_type=std_logic lab=FLOOR2}
C {lab_pin.sym} 1580 320 0 1 {name=l42 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1620 290 0 0 {name=l43 sig_type=std_logic lab=FLOOR1}
C {lab_pin.sym} 1620 320 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 1540 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 320 0 0 {name=M11 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=l45 sig_type=std_logic lab=FLOOR3}
C {lab_pin.sym} 1980 320 0 1 {name=l46 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2020 290 0 0 {name=l47 sig_type=std_logic lab=FLOOR2}
C {lab_pin.sym} 2020 320 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 1940 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=M12 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 sig_type=std_logic lab=FLOOR4}
C {lab_pin.sym} -20 640 0 1 {name=l50 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 610 0 0 {name=l51 sig_type=std_logic lab=FLOOR3}
C {lab_pin.sym} 20 640 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 0 {name=M29 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l53 sig_type=std_logic lab=FLOOR5}
C {lab_pin.sym} 380 640 0 1 {name=l54 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 610 0 0 {name=l55 sig_type=std_logic lab=FLOOR4}
C {lab_pin.sym} 420 640 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 640 0 0 {name=M30 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l57 sig_type=std_logic lab=FLOOR6}
C {lab_pin.sym} 780 640 0 1 {name=l58 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 610 0 0 {name=l59 sig_type=std_logic lab=FLOOR5}
C {lab_pin.sym} 820 640 0 0 {name=l60 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 640 0 0 {name=M33 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l61 sig_type=std_logic lab=FLOOR7}
C {lab_pin.sym} 1180 640 0 1 {name=l62 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 610 0 0 {name=l63 sig_type=std_logic lab=FLOOR6}
C {lab_pin.sym} 1220 640 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 1140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 640 0 0 {name=M34 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l65 sig_type=std_logic lab=FLOOR8}
C {lab_pin.sym} 1580 640 0 1 {name=l66 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1620 610 0 0 {name=l67 sig_type=std_logic lab=FLOOR7}
C {lab_pin.sym} 1620 640 0 0 {name=l68 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 1540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 640 0 0 {name=M35 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l69 sig_type=std_logic lab=FLOOR9}
C {lab_pin.sym} 1980 640 0 1 {name=l70 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2020 610 0 0 {name=l71 sig_type=std_logic lab=FLOOR8}
C {lab_pin.sym} 2020 640 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 1940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=M36 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l73 sig_type=std_logic lab=FLOOR10}
C {lab_pin.sym} -20 960 0 1 {name=l74 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=FLOOR9}
C {lab_pin.sym} 20 960 0 0 {name=l76 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 960 0 0 {name=M37 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l77 sig_type=std_logic lab=FLOOR11}
C {lab_pin.sym} 380 960 0 1 {name=l78 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 930 0 0 {name=l79 sig_type=std_logic lab=FLOOR10}
C {lab_pin.sym} 420 960 0 0 {name=l80 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 340 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 960 0 0 {name=M38 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l81 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 960 0 1 {name=l82 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 930 0 0 {name=l83 sig_type=std_logic lab=FLOOR11}
C {lab_pin.sym} 820 960 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {Tail floor stack.} 740 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M13 W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 990 0 0 {name=l85 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1180 960 0 1 {name=l86 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1220 930 0 0 {name=l87 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1220 960 0 0 {name=l88 sig_type=std_logic lab=VSSA}
T {Second stage, regular Vt like the lower load. Half the width at which STAGE1 would sit at DIODE with eight times the tail, which splits the offset of STAGE1 from DIODE between low current and 50 uA, where M16 takes part of the capped pull-up.} 1140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=M59 W=32 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l89 sig_type=std_logic lab=PU}
C {lab_pin.sym} 1580 960 0 1 {name=l90 sig_type=std_logic lab=MG}
C {lab_pin.sym} 1620 930 0 0 {name=l91 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 1620 960 0 0 {name=l92 sig_type=std_logic lab=VDDA}
T {Pull-up, eight times the tail copy M8, so the second stage current follows the tail.} 1540 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 960 0 0 {name=M14 W=6.4 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 990 0 0 {name=l93 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1980 960 0 1 {name=l94 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2020 930 0 0 {name=l95 sig_type=std_logic lab=PU}
C {lab_pin.sym} 2020 960 0 0 {name=l96 sig_type=std_logic lab=VDDA}
T {Caps the pull-up near 1.6 uA (2 uA at ff_hot). M16 sinks that much at about 110 uA of pass current, which bounds the current into a shorted sensor.} 1940 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=M47 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l97 sig_type=std_logic lab=PULL1}
C {lab_pin.sym} -20 1280 0 1 {name=l98 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 1250 0 0 {name=l99 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 20 1280 0 0 {name=l100 sig_type=std_logic lab=VDDA}
T {Pull-up floor, eight times the tail floor.} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1280 0 0 {name=M48 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1310 0 0 {name=l101 sig_type=std_logic lab=PULL2}
C {lab_pin.sym} 380 1280 0 1 {name=l102 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 1250 0 0 {name=l103 sig_type=std_logic lab=PULL1}
C {lab_pin.sym} 420 1280 0 0 {name=l104 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} 340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1280 0 0 {name=M49 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1310 0 0 {name=l105 sig_type=std_logic lab=PULL3}
C {lab_pin.sym} 780 1280 0 1 {name=l106 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 1250 0 0 {name=l107 sig_type=std_logic lab=PULL2}
C {lab_pin.sym} 820 1280 0 0 {name=l108 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} 740 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1280 0 0 {name=M50 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1310 0 0 {name=l109 sig_type=std_logic lab=PULL4}
C {lab_pin.sym} 1180 1280 0 1 {name=l110 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 1250 0 0 {name=l111 sig_type=std_logic lab=PULL3}
C {lab_pin.sym} 1220 1280 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} 1140 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1280 0 0 {name=M51 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1310 0 0 {name=l113 sig_type=std_logic lab=PULL5}
C {lab_pin.sym} 1580 1280 0 1 {name=l114 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1620 1250 0 0 {name=l115 sig_type=std_logic lab=PULL4}
C {lab_pin.sym} 1620 1280 0 0 {name=l116 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} 1540 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1280 0 0 {name=M52 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1310 0 0 {name=l117 sig_type=std_logic lab=PULL6}
C {lab_pin.sym} 1980 1280 0 1 {name=l118 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2020 1250 0 0 {name=l119 sig_type=std_logic lab=PULL5}
C {lab_pin.sym} 2020 1280 0 0 {name=l120 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} 1940 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M53 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l121 sig_type=std_logic lab=PULL7}
C {lab_pin.sym} -20 1600 0 1 {name=l122 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 1570 0 0 {name=l123 sig_type=std_logic lab=PULL6}
C {lab_pin.sym} 20 1600 0 0 {name=l124 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=M54 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1630 0 0 {name=l125 sig_type=std_logic lab=PULL8}
C {lab_pin.sym} 380 1600 0 1 {name=l126 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 1570 0 0 {name=l127 sig_type=std_logic lab=PULL7}
C {lab_pin.sym} 420 1600 0 0 {name=l128 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} 340 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=M55 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l129 sig_type=std_logic lab=PULL9}
C {lab_pin.sym} 780 1600 0 1 {name=l130 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 1570 0 0 {name=l131 sig_type=std_logic lab=PULL8}
C {lab_pin.sym} 820 1600 0 0 {name=l132 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} 740 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=M56 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l133 sig_type=std_logic lab=PULL10}
C {lab_pin.sym} 1180 1600 0 1 {name=l134 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 1570 0 0 {name=l135 sig_type=std_logic lab=PULL9}
C {lab_pin.sym} 1220 1600 0 0 {name=l136 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} 1140 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=M57 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=l137 sig_type=std_logic lab=PULL11}
C {lab_pin.sym} 1580 1600 0 1 {name=l138 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1620 1570 0 0 {name=l139 sig_type=std_logic lab=PULL10}
C {lab_pin.sym} 1620 1600 0 0 {name=l140 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} 1540 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1600 0 0 {name=M58 W=3.36 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 0 {name=l141 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1980 1600 0 1 {name=l142 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2020 1570 0 0 {name=l143 sig_type=std_logic lab=PULL11}
C {lab_pin.sym} 2020 1600 0 0 {name=l144 sig_type=std_logic lab=VDDA}
T {Pull-up floor stack.} 1940 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M15 W=40 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l145 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -20 1920 0 1 {name=l146 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 1890 0 0 {name=l147 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 20 1920 0 0 {name=l148 sig_type=std_logic lab=VSSA}
T {Pass device. Regular Vt keeps its leakage into the sensor under 1 nA at ff_hot. W/L 80 gives VGS of 0.8 V at 50 uA, ss_cold.} -60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=M16 W=0.8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1950 0 0 {name=l149 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 380 1920 0 1 {name=l150 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 1890 0 0 {name=l151 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 1920 0 0 {name=l152 sig_type=std_logic lab=VSSA}
T {Drive limit, 1/50 replica of M15 by W and about 1/60 in current. Sinks the capped pull-up when the pass current reaches about 110 uA (shorted sensor).} 340 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1920 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1950 0 0 {name=l153 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 780 1920 0 1 {name=l154 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 1890 0 0 {name=l155 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 1920 0 0 {name=l156 sig_type=std_logic lab=VSSA}
T {Parks the pass gate at VSSA in power-down, so no sensor current flows.} 740 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1920 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 0 {name=l157 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1180 1920 0 1 {name=l158 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 1890 0 0 {name=l159 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1220 1920 0 0 {name=l160 sig_type=std_logic lab=VSSA}
T {Arms the wake boost in power-down.} 1140 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=M23 W=4 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 0 {name=l161 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1580 1920 0 1 {name=l162 sig_type=std_logic lab=MG}
C {lab_pin.sym} 1620 1890 0 0 {name=l163 sig_type=std_logic lab=CAP_Y}
C {lab_pin.sym} 1620 1920 0 0 {name=l164 sig_type=std_logic lab=VDDA}
T {Replica of the tail copy M8. DETECT compares the replica tail with 1.05 times the DIODE branch current.} 1540 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1920 0 0 {name=M46 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1950 0 0 {name=l165 sig_type=std_logic lab=CAP_Y}
C {lab_pin.sym} 1980 1920 0 1 {name=l166 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2020 1890 0 0 {name=l167 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 2020 1920 0 0 {name=l168 sig_type=std_logic lab=VDDA}
T {Replica of the tail cap M45.} 1940 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2240 0 0 {name=M19 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l169 sig_type=std_logic lab=REF1}
C {lab_pin.sym} -20 2240 0 1 {name=l170 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 2210 0 0 {name=l171 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 20 2240 0 0 {name=l172 sig_type=std_logic lab=VDDA}
T {Replica of the tail floor for the boost detector.} -60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2240 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2270 0 0 {name=l173 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 380 2240 0 1 {name=l174 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 2210 0 0 {name=l175 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 420 2240 0 0 {name=l176 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 340 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2240 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2270 0 0 {name=l177 sig_type=std_logic lab=REF3}
C {lab_pin.sym} 780 2240 0 1 {name=l178 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 2210 0 0 {name=l179 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 820 2240 0 0 {name=l180 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 740 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2240 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 0 {name=l181 sig_type=std_logic lab=REF4}
C {lab_pin.sym} 1180 2240 0 1 {name=l182 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 2210 0 0 {name=l183 sig_type=std_logic lab=REF3}
C {lab_pin.sym} 1220 2240 0 0 {name=l184 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 1140 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2240 0 0 {name=M31 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2270 0 0 {name=l185 sig_type=std_logic lab=REF5}
C {lab_pin.sym} 1580 2240 0 1 {name=l186 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1620 2210 0 0 {name=l187 sig_type=std_logic lab=REF4}
C {lab_pin.sym} 1620 2240 0 0 {name=l188 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 1540 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2240 0 0 {name=M32 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 0 {name=l189 sig_type=std_logic lab=REF6}
C {lab_pin.sym} 1980 2240 0 1 {name=l190 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2020 2210 0 0 {name=l191 sig_type=std_logic lab=REF5}
C {lab_pin.sym} 2020 2240 0 0 {name=l192 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 1940 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2560 0 0 {name=M39 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2590 0 0 {name=l193 sig_type=std_logic lab=REF7}
C {lab_pin.sym} -20 2560 0 1 {name=l194 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 2530 0 0 {name=l195 sig_type=std_logic lab=REF6}
C {lab_pin.sym} 20 2560 0 0 {name=l196 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} -60 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2560 0 0 {name=M40 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2590 0 0 {name=l197 sig_type=std_logic lab=REF8}
C {lab_pin.sym} 380 2560 0 1 {name=l198 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 2530 0 0 {name=l199 sig_type=std_logic lab=REF7}
C {lab_pin.sym} 420 2560 0 0 {name=l200 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 340 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2560 0 0 {name=M41 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2590 0 0 {name=l201 sig_type=std_logic lab=REF9}
C {lab_pin.sym} 780 2560 0 1 {name=l202 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 2530 0 0 {name=l203 sig_type=std_logic lab=REF8}
C {lab_pin.sym} 820 2560 0 0 {name=l204 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 740 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2560 0 0 {name=M42 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2590 0 0 {name=l205 sig_type=std_logic lab=REF10}
C {lab_pin.sym} 1180 2560 0 1 {name=l206 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 2530 0 0 {name=l207 sig_type=std_logic lab=REF9}
C {lab_pin.sym} 1220 2560 0 0 {name=l208 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 1140 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2560 0 0 {name=M43 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2590 0 0 {name=l209 sig_type=std_logic lab=REF11}
C {lab_pin.sym} 1580 2560 0 1 {name=l210 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1620 2530 0 0 {name=l211 sig_type=std_logic lab=REF10}
C {lab_pin.sym} 1620 2560 0 0 {name=l212 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 1540 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2560 0 0 {name=M44 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2590 0 0 {name=l213 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1980 2560 0 1 {name=l214 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2020 2530 0 0 {name=l215 sig_type=std_logic lab=REF11}
C {lab_pin.sym} 2020 2560 0 0 {name=l216 sig_type=std_logic lab=VDDA}
T {Replica floor stack.} 1940 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=M24 W=16.8 L=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2910 0 0 {name=l217 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 2880 0 1 {name=l218 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 20 2850 0 0 {name=l219 sig_type=std_logic lab=CAS3}
C {lab_pin.sym} 20 2880 0 0 {name=l220 sig_type=std_logic lab=VSSA}
T {1.05 times M3. DETECT falls once 95% of the tail runs in the SENSE branch, so the boost ends while SENSE is still below VBIAS.} -60 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2880 0 0 {name=M25 W=33.6 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2910 0 0 {name=l221 sig_type=std_logic lab=CAS3}
C {lab_pin.sym} 380 2880 0 1 {name=l222 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 420 2850 0 0 {name=l223 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 420 2880 0 0 {name=l224 sig_type=std_logic lab=VSSA}
T {1.05 times M4.} 340 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2880 0 0 {name=M26 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2910 0 0 {name=l225 sig_type=std_logic lab=DETECT_B}
C {lab_pin.sym} 780 2880 0 1 {name=l226 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 820 2850 0 0 {name=l227 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 2880 0 0 {name=l228 sig_type=std_logic lab=VDDA}
T {Detector inverter.} 740 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2880 0 0 {name=M27 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2910 0 0 {name=l229 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1180 2880 0 1 {name=l230 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 1220 2850 0 0 {name=l231 sig_type=std_logic lab=DETECT_B}
C {lab_pin.sym} 1220 2880 0 0 {name=l232 sig_type=std_logic lab=VSSA}
T {Detector inverter.} 1140 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2880 0 0 {name=M28 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2910 0 0 {name=l233 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1580 2880 0 1 {name=l234 sig_type=std_logic lab=DETECT_B}
C {lab_pin.sym} 1620 2850 0 0 {name=l235 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1620 2880 0 0 {name=l236 sig_type=std_logic lab=VSSA}
T {Wake boost. Holds STAGE1 at the level of M61 while SENSE is far below VBIAS, so the pull-up charges the pass gate, and STAGE1 leaves the boost near its working level, which keeps SENSE from overshooting.} 1540 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2880 0 0 {name=M61 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2910 0 0 {name=l237 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1980 2880 0 1 {name=l238 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2020 2850 0 0 {name=l239 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2020 2880 0 0 {name=l240 sig_type=std_logic lab=VSSA}
T {Diode under M28, 1/8 of M13, so M13 sinks eight times the current that the boost takes from STAGE1.} 1940 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=M60 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l241 sig_type=std_logic lab=PU}
C {lab_pin.sym} -20 3200 0 1 {name=l242 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 20 3170 0 0 {name=l243 sig_type=std_logic lab=SUPPLY_SW}
C {lab_pin.sym} 20 3200 0 0 {name=l244 sig_type=std_logic lab=VDDA}
T {Wake boost, opens the pull-up to its cap while DETECT is low.} -60 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3520 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3490 0 0 {name=l245 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 0 3550 0 0 {name=l246 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} -20 3520 0 1 {name=l247 sig_type=std_logic lab=VSSA}
T {Nulling resistor, about 37 kOhm, moves the right-half-plane zero of C1.} -60 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3520 0 0 {name=C1 model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3490 0 0 {name=l248 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 400 3550 0 0 {name=l249 sig_type=std_logic lab=GATE}
T {Miller capacitor, about 2.2 pF. Keeps 55 degrees at 33 MOhm and 50 mV, ff_hot, where the tail floor exceeds the sensor current.} 340 3570 0 0 0.2 0.2 {}
C {capa.sym} 800 3520 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 3490 0 0 {name=l250 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 800 3550 0 0 {name=l251 sig_type=std_logic lab=VSSA}
T {wire estimate} 740 3570 0 0 0.2 0.2 {}
C {capa.sym} 1200 3520 0 0 {name=C3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 3490 0 0 {name=l252 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1200 3550 0 0 {name=l253 sig_type=std_logic lab=VSSA}
T {wire estimate} 1140 3570 0 0 0.2 0.2 {}
C {capa.sym} 1600 3520 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 3490 0 0 {name=l254 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1600 3550 0 0 {name=l255 sig_type=std_logic lab=VSSA}
T {wire estimate} 1540 3570 0 0 0.2 0.2 {}
