v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input cascode: a boosted common gate beside a quiet one, its gate set by a servo with a start path} -400 -260 0 0 0.3 0.3 {}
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
T {boosted cascode, 15 um takes 5 uA and a 20 uA step} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=Mquiet L=0.35 W=5 nf=2 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l5 lab=iin}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=gate_quiet}
C {lab_pin.sym} 500 -30 0 0 {name=l7 lab=in}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=vdd}
T {quiet cascode, 300 um in weak inversion, well on vdd adds gmb} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=Rref W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=pad_ref}
C {lab_pin.sym} 960 30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l11 lab=vss}
T {pad target 0.2 V under vdd at 2 uA} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=Cref model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l12 lab=pad_ref}
C {lab_pin.sym} 1440 30 0 0 {name=l13 lab=vdd}
T {0.5 pF, pad_ref settles in 0.1 us} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=Mreplica L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l14 lab=replica_gate}
C {lab_pin.sym} 1900 0 0 0 {name=l15 lab=replica_gate}
C {lab_pin.sym} 1940 -30 0 0 {name=l16 lab=pad_ref}
C {lab_pin.sym} 1940 0 0 0 {name=l17 lab=pad_ref}
T {Mfast at 1/5, sets its share} 1980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Msink_a0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l18 lab=replica_gate}
C {lab_pin.sym} 2380 0 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 2420 30 0 0 {name=l20 lab=sink_a1}
C {lab_pin.sym} 2420 0 0 0 {name=l21 lab=vss}
T {three in series, about 23 nA in Mreplica} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Msink_a1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l22 lab=sink_a1}
C {lab_pin.sym} -20 220 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=sink_a2}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=vss}
T {as Msink_a0} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 0 {name=Msink_a2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l26 lab=sink_a2}
C {lab_pin.sym} 460 220 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 500 250 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l29 lab=vss}
T {as Msink_a0} 540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=Msink_b0 L=16 W=17.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l30 lab=share}
C {lab_pin.sym} 940 220 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 980 250 0 0 {name=l32 lab=sink_b1}
C {lab_pin.sym} 980 220 0 0 {name=l33 lab=vss}
T {2 uA lent to Mreplica, Mfast takes 5 uA alone} 1020 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=Msink_b1 L=16 W=17.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 0 {name=l34 lab=sink_b1}
C {lab_pin.sym} 1420 220 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 1460 250 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1460 220 0 0 {name=l37 lab=vss}
T {long and in series, pad_ref holds as share swings} 1500 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 220 0 0 {name=Mshare L=0.35 W=5 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 250 0 0 {name=l38 lab=share}
C {lab_pin.sym} 1900 220 0 0 {name=l39 lab=gate_quiet}
C {lab_pin.sym} 1940 190 0 0 {name=l40 lab=pad_ref}
C {lab_pin.sym} 1940 220 0 0 {name=l41 lab=vdd}
T {Mquiet at 1/20, cuts Mfast to 0.3 uA above 40 uA} 1980 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 220 0 0 {name=Mbridge L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 250 0 0 {name=l42 lab=share}
C {lab_pin.sym} 2380 220 0 0 {name=l43 lab=share}
C {lab_pin.sym} 2420 190 0 0 {name=l44 lab=replica_gate}
C {lab_pin.sym} 2420 220 0 0 {name=l45 lab=replica_gate}
T {lends replica current while Mshare falls short} 2460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mamp L=0.5 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l46 lab=amp_out}
C {lab_pin.sym} -20 440 0 0 {name=l47 lab=in}
C {lab_pin.sym} 20 470 0 0 {name=l48 lab=tail}
C {lab_pin.sym} 20 440 0 0 {name=l49 lab=vss}
T {pair, about 4.8 uA a side near weak inversion} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 440 0 0 {name=Mamp_ref L=0.5 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 410 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 460 440 0 0 {name=l51 lab=pad_ref}
C {lab_pin.sym} 500 470 0 0 {name=l52 lab=tail}
C {lab_pin.sym} 500 440 0 0 {name=l53 lab=vss}
T {as Mamp, on pad_ref} 540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 440 0 0 {name=Rfilt W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 410 0 0 {name=l54 lab=tail_gate}
C {lab_pin.sym} 960 470 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 940 440 0 0 {name=l56 lab=vss}
T {with Cfilt keeps vbn noise out of the tail} 1020 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 440 0 0 {name=Cfilt model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 410 0 0 {name=l57 lab=tail_gate}
C {lab_pin.sym} 1440 470 0 0 {name=l58 lab=vss}
T {0.5 pF, settles in 0.1 us} 1500 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 440 0 0 {name=Mtail L=2 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 410 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1900 440 0 0 {name=l60 lab=tail_gate}
C {lab_pin.sym} 1940 470 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1940 440 0 0 {name=l62 lab=vss}
T {9.5 uA, about the master} 1980 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 440 0 0 {name=Rdeg_diode W=0.35 L=22.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 410 0 0 {name=l63 lab=mirror_src}
C {lab_pin.sym} 2400 470 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 2380 440 0 0 {name=l65 lab=vss}
T {puts the mirror at the replica level} 2460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=Mmirror_diode L=0.5 W=12.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} -20 660 0 0 {name=l67 lab=mirror}
C {lab_pin.sym} 20 630 0 0 {name=l68 lab=mirror_src}
C {lab_pin.sym} 20 660 0 0 {name=l69 lab=mirror_src}
T {mirror at replica density} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 660 0 0 {name=Rdeg_out W=0.35 L=22.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 630 0 0 {name=l70 lab=out_src}
C {lab_pin.sym} 480 690 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 460 660 0 0 {name=l72 lab=vss}
T {as Rdeg_diode} 540 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 660 0 0 {name=Mmirror_out L=0.5 W=12.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l73 lab=amp_out}
C {lab_pin.sym} 940 660 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 980 630 0 0 {name=l75 lab=out_src}
C {lab_pin.sym} 980 660 0 0 {name=l76 lab=out_src}
T {as Mmirror_diode} 1020 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 660 0 0 {name=Rload W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 630 0 0 {name=l77 lab=amp_out}
C {lab_pin.sym} 1440 690 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 1420 660 0 0 {name=l79 lab=vss}
T {gain near 5} 1500 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 660 0 0 {name=Rcomp W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 630 0 0 {name=l80 lab=comp}
C {lab_pin.sym} 1920 690 0 0 {name=l81 lab=amp_out}
C {lab_pin.sym} 1900 660 0 0 {name=l82 lab=vss}
T {lead near 40 MHz for the 0.5 pF stray} 1980 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 660 0 0 {name=Ccomp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 630 0 0 {name=l83 lab=comp}
C {lab_pin.sym} 2400 690 0 0 {name=l84 lab=vdd}
T {53 fF, its lag settles in 10 ns} 2460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=Rboost_break W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 850 0 0 {name=l85 lab=gate_fast}
C {lab_pin.sym} 0 910 0 0 {name=l86 lab=amp_out}
C {lab_pin.sym} -20 880 0 0 {name=l87 lab=vss}
T {the loop bench breaks the boost loop here} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 880 0 0 {name=Mup L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 910 0 0 {name=l88 lab=servo_out}
C {lab_pin.sym} 460 880 0 0 {name=l89 lab=servo_gate}
C {lab_pin.sym} 500 850 0 0 {name=l90 lab=gate_fast}
C {lab_pin.sym} 500 880 0 0 {name=l91 lab=gate_fast}
T {servo pull-up, grows fast as Mfast starves} 540 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 880 0 0 {name=Mup_ref L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 910 0 0 {name=l92 lab=servo_gate}
C {lab_pin.sym} 940 880 0 0 {name=l93 lab=servo_gate}
C {lab_pin.sym} 980 850 0 0 {name=l94 lab=replica_gate}
C {lab_pin.sym} 980 880 0 0 {name=l95 lab=replica_gate}
T {as Mup, at the pull-down current} 1020 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=Mdown0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 0 {name=l96 lab=servo_out}
C {lab_pin.sym} 1420 880 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 1460 910 0 0 {name=l98 lab=down1}
C {lab_pin.sym} 1460 880 0 0 {name=l99 lab=vss}
T {servo pull-down, 35 nA puts the servo near 100 kHz} 1500 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 880 0 0 {name=Mdown1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 850 0 0 {name=l100 lab=down1}
C {lab_pin.sym} 1900 880 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 1940 910 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1940 880 0 0 {name=l103 lab=vss}
T {as Mdown0} 1980 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 880 0 0 {name=Mdown_ref0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 850 0 0 {name=l104 lab=servo_gate}
C {lab_pin.sym} 2380 880 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 2420 910 0 0 {name=l106 lab=down_ref1}
C {lab_pin.sym} 2420 880 0 0 {name=l107 lab=vss}
T {as Mdown0, biases Mup_ref} 2460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mdown_ref1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l108 lab=down_ref1}
C {lab_pin.sym} -20 1100 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 20 1130 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l111 lab=vss}
T {as Mdown0} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 1100 0 0 {name=Rservo_break W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 1070 0 0 {name=l112 lab=gate_quiet}
C {lab_pin.sym} 480 1130 0 0 {name=l113 lab=servo_out}
C {lab_pin.sym} 460 1100 0 0 {name=l114 lab=vss}
T {the loop bench breaks the servo here} 540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1100 0 0 {name=Cquiet model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l115 lab=gate_quiet}
C {lab_pin.sym} 960 1130 0 0 {name=l116 lab=vdd}
T {4 pF, the start path moves it in a microsecond} 1020 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1100 0 0 {name=Rsense W=0.35 L=237 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1070 0 0 {name=l117 lab=sense_top}
C {lab_pin.sym} 1440 1130 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1420 1100 0 0 {name=l119 lab=vss}
T {as Rref, so sensing never loads pad_ref} 1500 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1100 0 0 {name=Msense_sink L=8 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 0 {name=l120 lab=sense_top}
C {lab_pin.sym} 1900 1100 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 1940 1130 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1940 1100 0 0 {name=l123 lab=vss}
T {holds sense_top near pad_ref} 1980 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1100 0 0 {name=Msense L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1130 0 0 {name=l124 lab=excess}
C {lab_pin.sym} 2380 1100 0 0 {name=l125 lab=gate_fast}
C {lab_pin.sym} 2420 1070 0 0 {name=l126 lab=sense_top}
C {lab_pin.sym} 2420 1100 0 0 {name=l127 lab=sense_top}
T {Mfast at 1/12.5} 2460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1320 0 0 {name=Msense_ref L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l128 lab=target}
C {lab_pin.sym} -20 1320 0 0 {name=l129 lab=replica_gate}
C {lab_pin.sym} 20 1290 0 0 {name=l130 lab=sense_top}
C {lab_pin.sym} 20 1320 0 0 {name=l131 lab=sense_top}
T {Mreplica at 0.4, the share at Msense's scale} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1320 0 0 {name=Mtarget L=2 W=0.42 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1290 0 0 {name=l132 lab=target}
C {lab_pin.sym} 460 1320 0 0 {name=l133 lab=target}
C {lab_pin.sym} 500 1350 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 500 1320 0 0 {name=l135 lab=vss}
T {mirror input} 540 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1320 0 0 {name=Mtarget_out L=2 W=0.42 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1290 0 0 {name=l136 lab=excess}
C {lab_pin.sym} 940 1320 0 0 {name=l137 lab=target}
C {lab_pin.sym} 980 1350 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 980 1320 0 0 {name=l139 lab=vss}
T {takes 1.2 times the share from excess} 1020 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=Mbleed L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 0 {name=l140 lab=excess}
C {lab_pin.sym} 1420 1320 0 0 {name=l141 lab=vbn}
C {lab_pin.sym} 1460 1350 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1460 1320 0 0 {name=l143 lab=vss}
T {about 70 nA, a 20 uA step at 50 uA never starts it} 1500 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1320 0 0 {name=Cexcess model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 1290 0 0 {name=l144 lab=excess}
C {lab_pin.sym} 1920 1350 0 0 {name=l145 lab=vss}
T {76 fF, ignores a step shorter than 200 ns} 1980 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1320 0 0 {name=Mexcess L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 0 {name=l146 lab=excess}
C {lab_pin.sym} 2380 1320 0 0 {name=l147 lab=excess}
C {lab_pin.sym} 2420 1350 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 2420 1320 0 0 {name=l149 lab=vss}
T {short, so Mpull lets go quickly} 2460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=Mpull L=0.5 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l150 lab=servo_out}
C {lab_pin.sym} -20 1540 0 0 {name=l151 lab=excess}
C {lab_pin.sym} 20 1570 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l153 lab=vss}
T {pulls the quiet gate with 20 times the excess} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1540 0 0 {name=Mfloor0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1570 0 0 {name=l154 lab=floor1}
C {lab_pin.sym} 460 1540 0 0 {name=l155 lab=gate_quiet}
C {lab_pin.sym} 500 1510 0 0 {name=l156 lab=sense_top}
C {lab_pin.sym} 500 1540 0 0 {name=l157 lab=vdd}
T {six in series, Mquiet at 1/4300} 540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1540 0 0 {name=Mfloor1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1570 0 0 {name=l158 lab=floor2}
C {lab_pin.sym} 940 1540 0 0 {name=l159 lab=gate_quiet}
C {lab_pin.sym} 980 1510 0 0 {name=l160 lab=floor1}
C {lab_pin.sym} 980 1540 0 0 {name=l161 lab=vdd}
T {as Mfloor0} 1020 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1540 0 0 {name=Mfloor2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 0 {name=l162 lab=floor3}
C {lab_pin.sym} 1420 1540 0 0 {name=l163 lab=gate_quiet}
C {lab_pin.sym} 1460 1510 0 0 {name=l164 lab=floor2}
C {lab_pin.sym} 1460 1540 0 0 {name=l165 lab=vdd}
T {as Mfloor0} 1500 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1540 0 0 {name=Mfloor3 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 0 {name=l166 lab=floor4}
C {lab_pin.sym} 1900 1540 0 0 {name=l167 lab=gate_quiet}
C {lab_pin.sym} 1940 1510 0 0 {name=l168 lab=floor3}
C {lab_pin.sym} 1940 1540 0 0 {name=l169 lab=vdd}
T {as Mfloor0} 1980 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1540 0 0 {name=Mfloor4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l170 lab=floor5}
C {lab_pin.sym} 2380 1540 0 0 {name=l171 lab=gate_quiet}
C {lab_pin.sym} 2420 1510 0 0 {name=l172 lab=floor4}
C {lab_pin.sym} 2420 1540 0 0 {name=l173 lab=vdd}
T {as Mfloor0} 2460 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=Mfloor5 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l174 lab=floor}
C {lab_pin.sym} -20 1760 0 0 {name=l175 lab=gate_quiet}
C {lab_pin.sym} 20 1730 0 0 {name=l176 lab=floor5}
C {lab_pin.sym} 20 1760 0 0 {name=l177 lab=vdd}
T {as Mfloor0} 60 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1760 0 0 {name=Mfloor_sink L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1730 0 0 {name=l178 lab=floor}
C {lab_pin.sym} 460 1760 0 0 {name=l179 lab=vbn}
C {lab_pin.sym} 500 1790 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 500 1760 0 0 {name=l181 lab=vss}
T {floor near 200 uA} 540 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1760 0 0 {name=Mlift L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1730 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 940 1760 0 0 {name=l183 lab=floor}
C {lab_pin.sym} 980 1790 0 0 {name=l184 lab=servo_out}
C {lab_pin.sym} 980 1760 0 0 {name=l185 lab=vss}
T {weak lift, stops gate_quiet at the floor} 1020 1800 0 0 0.2 0.2 {}
