v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary-weighted branches from one res_high_po unit, degenerated to at most 0.5 V at the res-high corner} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iin}
C {ipin.sym} -400 20 0 0 {name=p2 lab=vtrim}
C {ipin.sym} -400 40 0 0 {name=p3 lab=cal}
C {ipin.sym} -400 60 0 0 {name=p4 lab=code0}
C {ipin.sym} -400 80 0 0 {name=p5 lab=code1}
C {ipin.sym} -400 100 0 0 {name=p6 lab=code2}
C {ipin.sym} -400 120 0 0 {name=p7 lab=code3}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssp}
T {unit branch, long L for matching and low 1/f} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R0A W=1 L=176 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=s0}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=r0}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=vssp}
T {2R: two 59k units, 3.6 uA gives 0.42 V, 0.49 V with high R at 85 C} 380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R0B W=1 L=176 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 30 0 0 {name=l8 lab=r0}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=t0}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vssp}
T {second unit of 2R} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=N0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l11 lab=t0}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=code0}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=vssp}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=vssp}
T {code switch, under 1% of the branch R} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=iin}
C {lab_pin.sym} -20 220 0 0 {name=l16 lab=vg}
C {lab_pin.sym} 20 250 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 20 220 0 0 {name=l18 lab=vssp}
T {two units} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 220 0 0 {name=R1 W=1 L=176 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 250 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 320 190 0 0 {name=l20 lab=t1}
C {lab_pin.sym} 300 220 0 0 {name=l21 lab=vssp}
T {R: one 59k unit} 380 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=N1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 190 0 0 {name=l22 lab=t1}
C {lab_pin.sym} 620 220 0 0 {name=l23 lab=code1}
C {lab_pin.sym} 660 250 0 0 {name=l24 lab=vssp}
C {lab_pin.sym} 660 220 0 0 {name=l25 lab=vssp}
T {code switch} 700 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=M2 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l26 lab=iin}
C {lab_pin.sym} 940 220 0 0 {name=l27 lab=vg}
C {lab_pin.sym} 980 250 0 0 {name=l28 lab=s2}
C {lab_pin.sym} 980 220 0 0 {name=l29 lab=vssp}
T {four units} 1020 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R2 W=1 L=176 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 0 470 0 0 {name=l30 lab=s2}
C {lab_pin.sym} 0 410 0 0 {name=l31 lab=t2}
C {lab_pin.sym} -20 440 0 0 {name=l32 lab=vssp}
T {R/2: two units in parallel} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=N2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l33 lab=t2}
C {lab_pin.sym} 300 440 0 0 {name=l34 lab=code2}
C {lab_pin.sym} 340 470 0 0 {name=l35 lab=vssp}
C {lab_pin.sym} 340 440 0 0 {name=l36 lab=vssp}
T {code switch} 380 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=M3 L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 410 0 0 {name=l37 lab=iin}
C {lab_pin.sym} 620 440 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 660 470 0 0 {name=l39 lab=s3}
C {lab_pin.sym} 660 440 0 0 {name=l40 lab=vssp}
T {eight units} 700 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 440 0 0 {name=R3 W=1 L=176 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 960 470 0 0 {name=l41 lab=s3}
C {lab_pin.sym} 960 410 0 0 {name=l42 lab=t3}
C {lab_pin.sym} 940 440 0 0 {name=l43 lab=vssp}
T {R/4: four units in parallel} 1020 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=N3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l44 lab=t3}
C {lab_pin.sym} -20 660 0 0 {name=l45 lab=code3}
C {lab_pin.sym} 20 690 0 0 {name=l46 lab=vssp}
C {lab_pin.sym} 20 660 0 0 {name=l47 lab=vssp}
T {code switch} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 660 0 0 {name=CH model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l48 lab=vg}
C {lab_pin.sym} 320 690 0 0 {name=l49 lab=vssp}
T {C_hold 1 pF: 5 mV over 600 us allows 8 pA; its pole stays above the cal loop crossover} 380 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 660 0 0 {name=SN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l50 lab=vtrim}
C {lab_pin.sym} 620 660 0 0 {name=l51 lab=cal}
C {lab_pin.sym} 660 690 0 0 {name=l52 lab=vg}
C {lab_pin.sym} 660 660 0 0 {name=l53 lab=vssp}
T {cal switch, about 3k so the C_hold pole stays high} 700 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 660 0 0 {name=SP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l54 lab=vtrim}
C {lab_pin.sym} 940 660 0 0 {name=l55 lab=caln}
C {lab_pin.sym} 980 630 0 0 {name=l56 lab=vg}
C {lab_pin.sym} 980 660 0 0 {name=l57 lab=vdd}
T {pfet half passes vg near 1.4 V} 1020 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l58 lab=caln}
C {lab_pin.sym} -20 880 0 0 {name=l59 lab=cal}
C {lab_pin.sym} 20 910 0 0 {name=l60 lab=vssp}
C {lab_pin.sym} 20 880 0 0 {name=l61 lab=vssp}
T {cal inverter} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=IP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 910 0 0 {name=l62 lab=caln}
C {lab_pin.sym} 300 880 0 0 {name=l63 lab=cal}
C {lab_pin.sym} 340 850 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 340 880 0 0 {name=l65 lab=vdd}
T {cal inverter} 380 920 0 0 0.2 0.2 {}
