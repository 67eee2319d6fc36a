v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tracks out while cal is high and holds it after, so vtrim stays parked at its calibrated value} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=out}
C {opin.sym} -400 20 0 0 {name=p2 lab=vtrim}
C {ipin.sym} -400 40 0 0 {name=p3 lab=cal}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=TN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cal}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ni}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {track switch} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=TP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=caln}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=ni}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {track switch} 380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=ni}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=vdd}
T {input hold to vdd, 0.5 pF, holds the pmos Vsg} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RS W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 250 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 0 190 0 0 {name=l12 lab=ps}
C {lab_pin.sym} -20 220 0 0 {name=l13 lab=vss}
T {10k degeneration, keeps the stage gain near 1.2 for the cal loop margin} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 220 0 0 {name=MP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 250 0 0 {name=l14 lab=vtrim}
C {lab_pin.sym} 300 220 0 0 {name=l15 lab=ni}
C {lab_pin.sym} 340 190 0 0 {name=l16 lab=ps}
C {lab_pin.sym} 340 220 0 0 {name=l17 lab=vdd}
T {gain device, lvt so out stays mid-swing at ss_cold} 380 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 220 0 0 {name=RL W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 250 0 0 {name=l18 lab=vtrim}
C {lab_pin.sym} 640 190 0 0 {name=l19 lab=nd}
C {lab_pin.sym} 620 220 0 0 {name=l20 lab=vss}
T {12k lifts vtrim above the diode} 700 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l21 lab=nd}
C {lab_pin.sym} -20 440 0 0 {name=l22 lab=nd}
C {lab_pin.sym} 20 470 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l24 lab=vss}
T {diode at 10 to 30 uA, holds the output near 20k so the C_hold pole stays above the cal loop crossover} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l25 lab=caln}
C {lab_pin.sym} 300 440 0 0 {name=l26 lab=cal}
C {lab_pin.sym} 340 470 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 340 440 0 0 {name=l28 lab=vss}
T {cal inverter} 380 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=IP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 470 0 0 {name=l29 lab=caln}
C {lab_pin.sym} 620 440 0 0 {name=l30 lab=cal}
C {lab_pin.sym} 660 410 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 660 440 0 0 {name=l32 lab=vdd}
T {cal inverter} 700 480 0 0 0.2 0.2 {}
