v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -1100 -760 0 0 0.4 0.4 {}
C {iopin.sym} -1100 -700 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1100 -660 0 0 {name=p6 lab=vss}
T {sum, out, ibias, vbn and dump sit on their nets} -1060 -630 0 0 0.2 0.2 {}
T {bias} -1100 -560 0 0 0.4 0.4 {}
T {ibias feeds the master diode MB0. MB1, MB2 and MPU each carry one 10 uA unit:} -1100 -530 0 0 0.2 0.2 {}
T {vbp mirrors into the folding sources, vcp and vcn bias the cascodes.} -1100 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -140 0 0 {name=MB0 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {master diode,} -1140 -90 0 0 0.2 0.2 {}
T {5/1 at 10 uA} -1140 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 -140 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 -110 0 1 {name=l2 sig_type=std_logic lab=vss}
N -1040 -140 -1040 -190 {}
N -1040 -190 -1000 -190 {}
N -1000 -170 -1000 -190 {}
N -1000 -190 -1000 -250 {}
N -1000 -250 -1000 -290 {}
C {ipin.sym} -1000 -290 0 0 {name=p3 lab=ibias}
C {sky130_fd_pr/res_high_po.sym} -900 -220 0 0 {name=RB W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {bias filter,} -870 -250 0 0 0.2 0.2 {}
T {about 93 kOhm} -870 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -920 -220 0 0 {name=l3 sig_type=std_logic lab=vss}
N -1000 -250 -900 -250 {}
N -900 -190 -900 -180 {}
N -900 -180 -820 -180 {}
N -820 -180 -820 -160 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -130 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {bias filter, 1.8 pF,} -840 -70 0 0 0.2 0.2 {}
T {corner near 1 MHz} -840 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} -820 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
N -820 -180 -760 -180 {}
C {opin.sym} -760 -180 0 0 {name=p4 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} -640 -440 0 0 {name=MPB L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {vbp diode,} -565 -455 0 0 0.2 0.2 {}
T {1/20 of MP1} -565 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 -340 0 0 {name=MPBC L=0.75 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {replica cascode, MPB} -565 -355 0 0 0.2 0.2 {}
T {sees the folding Vds} -565 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -640 -140 0 0 {name=MB1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vbp sink,} -565 -155 0 0 0.2 0.2 {}
T {one master unit} -565 -135 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 -440 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -470 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -340 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -110 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -660 -340 0 0 {name=l10 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -660 -140 0 0 {name=l11 sig_type=std_logic lab=vbn}
N -620 -410 -620 -390 {}
N -620 -390 -620 -370 {}
C {lab_pin.sym} -620 -390 0 1 {name=l12 sig_type=std_logic lab=vbp_cascode}
N -620 -310 -620 -240 {}
N -620 -240 -620 -170 {}
N -660 -440 -700 -440 {}
N -700 -440 -700 -240 {}
N -700 -240 -620 -240 {}
C {lab_pin.sym} -700 -240 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -390 -440 0 0 {name=MPCT L=1 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {triode, sets the} -315 -455 0 0 0.2 0.2 {}
T {folding Vds near 0.35 V} -315 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -390 -340 0 0 {name=MPCD L=1 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {vcp diode} -315 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -390 -140 0 0 {name=MB2 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vcp sink,} -315 -155 0 0 0.2 0.2 {}
T {one master unit} -315 -135 0 0 0.2 0.2 {}
C {lab_pin.sym} -370 -440 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -370 -470 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -370 -340 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -370 -140 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -370 -110 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -410 -140 0 0 {name=l19 sig_type=std_logic lab=vbn}
N -370 -410 -370 -390 {}
N -370 -390 -370 -370 {}
C {lab_pin.sym} -370 -390 0 1 {name=l20 sig_type=std_logic lab=vcp_mid}
N -370 -310 -370 -240 {}
N -370 -240 -370 -170 {}
N -410 -440 -410 -340 {}
N -410 -340 -410 -240 {}
N -410 -240 -370 -240 {}
C {lab_pin.sym} -410 -240 0 0 {name=l21 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} -140 -440 0 0 {name=MPU L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {vcn source,} -65 -455 0 0 0.2 0.2 {}
T {one MPB unit} -65 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -240 0 0 {name=MNCD L=0.5 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vcn diode} -65 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -100 0 0 {name=MNCT L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {triode, sets the} -65 -115 0 0 0.2 0.2 {}
T {mirror Vds near 0.26 V} -65 -95 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -440 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -470 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -70 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 -440 0 0 {name=l27 sig_type=std_logic lab=vbp}
N -120 -410 -120 -340 {}
N -120 -340 -120 -270 {}
N -120 -210 -120 -190 {}
N -120 -190 -120 -130 {}
C {lab_pin.sym} -120 -190 0 1 {name=l28 sig_type=std_logic lab=vcn_mid}
N -160 -100 -160 -240 {}
N -160 -240 -160 -340 {}
N -160 -340 -120 -340 {}
C {lab_pin.sym} -160 -340 0 0 {name=l29 sig_type=std_logic lab=vcn}
T {folded cascode core} 300 -760 0 0 0.4 0.4 {}
T {The pair folds its signal current into fold_left and fold_right. In a large step the pair pulls one fold} 300 -720 0 0 0.2 0.2 {}
T {node down: a clamp (MCL1, MCL2) then carries the excess, and MSBP or MSBX-MSBD-MSBN copy it into out.} 300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -520 0 0 {name=MP1 L=1 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folding source, 20 x MPB:} 555 -535 0 0 0.2 0.2 {}
T {Vdsat 0.28 V keeps its gm low} 555 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -520 0 1 {name=MP2 L=1 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MP1} 1430 -485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -400 0 0 {name=MC1 L=0.5 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, LVT leaves} 555 -415 0 0 0.2 0.2 {}
T {room at the output's top} 555 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -400 0 1 {name=MC2 L=0.5 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as MC1} 1430 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -400 0 0 {name=M3 L=0.3 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode at vdd, keeps} 855 -415 0 0 0.2 0.2 {}
T {the pair off the fold} 855 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -400 0 1 {name=M4 L=0.3 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M3} 1130 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -280 0 0 {name=M1 L=0.25 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair: 37.5 um2 for} 855 -295 0 0 0.2 0.2 {}
T {offset, W/L 600 for gm/I} 855 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -280 0 1 {name=M2 L=0.25 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M1} 1130 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -280 0 0 {name=MNC1 L=0.5 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, holds} 555 -295 0 0 0.2 0.2 {}
T {the mirror's Vds} 555 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -280 0 1 {name=MNC2 L=0.5 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNC1} 1430 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=MN1 L=0.5 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror: Vdsat 0.25 V for low gm,} 555 -175 0 0 0.2 0.2 {}
T {short L for a fast pole} 555 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -160 0 1 {name=MN2 L=0.5 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MN1} 1430 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 930 -150 0 0 {name=MT L=1 W=165 nf=33 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 33 master units,} 1025 -125 0 0 0.2 0.2 {}
T {330 uA for gm and slew} 1025 -105 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -520 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -550 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -520 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -550 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -400 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -400 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -280 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -280 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -280 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -280 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -400 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -160 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -130 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -130 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 -150 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 -120 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -520 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1440 -520 0 1 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 -400 0 0 {name=l50 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1440 -400 0 1 {name=l51 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 460 -280 0 0 {name=l52 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1440 -280 0 1 {name=l53 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 760 -400 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -400 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -280 0 0 {name=l56 sig_type=std_logic lab=vref}
C {lab_pin.sym} 910 -150 0 0 {name=l57 sig_type=std_logic lab=vbn}
N 500 -490 500 -460 {}
N 500 -460 500 -430 {}
N 500 -460 800 -460 {}
N 800 -460 800 -430 {}
N 1400 -490 1400 -460 {}
N 1400 -460 1400 -430 {}
N 1400 -460 1100 -460 {}
N 1100 -460 1100 -430 {}
C {lab_pin.sym} 800 -460 0 1 {name=l58 sig_type=std_logic lab=fold_left}
C {lab_pin.sym} 1100 -460 0 0 {name=l59 sig_type=std_logic lab=fold_right}
N 800 -370 800 -340 {}
N 800 -340 800 -310 {}
N 1100 -370 1100 -340 {}
N 1100 -340 1100 -310 {}
C {lab_pin.sym} 800 -340 0 1 {name=l60 sig_type=std_logic lab=drain_left}
C {lab_pin.sym} 1100 -340 0 0 {name=l61 sig_type=std_logic lab=drain_right}
N 800 -250 800 -220 {}
N 800 -220 950 -220 {}
N 1100 -250 1100 -220 {}
N 1100 -220 950 -220 {}
N 950 -220 950 -180 {}
C {lab_pin.sym} 950 -220 0 1 {name=l62 sig_type=std_logic lab=tail}
N 500 -370 500 -340 {}
N 500 -340 500 -310 {}
N 500 -250 500 -220 {}
N 500 -220 500 -190 {}
C {lab_pin.sym} 500 -220 0 1 {name=l63 sig_type=std_logic lab=sink_left}
N 1400 -370 1400 -340 {}
N 1400 -340 1400 -310 {}
N 1400 -250 1400 -220 {}
N 1400 -220 1400 -190 {}
C {lab_pin.sym} 1400 -220 0 0 {name=l64 sig_type=std_logic lab=sink_right}
C {lab_pin.sym} 500 -340 0 1 {name=l65 sig_type=std_logic lab=mirror}
N 500 -340 420 -340 {}
N 420 -340 420 -160 {}
N 420 -160 460 -160 {}
N 420 -160 420 -70 {}
N 420 -70 1480 -70 {}
N 1480 -70 1480 -160 {}
N 1480 -160 1440 -160 {}
N 1140 -280 1250 -280 {}
C {ipin.sym} 1250 -280 0 1 {name=p1 lab=sum}
C {sky130_fd_pr/pfet_01v8.sym} 260 -520 0 0 {name=MCL1 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clamp: carries the pair's} 70 -610 0 0 0.2 0.2 {}
T {excess when fold_left} 70 -590 0 0 0.2 0.2 {}
T {collapses} 70 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -520 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -550 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 240 -520 240 -460 {}
N 240 -460 280 -460 {}
N 280 -490 280 -460 {}
N 280 -460 400 -460 {}
N 400 -460 500 -460 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -520 0 1 {name=MCL2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MCL1, on fold_right} 1690 -550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -520 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -550 0 0 {name=l69 sig_type=std_logic lab=vdd}
N 1660 -520 1660 -460 {}
N 1660 -460 1620 -460 {}
N 1620 -490 1620 -460 {}
N 1620 -460 1500 -460 {}
N 1500 -460 1400 -460 {}
N 1400 -340 1640 -340 {}
N 1640 -340 1840 -340 {}
N 1840 -340 2020 -340 {}
N 2020 -340 2220 -340 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -310 0 0 {name=CC model=cap_mim_m3_1 W=27.4 L=27.4 MF=4 spiceprefix=X}
T {load, 6 pF in four units, sets} 1660 -260 0 0 0.2 0.2 {}
T {the output's kT/C} 1660 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1640 -280 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -400 0 0 {name=MSBP L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slew source,} 1900 -455 0 0 0.2 0.2 {}
T {twice MCL1} 1900 -435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -400 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -430 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -400 0 0 {name=l73 sig_type=std_logic lab=fold_left}
N 1840 -370 1840 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -270 0 0 {name=MSBN L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slew sink,} 1900 -190 0 0 0.2 0.2 {}
T {four MSBD} 1900 -170 0 0 0.2 0.2 {}
N 2020 -340 2020 -300 {}
C {lab_pin.sym} 2020 -270 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -240 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -270 0 1 {name=MSBX L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copies MCL2} 2250 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 -270 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 -300 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -270 0 1 {name=l78 sig_type=std_logic lab=fold_right}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -150 0 1 {name=MSBD L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink mirror diode} 2200 -125 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 -150 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 -120 0 0 {name=l80 sig_type=std_logic lab=vss}
N 1980 -270 1980 -210 {}
N 1980 -210 2140 -210 {}
N 2140 -210 2180 -210 {}
N 2180 -150 2180 -210 {}
N 2140 -180 2140 -210 {}
N 2140 -240 2140 -210 {}
C {lab_pin.sym} 1980 -210 0 0 {name=l81 sig_type=std_logic lab=boost}
C {opin.sym} 2220 -340 0 0 {name=p2 lab=out}
T {vref divider} 2500 -760 0 0 0.4 0.4 {}
T {20 equal units, 7 above vref and 13 below, so vref sits at 0.65 vdd.} 2500 -720 0 0 0.2 0.2 {}
T {Each unit is 1 um wide for matching.} 2500 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -580 0 0 {name=RD1 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 -580 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -480 0 0 {name=RD2 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 -480 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -380 0 0 {name=RD3 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 -380 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -280 0 0 {name=RD4 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 -280 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -180 0 0 {name=RD5 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 -180 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -80 0 0 {name=RD6 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 -80 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 20 0 0 {name=RD7 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 20 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -580 0 0 {name=RD8 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 -580 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -480 0 0 {name=RD9 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 -480 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -380 0 0 {name=RD10 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 -380 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -280 0 0 {name=RD11 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 -280 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -180 0 0 {name=RD12 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 -180 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -80 0 0 {name=RD13 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 -80 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 20 0 0 {name=RD14 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 20 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -580 0 0 {name=RD15 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -580 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -480 0 0 {name=RD16 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -480 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -380 0 0 {name=RD17 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -380 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -280 0 0 {name=RD18 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -280 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -180 0 0 {name=RD19 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -180 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -80 0 0 {name=RD20 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -80 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 -610 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 2500 -550 2500 -530 {}
N 2500 -530 2500 -510 {}
C {lab_pin.sym} 2500 -530 0 1 {name=l103 sig_type=std_logic lab=vref_top1}
N 2500 -450 2500 -430 {}
N 2500 -430 2500 -410 {}
C {lab_pin.sym} 2500 -430 0 1 {name=l104 sig_type=std_logic lab=vref_top2}
N 2500 -350 2500 -330 {}
N 2500 -330 2500 -310 {}
C {lab_pin.sym} 2500 -330 0 1 {name=l105 sig_type=std_logic lab=vref_top3}
N 2500 -250 2500 -230 {}
N 2500 -230 2500 -210 {}
C {lab_pin.sym} 2500 -230 0 1 {name=l106 sig_type=std_logic lab=vref_top4}
N 2500 -150 2500 -130 {}
N 2500 -130 2500 -110 {}
C {lab_pin.sym} 2500 -130 0 1 {name=l107 sig_type=std_logic lab=vref_top5}
N 2500 -50 2500 -30 {}
N 2500 -30 2500 -10 {}
C {lab_pin.sym} 2500 -30 0 1 {name=l108 sig_type=std_logic lab=vref_top6}
N 2500 50 2500 80 {}
N 2500 80 2580 80 {}
N 2580 80 2580 -640 {}
N 2580 -640 2700 -640 {}
N 2700 -640 2700 -610 {}
C {lab_pin.sym} 2580 80 0 1 {name=l109 sig_type=std_logic lab=vref}
N 2700 -550 2700 -530 {}
N 2700 -530 2700 -510 {}
C {lab_pin.sym} 2700 -530 0 1 {name=l110 sig_type=std_logic lab=vref_bottom1}
N 2700 -450 2700 -430 {}
N 2700 -430 2700 -410 {}
C {lab_pin.sym} 2700 -430 0 1 {name=l111 sig_type=std_logic lab=vref_bottom2}
N 2700 -350 2700 -330 {}
N 2700 -330 2700 -310 {}
C {lab_pin.sym} 2700 -330 0 1 {name=l112 sig_type=std_logic lab=vref_bottom3}
N 2700 -250 2700 -230 {}
N 2700 -230 2700 -210 {}
C {lab_pin.sym} 2700 -230 0 1 {name=l113 sig_type=std_logic lab=vref_bottom4}
N 2700 -150 2700 -130 {}
N 2700 -130 2700 -110 {}
C {lab_pin.sym} 2700 -130 0 1 {name=l114 sig_type=std_logic lab=vref_bottom5}
N 2700 -50 2700 -30 {}
N 2700 -30 2700 -10 {}
C {lab_pin.sym} 2700 -30 0 1 {name=l115 sig_type=std_logic lab=vref_bottom6}
N 2700 50 2700 80 {}
N 2700 80 2780 80 {}
N 2780 80 2780 -640 {}
N 2780 -640 2900 -640 {}
N 2900 -640 2900 -610 {}
C {lab_pin.sym} 2780 80 0 1 {name=l116 sig_type=std_logic lab=vref_bottom7}
N 2900 -550 2900 -530 {}
N 2900 -530 2900 -510 {}
C {lab_pin.sym} 2900 -530 0 1 {name=l117 sig_type=std_logic lab=vref_bottom8}
N 2900 -450 2900 -430 {}
N 2900 -430 2900 -410 {}
C {lab_pin.sym} 2900 -430 0 1 {name=l118 sig_type=std_logic lab=vref_bottom9}
N 2900 -350 2900 -330 {}
N 2900 -330 2900 -310 {}
C {lab_pin.sym} 2900 -330 0 1 {name=l119 sig_type=std_logic lab=vref_bottom10}
N 2900 -250 2900 -230 {}
N 2900 -230 2900 -210 {}
C {lab_pin.sym} 2900 -230 0 1 {name=l120 sig_type=std_logic lab=vref_bottom11}
N 2900 -150 2900 -130 {}
N 2900 -130 2900 -110 {}
C {lab_pin.sym} 2900 -130 0 1 {name=l121 sig_type=std_logic lab=vref_bottom12}
C {lab_pin.sym} 2900 -50 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 -100 0 0 {name=CR model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
T {vref filter, 5 pF,} 3140 -50 0 0 0.2 0.2 {}
T {corner near 0.4 MHz} 3140 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 -130 0 0 {name=l123 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3120 -70 0 1 {name=l124 sig_type=std_logic lab=vss}
T {dump buffer} 3400 -760 0 0 0.4 0.4 {}
T {A flipped voltage follower (MDF, MDS, MDI) holds dump at a copy of vref. A slow error amplifier (MDA1,} 3400 -720 0 0 0.2 0.2 {}
T {MDA2 and their mirrors) trims its gate, with its pole on CDG. RDZ and CDX set the follower's own loop.} 3400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -500 0 0 {name=MDL1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {error amp load,} 3300 -590 0 0 0.2 0.2 {}
T {LVT for headroom at ss} 3300 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 -500 0 1 {name=MDL2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as MDL1} 3760 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3480 -260 0 0 {name=MDA1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {error amp pair,} 3260 -210 0 0 0.2 0.2 {}
T {32 um2 each for offset} 3260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 -260 0 1 {name=MDA2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MDA1} 3780 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -120 0 0 {name=MDT L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {error amp tail,} 3675 -95 0 0 0.2 0.2 {}
T {1 uA from vbn} 3675 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3980 -500 0 0 {name=MDM2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror out, long and} 4055 -515 0 0 0.2 0.2 {}
T {narrow for low offset} 4055 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 -140 0 0 {name=MDN1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror diode, long and} 4055 -155 0 0 0.2 0.2 {}
T {narrow for low offset} 4055 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4280 -500 0 0 {name=MDM1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as MDM2} 4355 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4280 -140 0 0 {name=MDN2 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MDN1} 4355 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 -290 0 0 {name=CDG model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {gate node, 1.3 pF,} 4440 -240 0 0 0.2 0.2 {}
T {sets the slow pole} 4440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 -500 0 1 {name=MDS L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {shunt, high Vt keeps} 4740 -540 0 0 0.2 0.2 {}
T {MDF saturated at ff} 4740 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4580 -320 0 0 {name=MDF L=0.5 W=150 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {follower, wide for gm,} 4740 -330 0 0 0.2 0.2 {}
T {well at vdd adds gmb} 4740 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4580 -140 0 0 {name=MDI L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower sink, 35 uA} 4655 -155 0 0 0.2 0.2 {}
T {sets the sink limit} 4655 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4900 -230 0 0 {name=RDZ W=1 L=9 model=res_high_po spiceprefix=X mult=1}
T {lead zero near the} 4920 -290 0 0 0.2 0.2 {}
T {crossover, about 3 kOhm} 4920 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -110 0 0 {name=CDX model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {shunt loop pole,} 4920 -60 0 0 0.2 0.2 {}
T {0.45 pF} 4920 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 -500 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 -530 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 -500 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 -530 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4300 -500 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4300 -530 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 -500 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 -530 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4600 -500 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4600 -530 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4600 -320 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 -260 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 -260 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 -120 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 -90 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4000 -140 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4000 -110 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4300 -140 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4300 -110 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4600 -140 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4600 -110 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 -260 0 0 {name=l146 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3740 -260 0 1 {name=l147 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3560 -120 0 0 {name=l148 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4560 -140 0 0 {name=l149 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4420 -260 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4900 -80 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4880 -230 0 0 {name=l152 sig_type=std_logic lab=vss}
N 3460 -500 3460 -440 {}
N 3460 -440 3500 -440 {}
N 3500 -470 3500 -440 {}
N 3500 -440 3500 -290 {}
N 3740 -500 3740 -440 {}
N 3740 -440 3700 -440 {}
N 3700 -470 3700 -440 {}
N 3700 -440 3700 -290 {}
C {lab_pin.sym} 3500 -440 0 1 {name=l153 sig_type=std_logic lab=dump_left}
C {lab_pin.sym} 3700 -440 0 0 {name=l154 sig_type=std_logic lab=dump_right}
N 3500 -230 3500 -200 {}
N 3500 -200 3600 -200 {}
N 3700 -230 3700 -200 {}
N 3700 -200 3600 -200 {}
N 3600 -200 3600 -150 {}
C {lab_pin.sym} 3600 -200 0 1 {name=l155 sig_type=std_logic lab=dump_tail}
N 3460 -500 3460 -580 {}
N 3460 -580 4220 -580 {}
N 4220 -580 4220 -500 {}
N 4220 -500 4260 -500 {}
N 3740 -500 3960 -500 {}
N 4000 -470 4000 -200 {}
N 4000 -200 4000 -170 {}
N 3960 -140 3960 -200 {}
N 3960 -200 4000 -200 {}
C {lab_pin.sym} 4000 -200 0 1 {name=l156 sig_type=std_logic lab=dump_mirror}
N 3960 -140 3960 -70 {}
N 3960 -70 4260 -70 {}
N 4260 -70 4260 -140 {}
N 4300 -470 4300 -320 {}
N 4300 -320 4300 -170 {}
N 4300 -320 4420 -320 {}
N 4420 -320 4560 -320 {}
C {lab_pin.sym} 4300 -320 0 0 {name=l157 sig_type=std_logic lab=dump_gate}
N 4600 -470 4600 -390 {}
N 4600 -390 4600 -350 {}
C {lab_pin.sym} 4600 -390 0 0 {name=l158 sig_type=std_logic lab=dump}
N 4600 -390 5060 -390 {}
C {opin.sym} 5060 -390 0 0 {name=p7 lab=dump}
N 4600 -290 4600 -260 {}
N 4600 -260 4600 -170 {}
N 4640 -500 4700 -500 {}
N 4700 -500 4700 -260 {}
N 4700 -260 4600 -260 {}
N 4700 -260 4900 -260 {}
C {lab_pin.sym} 4600 -260 0 0 {name=l159 sig_type=std_logic lab=dump_shunt}
N 4900 -200 4900 -180 {}
N 4900 -180 4900 -140 {}
C {lab_pin.sym} 4900 -180 0 1 {name=l160 sig_type=std_logic lab=dump_zero}
