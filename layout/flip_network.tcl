# Flip network of the rangeflip readout channel

drc off
cellname rename (UNNAMED) flip_network
load flip_network

# Internal unit in microns
box 0 0 1um 1um
set unit [expr {1.0 / [lindex [box values] 2]}]

proc grid {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias and their pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Devices by row: name, model, finger width, length, fingers, drain, gate, source, body.
# A delay capacitor (model cap) gives its size twice, its top plate as drain and its
# metal3 bottom plate as source. An entry "at" moves the next device right to x = w, and
# an entry "plate" keeps a slot for the via stack of capacitor plate w. Row 0 holds the
# switches. The driver rows follow by phase, those that time the slice switches nearest.
set rows {
    0 {
        {MSRST     pfet_01v8_lvt  12 0.35 1 out rst_n sum sum}
        {MSSMPN    nfet_01v8_lvt  4 0.15 4 out ds hold vss}
        {MSSMPP    pfet_01v8_lvt  5 0.35 4 out dsn hold vdd}
        {-         plate hold}
        {MSDUMP    pfet_01v8_lvt  4 0.35 2 iin sd_n dump dump}
        {MSIND     pfet_01v8_lvt  5 0.35 1 sum sin_p sum sum}
        {MSADDA    pfet_01v8_lvt  1 0.35 1 ca d2n sum sum}
        {-         plate ca}
        {-         plate cb}
        {MSADDBN   nfet_01v8_lvt  0.42 0.15 1 cb d2 out vss}
        {MSADDBP   pfet_01v8_lvt  0.84 0.35 1 cb d2n out vdd}
        {-         at 100}
        {MSIN      pfet_01v8_lvt  5 0.35 2 iin sin_n sum sum}
        {-         plate pb0}
        {MS3_0     pfet_01v8_lvt  5.5 0.35 4 pb0 a3n0 sum sum}
        {MS2P_0    pfet_01v8_lvt  4 0.35 4 pb0 a2n0 out vdd}
        {MS2N_0    nfet_01v8_lvt  3 0.15 4 pb0 a20 out vss}
        {MS4P_0    pfet_01v8_lvt  4 0.35 4 pa0 a4n0 out vdd}
        {MS4N_0    nfet_01v8_lvt  3 0.15 4 pa0 a40 out vss}
        {MS1_0     pfet_01v8_lvt  5.5 0.35 4 pa0 a1n0 sum sum}
        {-         plate pa0}
        {-         plate pb1}
        {MS3_1     pfet_01v8_lvt  5.5 0.35 4 pb1 a3n1 sum sum}
        {MS2P_1    pfet_01v8_lvt  4 0.35 4 pb1 a2n1 out vdd}
        {MS2N_1    nfet_01v8_lvt  3 0.15 4 pb1 a21 out vss}
        {MS4P_1    pfet_01v8_lvt  4 0.35 4 pa1 a4n1 out vdd}
        {MS4N_1    nfet_01v8_lvt  3 0.15 4 pa1 a41 out vss}
        {MS1_1     pfet_01v8_lvt  5.5 0.35 4 pa1 a1n1 sum sum}
        {-         plate pa1}
        {-         plate pb2}
        {MS3_2     pfet_01v8_lvt  5.5 0.35 4 pb2 a3n2 sum sum}
        {MS2P_2    pfet_01v8_lvt  4 0.35 4 pb2 a2n2 out vdd}
        {MS2N_2    nfet_01v8_lvt  3 0.15 4 pb2 a22 out vss}
        {MS4P_2    pfet_01v8_lvt  4 0.35 4 pa2 a4n2 out vdd}
        {MS4N_2    nfet_01v8_lvt  3 0.15 4 pa2 a42 out vss}
        {MS1_2     pfet_01v8_lvt  5.5 0.35 4 pa2 a1n2 sum sum}
        {-         plate pa2}
        {-         plate pb3}
        {MS3_3     pfet_01v8_lvt  5.5 0.35 4 pb3 a3n3 sum sum}
        {MS2P_3    pfet_01v8_lvt  4 0.35 4 pb3 a2n3 out vdd}
        {MS2N_3    nfet_01v8_lvt  3 0.15 4 pb3 a23 out vss}
        {MS4P_3    pfet_01v8_lvt  4 0.35 4 pa3 a4n3 out vdd}
        {MS4N_3    nfet_01v8_lvt  3 0.15 4 pa3 a43 out vss}
        {MS1_3     pfet_01v8_lvt  5.5 0.35 4 pa3 a1n3 sum sum}
        {-         plate pa3}
    }
    1 {
        {MP2P      pfet_01v8      0.84 0.15 1 p2 p2_b vdd vdd}
        {MP2N      nfet_01v8      0.42 0.15 1 p2 p2_b vss vss}
        {MUP2AP    pfet_01v8      0.84 0.15 1 p2_d1_m p2 vdd vdd}
        {MUP2AN    nfet_01v8      0.42 0.15 1 p2_d1_m p2 vss vss}
        {CUP2      cap            4 4 1 p2_d1_m - vss -}
        {MUP2BP    pfet_01v8      0.84 0.15 1 p2_d1 p2_d1_m vdd vdd}
        {MUP2BN    nfet_01v8      0.42 0.15 1 p2_d1 p2_d1_m vss vss}
        {MD2NPA    pfet_01v8      0.84 0.15 1 d2n p2 vdd vdd}
        {MD2NPB    pfet_01v8      0.84 0.15 1 d2n p2_d1 vdd vdd}
        {MD2NNA    nfet_01v8      0.84 0.15 1 d2n p2 d2n_x vss}
        {MD2NNB    nfet_01v8      0.84 0.15 1 d2n_x p2_d1 vss vss}
        {MD2P      pfet_01v8      1.68 0.15 1 d2 d2n vdd vdd}
        {MD2N      nfet_01v8      0.84 0.15 1 d2 d2n vss vss}
        {MA2_0PA   pfet_01v8      2 0.15 1 a2n0 d2 vdd vdd}
        {MA2_0PB   pfet_01v8      2 0.15 1 a2n0 en0 vdd vdd}
        {MA2_0NA   nfet_01v8      2 0.15 1 a2n0 d2 a2n0_x vss}
        {MA2_0NB   nfet_01v8      2 0.15 1 a2n0_x en0 vss vss}
        {MA2N_0PA  pfet_01v8      4 0.15 1 a20_x a2n0 vdd vdd}
        {MA2N_0PB  pfet_01v8      4 0.15 1 a20 win_b a20_x vdd}
        {MA2N_0NA  nfet_01v8      1 0.15 1 a20 a2n0 vss vss}
        {MA2N_0NB  nfet_01v8      1 0.15 1 a20 win_b vss vss}
        {MA2_1PA   pfet_01v8      2 0.15 1 a2n1 d2 vdd vdd}
        {MA2_1PB   pfet_01v8      2 0.15 1 a2n1 en1 vdd vdd}
        {MA2_1NA   nfet_01v8      2 0.15 1 a2n1 d2 a2n1_x vss}
        {MA2_1NB   nfet_01v8      2 0.15 1 a2n1_x en1 vss vss}
        {MA2N_1PA  pfet_01v8      4 0.15 1 a21_x a2n1 vdd vdd}
        {MA2N_1PB  pfet_01v8      4 0.15 1 a21 win_b a21_x vdd}
        {MA2N_1NA  nfet_01v8      1 0.15 1 a21 a2n1 vss vss}
        {MA2N_1NB  nfet_01v8      1 0.15 1 a21 win_b vss vss}
        {MA2_2PA   pfet_01v8      2 0.15 1 a2n2 d2 vdd vdd}
        {MA2_2PB   pfet_01v8      2 0.15 1 a2n2 en2 vdd vdd}
        {MA2_2NA   nfet_01v8      2 0.15 1 a2n2 d2 a2n2_x vss}
        {MA2_2NB   nfet_01v8      2 0.15 1 a2n2_x en2 vss vss}
        {MA2N_2PA  pfet_01v8      4 0.15 1 a22_x a2n2 vdd vdd}
        {MA2N_2PB  pfet_01v8      4 0.15 1 a22 win_b a22_x vdd}
        {MA2N_2NA  nfet_01v8      1 0.15 1 a22 a2n2 vss vss}
        {MA2N_2NB  nfet_01v8      1 0.15 1 a22 win_b vss vss}
        {MA2_3PA   pfet_01v8      2 0.15 1 a2n3 d2 vdd vdd}
        {MA2_3PB   pfet_01v8      2 0.15 1 a2n3 en3 vdd vdd}
        {MA2_3NA   nfet_01v8      2 0.15 1 a2n3 d2 a2n3_x vss}
        {MA2_3NB   nfet_01v8      2 0.15 1 a2n3_x en3 vss vss}
        {MA2N_3PA  pfet_01v8      4 0.15 1 a23_x a2n3 vdd vdd}
        {MA2N_3PB  pfet_01v8      4 0.15 1 a23 win_b a23_x vdd}
        {MA2N_3NA  nfet_01v8      1 0.15 1 a23 a2n3 vss vss}
        {MA2N_3NB  nfet_01v8      1 0.15 1 a23 win_b vss vss}
    }
    2 {
        {MWBP      pfet_01v8      0.84 0.15 1 win_b win vdd vdd}
        {MWBN      nfet_01v8      0.42 0.15 1 win_b win vss vss}
        {MW1P      pfet_01v8      0.84 0.15 1 win_1 win vdd vdd}
        {MW1N      nfet_01v8      0.42 0.15 1 win_1 win vss vss}
        {CW1       cap            2.75 2.75 1 win_1 - vss -}
        {MW2P      pfet_01v8      0.84 0.15 1 win_2 win_1 vdd vdd}
        {MW2N      nfet_01v8      0.42 0.15 1 win_2 win_1 vss vss}
        {CW2       cap            2.75 2.75 1 win_2 - vss -}
        {MSDPA     pfet_01v8      1.68 0.15 1 sd_x win_2 vdd vdd}
        {MSDNA     nfet_01v8      0.42 0.15 1 sd win_2 vss vss}
        {MW3P      pfet_01v8      0.84 0.15 1 win_3 win_2 vdd vdd}
        {MW3N      nfet_01v8      0.42 0.15 1 win_3 win_2 vss vss}
        {CW3       cap            1.5 1.5 1 win_3 - vss -}
        {MW4P      pfet_01v8      0.84 0.15 1 win_4 win_3 vdd vdd}
        {MW4N      nfet_01v8      0.42 0.15 1 win_4 win_3 vss vss}
        {CW4       cap            1.5 1.5 1 win_4 - vss -}
        {MW5P      pfet_01v8      0.84 0.15 1 win_5 win_4 vdd vdd}
        {MW5N      nfet_01v8      0.42 0.15 1 win_5 win_4 vss vss}
        {MINP      pfet_01v8      2 0.15 1 sin_n win_4 vdd vdd}
        {MINN      nfet_01v8      1 0.15 1 sin_n win_4 vss vss}
        {MINPP     pfet_01v8      2 0.15 1 sin_p sin_n vdd vdd}
        {MINPN     nfet_01v8      1 0.15 1 sin_p sin_n vss vss}
        {CW5       cap            3 3 1 win_5 - vss -}
        {MW6P      pfet_01v8      0.84 0.15 1 win_6 win_5 vdd vdd}
        {MW6N      nfet_01v8      0.42 0.15 1 win_6 win_5 vss vss}
        {CW6       cap            3 3 1 win_6 - vss -}
        {MSDPB     pfet_01v8      1.68 0.15 1 sd win_6 sd_x vdd}
        {MSDNB     nfet_01v8      0.42 0.15 1 sd win_6 vss vss}
        {MSDNP     pfet_01v8      2 0.15 1 sd_n sd vdd vdd}
        {MSDNN     nfet_01v8      1 0.15 1 sd_n sd vss vss}
        {MUSMPAP   pfet_01v8      0.84 0.15 1 smp_d1_m smp vdd vdd}
        {MUSMPAN   nfet_01v8      0.42 0.15 1 smp_d1_m smp vss vss}
        {CUSMP     cap            4 4 1 smp_d1_m - vss -}
        {MUSMPBP   pfet_01v8      0.84 0.15 1 smp_d1 smp_d1_m vdd vdd}
        {MUSMPBN   nfet_01v8      0.42 0.15 1 smp_d1 smp_d1_m vss vss}
        {MDSNPA    pfet_01v8      2 0.15 1 dsn smp vdd vdd}
        {MDSNPB    pfet_01v8      2 0.15 1 dsn smp_d1 vdd vdd}
        {MDSNNA    nfet_01v8      2 0.15 1 dsn smp dsn_x vss}
        {MDSNNB    nfet_01v8      2 0.15 1 dsn_x smp_d1 vss vss}
        {MDSP      pfet_01v8      2 0.15 1 ds dsn vdd vdd}
        {MDSN      nfet_01v8      1 0.15 1 ds dsn vss vss}
    }
    3 {
        {MRSTP     pfet_01v8      0.84 0.15 1 rst rst_b vdd vdd}
        {MRSTN     nfet_01v8      0.42 0.15 1 rst rst_b vss vss}
        {MUR1AP    pfet_01v8      0.84 0.15 1 rst_d1_m rst vdd vdd}
        {MUR1AN    nfet_01v8      0.42 0.15 1 rst_d1_m rst vss vss}
        {CUR1      cap            7 7 1 rst_d1_m - vss -}
        {MUR1BP    pfet_01v8      0.84 0.15 1 rst_d1 rst_d1_m vdd vdd}
        {MUR1BN    nfet_01v8      0.42 0.15 1 rst_d1 rst_d1_m vss vss}
        {MUR2AP    pfet_01v8      0.84 0.15 1 rst_d2_m rst_d1 vdd vdd}
        {MUR2AN    nfet_01v8      0.42 0.15 1 rst_d2_m rst_d1 vss vss}
        {CUR2      cap            7 7 1 rst_d2_m - vss -}
        {MUR2BP    pfet_01v8      0.84 0.15 1 rst_d2 rst_d2_m vdd vdd}
        {MUR2BN    nfet_01v8      0.42 0.15 1 rst_d2 rst_d2_m vss vss}
        {MRSTNPA   pfet_01v8      0.84 0.15 1 rst_n rst vdd vdd}
        {MRSTNPB   pfet_01v8      0.84 0.15 1 rst_n rst_d2 vdd vdd}
        {MRSTNNA   nfet_01v8      0.84 0.15 1 rst_n rst rst_n_x vss}
        {MRSTNNB   nfet_01v8      0.84 0.15 1 rst_n_x rst_d2 vss vss}
        {MP1P      pfet_01v8      0.84 0.15 1 p1 p1_b vdd vdd}
        {MP1N      nfet_01v8      0.42 0.15 1 p1 p1_b vss vss}
        {MUP1AP    pfet_01v8      0.84 0.15 1 d1_m p1 vdd vdd}
        {MUP1AN    nfet_01v8      0.42 0.15 1 d1_m p1 vss vss}
        {CUP1      cap            5 5 1 d1_m - vss -}
        {MUP1BP    pfet_01v8      0.84 0.15 1 d1 d1_m vdd vdd}
        {MUP1BN    nfet_01v8      0.42 0.15 1 d1 d1_m vss vss}
        {MA1_0PA   pfet_01v8      2 0.15 1 a1n0 d1 vdd vdd}
        {MA1_0PB   pfet_01v8      2 0.15 1 a1n0 en0 vdd vdd}
        {MA1_0NA   nfet_01v8      2 0.15 1 a1n0 d1 a1n0_x vss}
        {MA1_0NB   nfet_01v8      2 0.15 1 a1n0_x en0 vss vss}
        {MA1_1PA   pfet_01v8      2 0.15 1 a1n1 d1 vdd vdd}
        {MA1_1PB   pfet_01v8      2 0.15 1 a1n1 en1 vdd vdd}
        {MA1_1NA   nfet_01v8      2 0.15 1 a1n1 d1 a1n1_x vss}
        {MA1_1NB   nfet_01v8      2 0.15 1 a1n1_x en1 vss vss}
        {MA1_2PA   pfet_01v8      2 0.15 1 a1n2 d1 vdd vdd}
        {MA1_2PB   pfet_01v8      2 0.15 1 a1n2 en2 vdd vdd}
        {MA1_2NA   nfet_01v8      2 0.15 1 a1n2 d1 a1n2_x vss}
        {MA1_2NB   nfet_01v8      2 0.15 1 a1n2_x en2 vss vss}
        {MA1_3PA   pfet_01v8      2 0.15 1 a1n3 d1 vdd vdd}
        {MA1_3PB   pfet_01v8      2 0.15 1 a1n3 en3 vdd vdd}
        {MA1_3NA   nfet_01v8      2 0.15 1 a1n3 d1 a1n3_x vss}
        {MA1_3NB   nfet_01v8      2 0.15 1 a1n3_x en3 vss vss}
    }
    4 {
        {MUP3AAP   pfet_01v8      0.84 0.15 1 p3_d1_m p3 vdd vdd}
        {MUP3AAN   nfet_01v8      0.42 0.15 1 p3_d1_m p3 vss vss}
        {CUP3A     cap            4 4 1 p3_d1_m - vss -}
        {MUP3ABP   pfet_01v8      0.84 0.15 1 p3_d1 p3_d1_m vdd vdd}
        {MUP3ABN   nfet_01v8      0.42 0.15 1 p3_d1 p3_d1_m vss vss}
        {MUP3BAP   pfet_01v8      0.84 0.15 1 p3_d2_m p3_d1 vdd vdd}
        {MUP3BAN   nfet_01v8      0.42 0.15 1 p3_d2_m p3_d1 vss vss}
        {CUP3B     cap            4 4 1 p3_d2_m - vss -}
        {MUP3BBP   pfet_01v8      0.84 0.15 1 p3_d2 p3_d2_m vdd vdd}
        {MUP3BBN   nfet_01v8      0.42 0.15 1 p3_d2 p3_d2_m vss vss}
        {MUP3CAP   pfet_01v8      0.84 0.15 1 p3_d3_m p3_d2 vdd vdd}
        {MUP3CAN   nfet_01v8      0.42 0.15 1 p3_d3_m p3_d2 vss vss}
        {CUP3C     cap            4 4 1 p3_d3_m - vss -}
        {MUP3CBP   pfet_01v8      0.84 0.15 1 p3_d3 p3_d3_m vdd vdd}
        {MUP3CBN   nfet_01v8      0.42 0.15 1 p3_d3 p3_d3_m vss vss}
        {MD3NPA    pfet_01v8      0.84 0.15 1 d3n p3 vdd vdd}
        {MD3NPB    pfet_01v8      0.84 0.15 1 d3n p3_d3 vdd vdd}
        {MD3NNA    nfet_01v8      0.84 0.15 1 d3n p3 d3n_x vss}
        {MD3NNB    nfet_01v8      0.84 0.15 1 d3n_x p3_d3 vss vss}
        {MD3P      pfet_01v8      1.68 0.15 1 d3 d3n vdd vdd}
        {MD3N      nfet_01v8      0.84 0.15 1 d3 d3n vss vss}
        {MA3_0PA   pfet_01v8      2 0.15 1 a3n0 d3 vdd vdd}
        {MA3_0PB   pfet_01v8      2 0.15 1 a3n0 en0 vdd vdd}
        {MA3_0NA   nfet_01v8      2 0.15 1 a3n0 d3 a3n0_x vss}
        {MA3_0NB   nfet_01v8      2 0.15 1 a3n0_x en0 vss vss}
        {MA3_1PA   pfet_01v8      2 0.15 1 a3n1 d3 vdd vdd}
        {MA3_1PB   pfet_01v8      2 0.15 1 a3n1 en1 vdd vdd}
        {MA3_1NA   nfet_01v8      2 0.15 1 a3n1 d3 a3n1_x vss}
        {MA3_1NB   nfet_01v8      2 0.15 1 a3n1_x en1 vss vss}
        {MA3_2PA   pfet_01v8      2 0.15 1 a3n2 d3 vdd vdd}
        {MA3_2PB   pfet_01v8      2 0.15 1 a3n2 en2 vdd vdd}
        {MA3_2NA   nfet_01v8      2 0.15 1 a3n2 d3 a3n2_x vss}
        {MA3_2NB   nfet_01v8      2 0.15 1 a3n2_x en2 vss vss}
        {MA3_3PA   pfet_01v8      2 0.15 1 a3n3 d3 vdd vdd}
        {MA3_3PB   pfet_01v8      2 0.15 1 a3n3 en3 vdd vdd}
        {MA3_3NA   nfet_01v8      2 0.15 1 a3n3 d3 a3n3_x vss}
        {MA3_3NB   nfet_01v8      2 0.15 1 a3n3_x en3 vss vss}
        {MENN0PA   pfet_01v8      1.68 0.15 1 en0_n_x g0 vdd vdd}
        {MENN0PB   pfet_01v8      1.68 0.15 1 en0_n cal en0_n_x vdd}
        {MENN0NA   nfet_01v8      0.42 0.15 1 en0_n g0 vss vss}
        {MENN0NB   nfet_01v8      0.42 0.15 1 en0_n cal vss vss}
        {MEN0P     pfet_01v8      0.84 0.15 1 en0 en0_n vdd vdd}
        {MEN0N     nfet_01v8      0.42 0.15 1 en0 en0_n vss vss}
        {MENN1PA   pfet_01v8      1.68 0.15 1 en1_n_x g1 vdd vdd}
        {MENN1PB   pfet_01v8      1.68 0.15 1 en1_n cal en1_n_x vdd}
        {MENN1NA   nfet_01v8      0.42 0.15 1 en1_n g1 vss vss}
        {MENN1NB   nfet_01v8      0.42 0.15 1 en1_n cal vss vss}
        {MEN1P     pfet_01v8      0.84 0.15 1 en1 en1_n vdd vdd}
        {MEN1N     nfet_01v8      0.42 0.15 1 en1 en1_n vss vss}
        {MENN2PA   pfet_01v8      1.68 0.15 1 en2_n_x g2 vdd vdd}
        {MENN2PB   pfet_01v8      1.68 0.15 1 en2_n cal en2_n_x vdd}
        {MENN2NA   nfet_01v8      0.42 0.15 1 en2_n g2 vss vss}
        {MENN2NB   nfet_01v8      0.42 0.15 1 en2_n cal vss vss}
        {MEN2P     pfet_01v8      0.84 0.15 1 en2 en2_n vdd vdd}
        {MEN2N     nfet_01v8      0.42 0.15 1 en2 en2_n vss vss}
        {MENN3PA   pfet_01v8      1.68 0.15 1 en3_n_x g3 vdd vdd}
        {MENN3PB   pfet_01v8      1.68 0.15 1 en3_n cal en3_n_x vdd}
        {MENN3NA   nfet_01v8      0.42 0.15 1 en3_n g3 vss vss}
        {MENN3NB   nfet_01v8      0.42 0.15 1 en3_n cal vss vss}
        {MEN3P     pfet_01v8      0.84 0.15 1 en3 en3_n vdd vdd}
        {MEN3N     nfet_01v8      0.42 0.15 1 en3 en3_n vss vss}
    }
    5 {
        {MUP4AP    pfet_01v8      0.84 0.15 1 p4_d1_m p4 vdd vdd}
        {MUP4AN    nfet_01v8      0.42 0.15 1 p4_d1_m p4 vss vss}
        {CUP4      cap            4 4 1 p4_d1_m - vss -}
        {MUP4BP    pfet_01v8      0.84 0.15 1 p4_d1 p4_d1_m vdd vdd}
        {MUP4BN    nfet_01v8      0.42 0.15 1 p4_d1 p4_d1_m vss vss}
        {MD4NPA    pfet_01v8      0.84 0.15 1 d4n p4 vdd vdd}
        {MD4NPB    pfet_01v8      0.84 0.15 1 d4n p4_d1 vdd vdd}
        {MD4NNA    nfet_01v8      0.84 0.15 1 d4n p4 d4n_x vss}
        {MD4NNB    nfet_01v8      0.84 0.15 1 d4n_x p4_d1 vss vss}
        {MD4P      pfet_01v8      1.68 0.15 1 d4 d4n vdd vdd}
        {MD4N      nfet_01v8      0.84 0.15 1 d4 d4n vss vss}
        {MA4_0PA   pfet_01v8      2 0.15 1 a4n0 d4 vdd vdd}
        {MA4_0PB   pfet_01v8      2 0.15 1 a4n0 en0 vdd vdd}
        {MA4_0NA   nfet_01v8      2 0.15 1 a4n0 d4 a4n0_x vss}
        {MA4_0NB   nfet_01v8      2 0.15 1 a4n0_x en0 vss vss}
        {MA4N_0P   pfet_01v8      2 0.15 1 a40 a4n0 vdd vdd}
        {MA4N_0N   nfet_01v8      1 0.15 1 a40 a4n0 vss vss}
        {MA4_1PA   pfet_01v8      2 0.15 1 a4n1 d4 vdd vdd}
        {MA4_1PB   pfet_01v8      2 0.15 1 a4n1 en1 vdd vdd}
        {MA4_1NA   nfet_01v8      2 0.15 1 a4n1 d4 a4n1_x vss}
        {MA4_1NB   nfet_01v8      2 0.15 1 a4n1_x en1 vss vss}
        {MA4N_1P   pfet_01v8      2 0.15 1 a41 a4n1 vdd vdd}
        {MA4N_1N   nfet_01v8      1 0.15 1 a41 a4n1 vss vss}
        {MA4_2PA   pfet_01v8      2 0.15 1 a4n2 d4 vdd vdd}
        {MA4_2PB   pfet_01v8      2 0.15 1 a4n2 en2 vdd vdd}
        {MA4_2NA   nfet_01v8      2 0.15 1 a4n2 d4 a4n2_x vss}
        {MA4_2NB   nfet_01v8      2 0.15 1 a4n2_x en2 vss vss}
        {MA4N_2P   pfet_01v8      2 0.15 1 a42 a4n2 vdd vdd}
        {MA4N_2N   nfet_01v8      1 0.15 1 a42 a4n2 vss vss}
        {MA4_3PA   pfet_01v8      2 0.15 1 a4n3 d4 vdd vdd}
        {MA4_3PB   pfet_01v8      2 0.15 1 a4n3 en3 vdd vdd}
        {MA4_3NA   nfet_01v8      2 0.15 1 a4n3 d4 a4n3_x vss}
        {MA4_3NB   nfet_01v8      2 0.15 1 a4n3_x en3 vss vss}
        {MA4N_3P   pfet_01v8      2 0.15 1 a43 a4n3 vdd vdd}
        {MA4N_3N   nfet_01v8      1 0.15 1 a43 a4n3 vss vss}
    }
}

set trackPitch 0.8
set trunkWidth 0.26
set spinePitch 1.2
set spineWidth 0.4

# Nets per channel, in order of first use
foreach {row devices} $rows {
    set sdNets($row) {}
    set gateNets($row) {}
    foreach device $devices {
        lassign $device name model w l nf drain gate source body
        if {$model in {at plate}} continue
        foreach net [list $source $drain $body] {
            if {$net ne "-" && $net ni $sdNets($row)} { lappend sdNets($row) $net }
        }
        if {$gate ne "-" && $gate ni $gateNets($row)} { lappend gateNets($row) $gate }
    }
}

# The supplies run on metal3 spines right of the rows. Every other net that reaches
# several rows gets a metal3 riser in a lane kept free of devices over the rows it serves.
set edgeNets {vss vdd}
set plateNets {pb0 pa0 pb1 pa1 pb2 pa2 pb3 pa3}

# Plate B, sum and out keep an empty track to either side. Coupling from sum to out
# and from plate B to sum holds charge that the flip does not carry across.
set quiet {pb0 pb1 pb2 pb3 sum out}

set riserNets {}
foreach {row devices} $rows {
    foreach net [concat $sdNets($row) $gateNets($row)] {
        set reach 0
        foreach {other unused} $rows {
            if {$net in $sdNets($other) || $net in $gateNets($other)} { incr reach }
        }
        if {$reach > 1 && $net ni $edgeNets && $net ni $riserNets} { lappend riserNets $net }
    }
}
set riserPitch 1.2

# Lanes: left edge, risers, lowest and highest row served
set lanes {
    {0   16 0 5}
    {65  4  0 1}
    {115 16 0 5}
    {170 16 0 5}
    {225 16 0 5}
}

# Shift clear of the lanes over a row
proc clearOfLanes {row a b} {
    global lanes riserPitch
    set shift 0.0
    foreach lane $lanes {
        lassign $lane x slots first last
        if {$row < $first || $row > $last} continue
        set end [expr {$x + $slots * $riserPitch}]
        if {$b + $shift > $x - 1.6 && $a + $shift < $end + 1.6} {
            set shift [expr {$end + 1.6 - $a}]
        }
    }
    return $shift
}

# Transistor and its terminals
proc device {row name model w l nf x y nets} {
    global unit sdDrops gateDrops
    lassign $nets drain gate source body
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 topc 1 botc 0
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set ox [expr {($x1 + $x2) / 2.0 * $unit}]
    set oy [expr {($y1 + $y2) / 2.0 * $unit}]

    # The generator alternates gate contacts below 0.26 um with several fingers and
    # offsets the diffusion when only the top contact is drawn.
    set pfet [string match p* $model]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$alternate ? 0.48 : $l + 0.29}]
    set center [expr {$alternate ? 0.0 : ($pfet ? -0.18 : -0.155)}]
    set bottom [expr {$oy + $center - $w / 2.0}]
    set padY [expr {$oy + $center + $w / 2.0 + ($pfet ? 0.32 : 0.275)}]

    # Source and drain stripes
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$ox + ($i - $nf / 2.0) * $pitch}]
        set vy [expr {$bottom + 0.23}]
        via1 $sx $vy
        lappend sdDrops($row) [list [expr {$i % 2 ? $drain : $source}] $sx $vy]
    }

    # Gate fingers joined at the top
    set pads {}
    for {set i 0} {$i < $nf} {incr i} {
        if {$alternate && $i % 2 == 0} continue
        lappend pads [expr {$ox + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    if {$alternate} {
        # Fingers with their contact below join those above through a poly bar;
        # both rows of contacts get a metal1 bar, which meets the minimum area.
        set first [expr {$ox + (0.5 - $nf / 2.0) * $pitch}]
        rect poly [expr {$first - 0.165}] [expr {$padY - 0.165}] [expr {[lindex $pads end] + 0.165}] [expr {$padY + 0.165}]
        set lowY [expr {2 * $oy - $padY}]
        hwire metal1 [expr {$first - 0.15}] [expr {[lindex $pads end] - $pitch + 0.15}] $lowY 0.23
    }
    if {$nf > 1} {
        hwire metal1 [expr {[lindex $pads 0] - 0.15}] [expr {[lindex $pads end] + 0.15}] $padY 0.23
    }
    lappend gateDrops($row) [list $gate [lindex $pads 0] $padY]

    # Body through the guard ring corner
    square mcon $x $y 0.085
    via1 $x $y
    lappend sdDrops($row) [list $body $x $y]

    return [list [expr {$x2 * $unit}] $padY]
}

# Capacitor in a row. Its top plate leaves on metal4 to a via stack at its left, and its
# bottom plate drops from under the generator's metal4 strip on the right.
proc capacitor {row name size x y top bottom} {
    global unit sdDrops
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size wmin 1 lmin 1
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    move e [grid [expr {$x - $x1 * $unit}]]um
    move n [grid [expr {$y - $y1 * $unit}]]um
    select clear
    set ox [expr {$x + ($x2 - $x1) / 2.0 * $unit}]
    set oy [expr {$y + ($y2 - $y1) / 2.0 * $unit}]

    # The stack keeps 1.34 um from the bottom plate, and its metal3 pad meets the minimum area
    set stack [expr {$ox - $size / 2.0 - 2.6}]
    hwire metal4 $stack [expr {$ox - 0.73}] $oy 0.5
    via3 $stack $oy
    via2 $stack $oy
    square metal3 $stack $oy 0.25
    lappend sdDrops($row) [list $top $stack $oy]

    set strip [expr {$ox + $size / 2.0 + 0.67}]
    set low [expr {$oy - $size / 2.0 + 0.25}]
    via2 $strip $low
    lappend sdDrops($row) [list $bottom $strip $low]

    return [list [expr {$x + ($x2 - $x1) * $unit}] [expr {$y + ($y2 - $y1) * $unit}]]
}

# Rows, each between its source-drain channel below and its gate channel above. A net
# that a row both drives and uses runs on the row's local track just above the devices
# where it can, else it crosses the row on a metal3 jumper in the gap after its driver.
set y 0.0
set rowRight 0.0
foreach {row devices} $rows {
    set sdY($row) [expr {$y + 0.5}]
    set spacers [llength [lmap net $sdNets($row) { expr {$net in $quiet ? $net : [continue]} }]]
    set base [expr {$sdY($row) + ([llength $sdNets($row)] + 2 * $spacers) * $trackPitch + 0.6}]
    set x 1.0
    set top $base
    set previous {}
    foreach device $devices {
        lassign $device name model w l nf drain gate source body
        if {$model eq "at"} {
            set x [expr {max($x, $w)}]
            continue
        }
        if {$model eq "plate"} {
            set x [expr {$x + [clearOfLanes $row [expr {$x - 0.3}] [expr {$x + 1.3}]]}]
            set spineX($w) [expr {$x + 0.3}]
            set x [expr {$x + 1.3}]
            set previous {}
            continue
        }
        if {$model eq "cap"} {
            set x [expr {$x + [clearOfLanes $row [expr {$x + 0.4}] [expr {$x + 4.3 + $w}]]}]
            lassign [capacitor $row $name $w [expr {$x + 2.4}] $base $drain $source] right high
            set previous {}
        } else {
            set pitch [expr {$nf > 1 && $l < 0.26 ? 0.48 : $l + 0.29}]
            set x [expr {$x + [clearOfLanes $row [expr {$x - 0.3}] [expr {$x + $nf * $pitch + 2.34}]]}]
            lassign [device $row $name $model $w $l $nf $x $base [list $drain $gate $source $body]] right high
            if {$drain in $gateNets($row) && ![info exists jumper($row,$drain)]} {
                set jumper($row,$drain) [expr {$right + 0.85}]
            }

            # Neighbours on one gate net share the first one's gate drop through a metal1 strap
            lassign [lindex $gateDrops($row) end] unused padX padY
            if {$nf == 1 && [llength $previous] && [lindex $previous 0] eq $gate} {
                lassign $previous unused firstX firstY gap
                hwire metal1 $firstX $gap $firstY 0.23
                vwire metal1 $gap [expr {min($firstY, $padY) - 0.115}] [expr {max($firstY, $padY) + 0.115}] 0.23
                hwire metal1 $gap $padX $padY 0.23
                set gateDrops($row) [lrange $gateDrops($row) 0 end-1]
                set previous {}
            } elseif {$nf == 1} {
                set previous [list $gate $padX $padY [expr {$right + 0.85}]]
            } else {
                set previous {}
            }
        }
        set top [expr {max($top, $high)}]
        set x [expr {$right + 1.7}]
    }
    foreach net $gateNets($row) {
        if {$net in $sdNets($row) && ![info exists jumper($row,$net)]} {
            set x [expr {$x + [clearOfLanes $row [expr {$x - 0.3}] [expr {$x + 0.3}]]}]
            set jumper($row,$net) $x
            set x [expr {$x + 1.7}]
        }
    }
    set rowRight [expr {max($rowRight, $x)}]
    set localY($row) [expr {$top + 0.7}]
    set gateY($row) [expr {$localY($row) + 1.0}]
    set y [expr {$gateY($row) + [llength $gateNets($row)] * $trackPitch + 0.6}]
}

# Local tracks: drains rise on metal2 from their stripe vias, gates from a metal1 stub left
# of their contact. Short nets go first, and a net that would overlap one already on the
# track keeps its channel trunks.
foreach {row devices} $rows {
    set candidates {}
    foreach net $gateNets($row) {
        if {$net ni $sdNets($row) || $net in $riserNets || $net in $edgeNets} continue
        set xs {}
        foreach drop $sdDrops($row) {
            if {[lindex $drop 0] eq $net} { lappend xs [lindex $drop 1] }
        }
        foreach drop $gateDrops($row) {
            if {[lindex $drop 0] eq $net} { lappend xs [expr {[lindex $drop 1] - 0.45}] }
        }
        lappend candidates [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
    set local($row) {}
    set taken {}
    foreach candidate [lsort -command {apply {{a b} {
            expr {[lindex $a 2] - [lindex $a 1] < [lindex $b 2] - [lindex $b 1] ? -1 : 1}}}} $candidates] {
        lassign $candidate net left right
        set free 1
        foreach span $taken {
            if {$left < [lindex $span 1] + 0.2 && $right > [lindex $span 0] - 0.2} { set free 0 }
        }
        if {!$free} continue
        lappend taken [list $left $right]
        lappend local($row) $net
        set ty $localY($row)
        hwire metal2 $left $right $ty $trunkWidth
        set trunk($net) [list metal2 $left $ty]
        foreach drop $sdDrops($row) {
            lassign $drop dropNet dx dy
            if {$dropNet ne $net} continue
            vwire metal2 $dx [expr {$dy - 0.16}] [expr {$ty + 0.16}] 0.26
        }
        foreach drop $gateDrops($row) {
            lassign $drop dropNet dx dy
            if {$dropNet ne $net} continue
            set gx [expr {$dx - 0.45}]
            hwire metal1 $gx $dx $dy 0.23
            vwire metal1 $gx [expr {$dy - 0.115}] [expr {$ty + 0.16}] 0.26
            via1 $gx $ty
        }
    }
}

set spineX0 [expr {$rowRight + 2.0}]
set k 0
foreach net $edgeNets {
    set spineX($net) [expr {$spineX0 + $k * $spinePitch}]
    incr k
}

# Riser lanes, nearest first
foreach lane $lanes { set used([lindex $lane 0]) 0 }
foreach net $riserNets {
    set xs {}
    set low 99
    set high -1
    foreach {row devices} $rows {
        set drops $sdDrops($row)
        if {![info exists jumper($row,$net)]} { lappend drops {*}$gateDrops($row) }
        foreach drop $drops {
            if {[lindex $drop 0] ne $net} continue
            lappend xs [lindex $drop 1]
            set low [expr {min($low, $row)}]
            set high [expr {max($high, $row)}]
        }
    }
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set choice {}
    foreach lane [lsort -command [list apply {{m a b} {
        expr {abs([lindex $a 0] - $m) < abs([lindex $b 0] - $m) ? -1 : 1}}} $middle] $lanes] {
        lassign $lane x slots first last
        if {$low >= $first && $high <= $last && $used($x) < $slots} { set choice $x; break }
    }
    set spineX($net) [expr {$choice + 0.6 + $used($choice) * $riserPitch}]
    incr used($choice)
}

foreach net [concat $edgeNets $riserNets $plateNets hold ca cb] {
    set spineLow($net) 1e9
    set spineHigh($net) -1e9
}

proc spineReach {net y} {
    global spineLow spineHigh
    set spineLow($net) [expr {min($spineLow($net), $y)}]
    set spineHigh($net) [expr {max($spineHigh($net), $y)}]
}

# Channels: one straight trunk per net, drops straight down (metal2) or up (metal1)
foreach {row devices} $rows {
    foreach {channel layer dropLayer} {sd metal1 metal2 gate metal2 metal1} {
        set nets [expr {$channel eq "sd" ? $sdNets($row) : $gateNets($row)}]
        set drops [expr {$channel eq "sd" ? $sdDrops($row) : $gateDrops($row)}]
        set nets [lmap net $nets { expr {$net in $local($row) ? [continue] : $net} }]
        set y0 [expr {$channel eq "sd" ? $sdY($row) : $gateY($row)}]

        # Track order, plate B and short trunks nearest the devices
        set spans {}
        foreach net $nets {
            set xs {}
            foreach drop $drops {
                if {[lindex $drop 0] eq $net} { lappend xs [lindex $drop 1] }
            }
            if {[info exists jumper($row,$net)]} { lappend xs $jumper($row,$net) }
            if {[info exists spineX($net)] && !([info exists jumper($row,$net)] && $channel eq "gate")} {
                lappend xs $spineX($net)
            }
            set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
            lappend spans [list $net [expr {$net in $quiet ? $span - 1e6 : $span}]]
        }
        set nets {}
        foreach span [lsort -real -index 1 $spans] { lappend nets [lindex $span 0] }
        set count [expr {[llength $nets] + 2 * [llength [lmap net $nets { expr {$net in $quiet ? $net : [continue]} }]]}]

        set k 0
        foreach net $nets {
            if {$net in $quiet} { incr k }
            set ty [expr {$channel eq "sd" ? $y0 + ($count - 1 - $k) * $trackPitch : $y0 + $k * $trackPitch}]
            set xs {}
            foreach drop $drops {
                lassign $drop dropNet dx dy
                if {$dropNet ne $net} continue
                lappend xs $dx
                set end [expr {$ty + ($dy > $ty ? -0.16 : 0.16)}]
                vwire $dropLayer $dx $dy $end 0.26
                via1 $dx $ty
            }
            set jumped [info exists jumper($row,$net)]
            if {$jumped} {
                set jx $jumper($row,$net)
                lappend xs $jx
                if {$channel eq "sd"} {
                    via1 $jx $ty
                    set jumperLow($net) $ty
                } else {
                    vwire metal3 $jx [expr {$jumperLow($net) - 0.2}] [expr {$ty + 0.2}] 0.4
                }
                via2 $jx $ty
            }
            if {[info exists spineX($net)] && !($jumped && $channel eq "gate")} {
                lappend xs $spineX($net)
                if {$layer eq "metal1"} { via1 $spineX($net) $ty }
                via2 $spineX($net) $ty
                spineReach $net $ty
            }
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            hwire $layer $left $right $ty $trunkWidth
            set trunk($net) [list $layer $left $ty]
            incr k
            if {$net in $quiet} { incr k }
        }
    }
}

# Feedback capacitors: C_f0..C_f3 in the middle row of a 6 x 3 array of equal units under
# their switches, the others dummies with both plates on vss. Each plate leaves through a
# column gap and steps right on metal4 to its via stack in row 0, the leftmost on the
# highest step, so no two wires cross.
set unitSize 28.15
set arrayPitchX 33.0
set arrayPitchY 34.0
set stepPitch 2.0
set arrayTop [expr {-2.5 - [llength $plateNets] * $stepPitch}]
set arrayX [expr {$spineX(pb0) - 15.005 - 16.5 - 0.75 - 1.0}]
proc unitX {c} { global arrayX arrayPitchX; expr {$arrayX + 15.005 + $c * $arrayPitchX} }
proc unitY {r} { global arrayTop arrayPitchY; expr {$arrayTop - 14.275 - (2 - $r) * $arrayPitchY} }

for {set c 0} {$c < 6} {incr c} {
    for {set r 0} {$r < 3} {incr r} {
        set cx [unitX $c]
        set cy [unitY $r]
        set core [expr {$r == 1 && $c >= 1 && $c <= 4}]
        set name [expr {$core ? "CF[expr {$c - 1}]" : "CD${c}_$r"}]
        box [expr {$cx - 10}]um [expr {$cy - 10}]um [expr {$cx - 10}]um [expr {$cy - 10}]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unitSize l $unitSize
        select cell $name
        lassign [select bbox] x1 y1 x2 y2
        move e [grid [expr {$cx - ($x1 + $x2) / 2.0 * $unit}]]um
        move n [grid [expr {$cy - ($y1 + $y2) / 2.0 * $unit}]]um
        select clear
        if {!$core} {
            rect metal4 [expr {$cx + 12.9}] [expr {$cy - 1.0}] [expr {$cx + 14.6}] [expr {$cy + 1.0}]
        }
    }
}

set above [expr {[unitY 1] + $arrayPitchY / 2.0}]
set k 0
foreach net $plateNets {
    set i [string index $net 2]
    set cx [unitX [expr {$i + 1}]]
    set cy [unitY 1]
    set step [expr {$arrayTop + 1.5 + ([llength $plateNets] - 1 - $k) * $stepPitch}]
    set target $spineX($net)
    if {[string match pb* $net]} {
        set gx [expr {$cx - $arrayPitchX / 2.0 + 0.75}]
        vwire metal4 [expr {$cx - 5.0}] [expr {$cy + 5.0}] [expr {$above + 0.25}] 0.5
        hwire metal4 [expr {$gx - 0.25}] [expr {$cx - 4.75}] $above 0.5
    } else {
        set gx [expr {$cx + $arrayPitchX / 2.0 - 0.75}]
        set strip [expr {$cx + 14.745}]
        vwire metal4 $strip [expr {$cy + 5.0}] [expr {$above + 0.25}] 0.48
        hwire metal4 [expr {$strip - 0.24}] [expr {$gx + 0.25}] $above 0.5
    }
    if {$target < $gx} { error "plate $net would step left" }
    set ty [lindex $trunk($net) 2]
    vwire metal4 $gx [expr {$above - 0.25}] [expr {$step + 0.25}] 0.5
    hwire metal4 [expr {$gx - 0.25}] [expr {$target + 0.25}] $step 0.5
    vwire metal4 $target [expr {$step - 0.25}] $ty 0.5
    via3 $target $ty
    square metal3 $target $ty 0.3
    incr k
}

# Plate B trims: a MIM from each plate B to vss in the gap above its slice. Their charge
# makes up what the couplings from sum and plate A to out keep across the flip.
set trimW 7.5
set trimL 2.0
for {set i 0} {$i < 4} {incr i} {
    set cx [unitX [expr {$i + 1}]]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CT$i w $trimW l $trimL
    select cell CT$i
    lassign [select bbox] x1 y1 x2 y2
    set left [expr {$cx - 4.2}]
    set right [expr {$left + ($x2 - $x1) * $unit}]
    move e [grid [expr {$left - $x1 * $unit}]]um
    move n [grid [expr {$above - ($y1 + $y2) / 2.0 * $unit}]]um
    select clear
    hwire metal4 [expr {$cx - 5.0}] [expr {$left + 0.8}] $above 0.5
    hwire metal3 [expr {$right - 0.5}] [expr {$cx + 16.75}] $above 0.5
    vwire metal3 [expr {$cx + 16.5}] [expr {$above - 0.25}] [expr {[unitY 2] - 10.0}] 0.5
}

# Dummy ring on metal3
for {set c 0} {$c < 5} {incr c} {
    foreach r {0 2} {
        hwire metal3 [expr {[unitX $c] + 14.9}] [expr {[unitX [expr {$c + 1}]] - 14.9}] [expr {[unitY $r] - 10.0}] 2.0
    }
}
foreach c {0 5} {
    foreach r {0 1} {
        vwire metal3 [unitX $c] [expr {[unitY $r] + 14.0}] [expr {[unitY [expr {$r + 1}]] - 14.0}] 2.0
    }
}

# Hold capacitor left of the array, its top plate straight up to its via stack in row 0
# and its bottom plate down to the p-tap guard ring
set size 22.2
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CHOLD w $size l $size
select cell CHOLD
lassign [select bbox] x1 y1 x2 y2
set holdX [expr {$spineX(hold) + 0.73}]
set holdY [expr {$arrayTop - ($y2 - $y1) / 2.0 * $unit}]
move e [grid [expr {$holdX - ($x1 + $x2) / 2.0 * $unit}]]um
move n [grid [expr {$holdY - ($y1 + $y2) / 2.0 * $unit}]]um
select clear
if {$holdX + ($x2 - $x1) / 2.0 * $unit > $arrayX - 2.0} { error "hold capacitor meets the array" }
set ty [lindex $trunk(hold) 2]
vwire metal4 $spineX(hold) $holdY $ty 0.5
via3 $spineX(hold) $ty
square metal3 $spineX(hold) $ty 0.3
spineReach hold $ty

# C_add beside the top corner of the array, top plate on ca and its metal3 bottom plate
# on cb, the out side. Both plates step left to their via stacks in row 0, ca right
# above the capacitor and cb just under row 0, so the two wires run apart.
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CADD w 2.0 l 2.0
select cell CADD
lassign [select bbox] x1 y1 x2 y2
set addX [expr {$arrayX - 3.0 - ($x2 - $x1) / 2.0 * $unit}]
set addY [expr {$arrayTop - ($y2 - $y1) / 2.0 * $unit}]
move e [grid [expr {$addX - ($x1 + $x2) / 2.0 * $unit}]]um
move n [grid [expr {$addY - ($y1 + $y2) / 2.0 * $unit}]]um
select clear
foreach {net from step} [list ca [expr {$addX - 0.73}] [expr {$addY + 2.0}] cb [expr {$addX + 1.67}] -0.5] {
    set target $spineX($net)
    if {$target > $from || $target < $spineX(hold) + 1.0} { error "C_add plate $net cannot step left" }
    set ty [lindex $trunk($net) 2]
    vwire metal4 $from $addY [expr {$step + 0.25}] 0.5
    hwire metal4 [expr {$target - 0.25}] [expr {$from + 0.25}] $step 0.5
    vwire metal4 $target [expr {$step - 0.25}] $ty 0.5
    via3 $target $ty
    square metal3 $target $ty 0.3
}

# Spines and risers
foreach net [concat $edgeNets $riserNets $plateNets hold ca cb] {
    vwire metal3 $spineX($net) [expr {$spineLow($net) - 0.2}] [expr {$spineHigh($net) + 0.2}] $spineWidth
}

# Guard rings: a p-tap ring on vss around the block and an n-tap ring in its own n-well
# on vdd around that, each reached from its supply spine through a via stack
proc ring {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    hwire $layer [expr {$x1 - $half}] [expr {$x2 + $half}] $y1 $width
    hwire $layer [expr {$x1 - $half}] [expr {$x2 + $half}] $y2 $width
    vwire $layer $x1 [expr {$y1 - $half}] [expr {$y2 + $half}] $width
    vwire $layer $x2 [expr {$y1 - $half}] [expr {$y2 + $half}] $width
}

select top cell
lassign [select bbox] x1 y1 x2 y2
select clear
foreach {net margin well tap contact} {vss 2.0 {} psubdiff psubdiffcont vdd 4.0 nwell nsubdiff nsubdiffcont} {
    set left [expr {$x1 * $unit - $margin}]
    set bottom [expr {$y1 * $unit - $margin}]
    set right [expr {$x2 * $unit + $margin}]
    set top [expr {$y2 * $unit + $margin}]
    if {$well ne ""} { ring $well $left $bottom $right $top 1.6 }
    ring $tap $left $bottom $right $top 0.6
    ring $contact $left $bottom $right $top 0.17
    ring locali $left $bottom $right $top 0.33
    ring mcon $left $bottom $right $top 0.17
    ring metal1 $left $bottom $right $top 0.4
    via1 $spineX($net) $bottom
    via2 $spineX($net) $bottom
    spineReach $net $bottom
}
vwire metal3 $spineX(vss) [expr {$spineLow(vss) - 0.2}] [expr {$spineHigh(vss) + 0.2}] $spineWidth
set ringY [expr {$y1 * $unit - 2.0}]
vwire metal3 [unitX 0] $ringY [expr {[unitY 0] - 13.0}] 2.0
via2 [unitX 0] $ringY
via1 [unitX 0] $ringY
vwire metal3 $holdX $ringY [expr {$holdY - $size / 2.0}] 2.0
via2 $holdX $ringY
via1 $holdX $ringY
vwire metal3 $spineX(vdd) [expr {$spineLow(vdd) - 0.2}] [expr {$spineHigh(vdd) + 0.2}] $spineWidth

# Ports and probed nets
foreach net {iin sum out dump hold g0 g1 g2 g3 cal win rst_b p1_b p2_b p3 p4 smp vdd vss
             sin_n sd rst_n dsn a1n0 a2n0 a3n0 pa0 pb0} {
    if {[info exists spineX($net)]} {
        set x $spineX($net)
        set y [expr {($spineLow($net) + $spineHigh($net)) / 2.0}]
        set layer metal3
    } else {
        lassign $trunk($net) layer x y
        set x [expr {$x + 0.1}]
    }
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}

save flip_network
writeall force
gds write flip_network
quit -noprompt
