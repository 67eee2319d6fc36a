v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input cascode: a DC-coupled boosted common gate beside a quiet one set by a slow servo} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 20 0 0 {name=p2 lab=iin}
C {ipin.sym} -400 40 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mfast L=0.5 W=2.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_fast}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=in}
T {boosted cascode, 5 uA near weak inversion} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=Mquiet L=0.5 W=2.5 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=iin}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=gate_quiet}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=in}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=in}
T {quiet cascode, standard Vt, 1 kOhm at 50 uA} 380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=Rref W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=pad_ref}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=vss}
T {pad target 0.28 V under vdd at 1.25 uA} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=Cref model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l12 lab=pad_ref}
C {lab_pin.sym} 960 30 0 0 {name=l13 lab=vdd}
T {4 pF, quiets Rref for the pair} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=Mreplica L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l14 lab=replica_gate}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=replica_gate}
C {lab_pin.sym} 1300 -30 0 0 {name=l16 lab=pad_ref}
C {lab_pin.sym} 1300 0 0 0 {name=l17 lab=pad_ref}
T {Mfast at 1/7.5, sets its share} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Msink_a0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l18 lab=replica_gate}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=sink_a1}
C {lab_pin.sym} 1620 0 0 0 {name=l21 lab=vss}
T {three in series, about 40 nA kept in Mreplica} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=Msink_a1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l22 lab=sink_a1}
C {lab_pin.sym} 1900 0 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 1940 30 0 0 {name=l24 lab=sink_a2}
C {lab_pin.sym} 1940 0 0 0 {name=l25 lab=vss}
T {as Msink_a0} 1980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=Msink_a2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l26 lab=sink_a2}
C {lab_pin.sym} 2220 0 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 2260 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l29 lab=vss}
T {as Msink_a0} 2300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Msink_b L=8 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l30 lab=share}
C {lab_pin.sym} -20 220 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=vss}
T {about 1.1 uA, the part Mshare can take over} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=Mshare L=0.5 W=5.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 250 0 0 {name=l34 lab=share}
C {lab_pin.sym} 300 220 0 0 {name=l35 lab=gate_quiet}
C {lab_pin.sym} 340 190 0 0 {name=l36 lab=pad_ref}
C {lab_pin.sym} 340 220 0 0 {name=l37 lab=pad_ref}
T {Mquiet at 1/28, cuts Mfast share at high pedestal} 380 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 220 0 0 {name=Mbridge L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 250 0 0 {name=l38 lab=share}
C {lab_pin.sym} 620 220 0 0 {name=l39 lab=share}
C {lab_pin.sym} 660 190 0 0 {name=l40 lab=replica_gate}
C {lab_pin.sym} 660 220 0 0 {name=l41 lab=replica_gate}
T {lends replica current while Mshare falls short} 700 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=Mamp L=0.5 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l42 lab=gate_fast}
C {lab_pin.sym} 940 220 0 0 {name=l43 lab=in}
C {lab_pin.sym} 980 250 0 0 {name=l44 lab=tail}
C {lab_pin.sym} 980 220 0 0 {name=l45 lab=vss}
T {pair, 8 uA a side near weak inversion} 1020 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=Mamp_ref L=0.5 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 1260 220 0 0 {name=l47 lab=pad_ref}
C {lab_pin.sym} 1300 250 0 0 {name=l48 lab=tail}
C {lab_pin.sym} 1300 220 0 0 {name=l49 lab=vss}
T {as Mamp, on pad_ref} 1340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 220 0 0 {name=Rfilt W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 190 0 0 {name=l50 lab=tail_gate}
C {lab_pin.sym} 1600 250 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 1580 220 0 0 {name=l52 lab=vss}
T {with Cfilt keeps vbn noise out of the tail} 1660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 220 0 0 {name=Cfilt model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 190 0 0 {name=l53 lab=tail_gate}
C {lab_pin.sym} 1920 250 0 0 {name=l54 lab=vss}
T {2 pF} 1980 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 220 0 0 {name=Mtail L=2 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 190 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 2220 220 0 0 {name=l56 lab=tail_gate}
C {lab_pin.sym} 2260 250 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2260 220 0 0 {name=l58 lab=vss}
T {16 uA, 1.6 times the master} 2300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=Rdeg_diode W=0.35 L=22.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 410 0 0 {name=l59 lab=mirror_src}
C {lab_pin.sym} 0 470 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l61 lab=vss}
T {puts the mirror at the replica level} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 440 0 0 {name=Mmirror_diode L=0.5 W=12.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 470 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 300 440 0 0 {name=l63 lab=mirror}
C {lab_pin.sym} 340 410 0 0 {name=l64 lab=mirror_src}
C {lab_pin.sym} 340 440 0 0 {name=l65 lab=mirror_src}
T {mirror at replica density} 380 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 440 0 0 {name=Rdeg_out W=0.35 L=22.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 410 0 0 {name=l66 lab=out_src}
C {lab_pin.sym} 640 470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 440 0 0 {name=l68 lab=vss}
T {as Rdeg_diode} 700 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 440 0 0 {name=Mmirror_out L=0.5 W=12.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 470 0 0 {name=l69 lab=gate_fast}
C {lab_pin.sym} 940 440 0 0 {name=l70 lab=mirror}
C {lab_pin.sym} 980 410 0 0 {name=l71 lab=out_src}
C {lab_pin.sym} 980 440 0 0 {name=l72 lab=out_src}
T {as Mmirror_diode} 1020 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 440 0 0 {name=Rload W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 410 0 0 {name=l73 lab=gate_fast}
C {lab_pin.sym} 1280 470 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 1260 440 0 0 {name=l75 lab=vss}
T {gain near 10, pole near 40 MHz} 1340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 440 0 0 {name=Mup L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l76 lab=gate_quiet}
C {lab_pin.sym} 1580 440 0 0 {name=l77 lab=servo_gate}
C {lab_pin.sym} 1620 410 0 0 {name=l78 lab=gate_fast}
C {lab_pin.sym} 1620 440 0 0 {name=l79 lab=gate_fast}
T {servo pull-up, grows fast as Mfast starves} 1660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 440 0 0 {name=Mup_ref L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 470 0 0 {name=l80 lab=servo_gate}
C {lab_pin.sym} 1900 440 0 0 {name=l81 lab=servo_gate}
C {lab_pin.sym} 1940 410 0 0 {name=l82 lab=replica_gate}
C {lab_pin.sym} 1940 440 0 0 {name=l83 lab=replica_gate}
T {as Mup, at the pull-down current} 1980 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 440 0 0 {name=Cservo model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 410 0 0 {name=l84 lab=servo_gate}
C {lab_pin.sym} 2240 470 0 0 {name=l85 lab=replica_gate}
T {holds servo_gate to the replica} 2300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mtrickle L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l86 lab=trickle}
C {lab_pin.sym} -20 660 0 0 {name=l87 lab=vbn}
C {lab_pin.sym} 20 690 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l89 lab=vss}
T {1/80 of the master, about 0.1 uA} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 660 0 0 {name=Mtrickle_diode L=8 W=0.42 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l90 lab=trickle}
C {lab_pin.sym} 300 660 0 0 {name=l91 lab=trickle}
C {lab_pin.sym} 340 630 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 340 660 0 0 {name=l93 lab=vdd}
T {10:1 down} 380 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 660 0 0 {name=Mtrickle_out L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l94 lab=down_bias}
C {lab_pin.sym} 620 660 0 0 {name=l95 lab=trickle}
C {lab_pin.sym} 660 630 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 660 660 0 0 {name=l97 lab=vdd}
T {as Mtrickle_diode} 700 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=Mdown_diode L=8 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 630 0 0 {name=l98 lab=down_bias}
C {lab_pin.sym} 940 660 0 0 {name=l99 lab=down_bias}
C {lab_pin.sym} 980 690 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 980 660 0 0 {name=l101 lab=vss}
T {20:1 down} 1020 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=Mdown L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l102 lab=gate_quiet}
C {lab_pin.sym} 1260 660 0 0 {name=l103 lab=down_bias}
C {lab_pin.sym} 1300 690 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1300 660 0 0 {name=l105 lab=vss}
T {servo pull-down, under 1 nA} 1340 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=Mdown_ref L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l106 lab=servo_gate}
C {lab_pin.sym} 1580 660 0 0 {name=l107 lab=down_bias}
C {lab_pin.sym} 1620 690 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1620 660 0 0 {name=l109 lab=vss}
T {as Mdown, biases Mup_ref} 1660 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 660 0 0 {name=Cquiet model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 630 0 0 {name=l110 lab=gate_quiet}
C {lab_pin.sym} 1920 690 0 0 {name=l111 lab=vdd}
T {6 pF, slow servo and quiet gate} 1980 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 660 0 0 {name=Mfloor0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 690 0 0 {name=l112 lab=floor1}
C {lab_pin.sym} 2220 660 0 0 {name=l113 lab=gate_quiet}
C {lab_pin.sym} 2260 630 0 0 {name=l114 lab=pad_ref}
C {lab_pin.sym} 2260 660 0 0 {name=l115 lab=pad_ref}
T {seven in series, Mquiet at 1/2500} 2300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=Mfloor1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l116 lab=floor2}
C {lab_pin.sym} -20 880 0 0 {name=l117 lab=gate_quiet}
C {lab_pin.sym} 20 850 0 0 {name=l118 lab=floor1}
C {lab_pin.sym} 20 880 0 0 {name=l119 lab=pad_ref}
T {as Mfloor0} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=Mfloor2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 910 0 0 {name=l120 lab=floor3}
C {lab_pin.sym} 300 880 0 0 {name=l121 lab=gate_quiet}
C {lab_pin.sym} 340 850 0 0 {name=l122 lab=floor2}
C {lab_pin.sym} 340 880 0 0 {name=l123 lab=pad_ref}
T {as Mfloor0} 380 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=Mfloor3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 910 0 0 {name=l124 lab=floor4}
C {lab_pin.sym} 620 880 0 0 {name=l125 lab=gate_quiet}
C {lab_pin.sym} 660 850 0 0 {name=l126 lab=floor3}
C {lab_pin.sym} 660 880 0 0 {name=l127 lab=pad_ref}
T {as Mfloor0} 700 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 880 0 0 {name=Mfloor4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 910 0 0 {name=l128 lab=floor5}
C {lab_pin.sym} 940 880 0 0 {name=l129 lab=gate_quiet}
C {lab_pin.sym} 980 850 0 0 {name=l130 lab=floor4}
C {lab_pin.sym} 980 880 0 0 {name=l131 lab=pad_ref}
T {as Mfloor0} 1020 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 880 0 0 {name=Mfloor5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 910 0 0 {name=l132 lab=floor6}
C {lab_pin.sym} 1260 880 0 0 {name=l133 lab=gate_quiet}
C {lab_pin.sym} 1300 850 0 0 {name=l134 lab=floor5}
C {lab_pin.sym} 1300 880 0 0 {name=l135 lab=pad_ref}
T {as Mfloor0} 1340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=Mfloor6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 910 0 0 {name=l136 lab=floor}
C {lab_pin.sym} 1580 880 0 0 {name=l137 lab=gate_quiet}
C {lab_pin.sym} 1620 850 0 0 {name=l138 lab=floor6}
C {lab_pin.sym} 1620 880 0 0 {name=l139 lab=pad_ref}
T {as Mfloor0} 1660 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 880 0 0 {name=Mfloor_sink L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 850 0 0 {name=l140 lab=floor}
C {lab_pin.sym} 1900 880 0 0 {name=l141 lab=vbn}
C {lab_pin.sym} 1940 910 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1940 880 0 0 {name=l143 lab=vss}
T {floor at about 3 times 50 uA} 1980 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 880 0 0 {name=Mlift L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 850 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 2220 880 0 0 {name=l145 lab=floor}
C {lab_pin.sym} 2260 910 0 0 {name=l146 lab=gate_quiet}
C {lab_pin.sym} 2260 880 0 0 {name=l147 lab=vss}
T {weak lift, stops gate_quiet at the floor} 2300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=Rsnub W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l148 lab=snub}
C {lab_pin.sym} 0 1130 0 0 {name=l149 lab=in}
C {lab_pin.sym} -20 1100 0 0 {name=l150 lab=vss}
T {damps the loop when the stray is small} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1100 0 0 {name=Csnub model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l151 lab=snub}
C {lab_pin.sym} 320 1130 0 0 {name=l152 lab=vss}
T {1.3 pF, out of the way at 5 pF} 380 1140 0 0 0.2 0.2 {}
