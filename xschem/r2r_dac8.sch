v {xschem version=3.4.7 file_version=1.2
* written by lusgen.views.xschem
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D0}
C {ipin.sym} -200 20 0 0 {name=p2 lab=D1}
C {ipin.sym} -200 40 0 0 {name=p3 lab=D2}
C {ipin.sym} -200 60 0 0 {name=p4 lab=D3}
C {ipin.sym} -200 80 0 0 {name=p5 lab=D4}
C {ipin.sym} -200 100 0 0 {name=p6 lab=D5}
C {ipin.sym} -200 120 0 0 {name=p7 lab=D6}
C {ipin.sym} -200 140 0 0 {name=p8 lab=D7}
C {ipin.sym} -200 160 0 0 {name=p9 lab=VREFH}
C {ipin.sym} -200 180 0 0 {name=p10 lab=VREFL}
C {opin.sym} -200 200 0 0 {name=p11 lab=OUT}
C {iopin.sym} -200 220 0 0 {name=p12 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p13 lab=VSS}
C {r2r_ladder8.sym} 500 0 0 0 {name=xladder}
C {lab_pin.sym} 420 0 0 0 {name=l1 lab=P0}
C {lab_pin.sym} 420 20 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 420 40 0 0 {name=l3 lab=P2}
C {lab_pin.sym} 420 60 0 0 {name=l4 lab=P3}
C {lab_pin.sym} 420 80 0 0 {name=l5 lab=P4}
C {lab_pin.sym} 420 100 0 0 {name=l6 lab=P5}
C {lab_pin.sym} 420 120 0 0 {name=l7 lab=P6}
C {lab_pin.sym} 420 140 0 0 {name=l8 lab=P7}
C {lab_pin.sym} 420 160 0 0 {name=l9 lab=PT}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 580 20 0 1 {name=l11 lab=VSS}
C {sw_bit0.sym} 100 300 0 0 {name=xbit0}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=D0}
C {lab_pin.sym} 20 320 0 0 {name=l13 lab=VREFH}
C {lab_pin.sym} 20 340 0 0 {name=l14 lab=VREFL}
C {lab_pin.sym} 180 300 0 1 {name=l15 lab=P0}
C {lab_pin.sym} 180 320 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 180 340 0 1 {name=l17 lab=VSS}
C {sw_bit1.sym} 400 300 0 0 {name=xbit1}
C {lab_pin.sym} 320 300 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 320 320 0 0 {name=l19 lab=VREFH}
C {lab_pin.sym} 320 340 0 0 {name=l20 lab=VREFL}
C {lab_pin.sym} 480 300 0 1 {name=l21 lab=P1}
C {lab_pin.sym} 480 320 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 480 340 0 1 {name=l23 lab=VSS}
C {sw_bit2.sym} 700 300 0 0 {name=xbit2}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=D2}
C {lab_pin.sym} 620 320 0 0 {name=l25 lab=VREFH}
C {lab_pin.sym} 620 340 0 0 {name=l26 lab=VREFL}
C {lab_pin.sym} 780 300 0 1 {name=l27 lab=P2}
C {lab_pin.sym} 780 320 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 780 340 0 1 {name=l29 lab=VSS}
C {sw_bit3.sym} 1000 300 0 0 {name=xbit3}
C {lab_pin.sym} 920 300 0 0 {name=l30 lab=D3}
C {lab_pin.sym} 920 320 0 0 {name=l31 lab=VREFH}
C {lab_pin.sym} 920 340 0 0 {name=l32 lab=VREFL}
C {lab_pin.sym} 1080 300 0 1 {name=l33 lab=P3}
C {lab_pin.sym} 1080 320 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1080 340 0 1 {name=l35 lab=VSS}
C {sw_bit4.sym} 100 500 0 0 {name=xbit4}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=D4}
C {lab_pin.sym} 20 520 0 0 {name=l37 lab=VREFH}
C {lab_pin.sym} 20 540 0 0 {name=l38 lab=VREFL}
C {lab_pin.sym} 180 500 0 1 {name=l39 lab=P4}
C {lab_pin.sym} 180 520 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 180 540 0 1 {name=l41 lab=VSS}
C {sw_bit5.sym} 400 500 0 0 {name=xbit5}
C {lab_pin.sym} 320 500 0 0 {name=l42 lab=D5}
C {lab_pin.sym} 320 520 0 0 {name=l43 lab=VREFH}
C {lab_pin.sym} 320 540 0 0 {name=l44 lab=VREFL}
C {lab_pin.sym} 480 500 0 1 {name=l45 lab=P5}
C {lab_pin.sym} 480 520 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 480 540 0 1 {name=l47 lab=VSS}
C {sw_bit6.sym} 700 500 0 0 {name=xbit6}
C {lab_pin.sym} 620 500 0 0 {name=l48 lab=D6}
C {lab_pin.sym} 620 520 0 0 {name=l49 lab=VREFH}
C {lab_pin.sym} 620 540 0 0 {name=l50 lab=VREFL}
C {lab_pin.sym} 780 500 0 1 {name=l51 lab=P6}
C {lab_pin.sym} 780 520 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 780 540 0 1 {name=l53 lab=VSS}
C {sw_bit7.sym} 1000 500 0 0 {name=xbit7}
C {lab_pin.sym} 920 500 0 0 {name=l54 lab=D7}
C {lab_pin.sym} 920 520 0 0 {name=l55 lab=VREFH}
C {lab_pin.sym} 920 540 0 0 {name=l56 lab=VREFL}
C {lab_pin.sym} 1080 500 0 1 {name=l57 lab=P7}
C {lab_pin.sym} 1080 520 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1080 540 0 1 {name=l59 lab=VSS}
C {sw_term.sym} 100 700 0 0 {name=xterm}
C {lab_pin.sym} 20 700 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 20 720 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 20 740 0 0 {name=l62 lab=VREFL}
C {lab_pin.sym} 180 700 0 1 {name=l63 lab=PT}
C {lab_pin.sym} 180 720 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 180 740 0 1 {name=l65 lab=VSS}
