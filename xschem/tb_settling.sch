v {xschem version=3.4.7 file_version=1.2
* written by lusgen.views.xschem
}
G {}
K {}
V {}
S {}
E {}
C {r2r_dac8.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=D0}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=D1}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=D2}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=D3}
C {lab_pin.sym} -80 80 0 0 {name=l5 lab=D4}
C {lab_pin.sym} -80 100 0 0 {name=l6 lab=D5}
C {lab_pin.sym} -80 120 0 0 {name=l7 lab=D6}
C {lab_pin.sym} -80 140 0 0 {name=l8 lab=D7}
C {lab_pin.sym} -80 160 0 0 {name=l9 lab=VREFH}
C {lab_pin.sym} -80 180 0 0 {name=l10 lab=VREFL}
C {lab_pin.sym} 80 0 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 80 20 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 80 40 0 1 {name=l13 lab=VSS}
C {vsource.sym} 300 0 0 0 {name=vvdd value=\{vdd\} format="@name @pinlist @value"}
C {lab_pin.sym} 300 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 300 30 0 1 {name=l15 lab=0}
C {vsource.sym} 420 0 0 0 {name=vvss value=0 format="@name @pinlist @value"}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=0}
C {vsource.sym} 540 0 0 0 {name=vrefh value=\{vdd\} format="@name @pinlist @value"}
C {lab_pin.sym} 540 -30 0 1 {name=l18 lab=VREFH}
C {lab_pin.sym} 540 30 0 1 {name=l19 lab=0}
C {vsource.sym} 660 0 0 0 {name=vrefl value=0 format="@name @pinlist @value"}
C {lab_pin.sym} 660 -30 0 1 {name=l20 lab=VREFL}
C {lab_pin.sym} 660 30 0 1 {name=l21 lab=0}
C {capa.sym} 300 200 0 0 {name=cload value=2p format="@name @pinlist @value"}
C {lab_pin.sym} 300 170 0 1 {name=l22 lab=OUT}
C {lab_pin.sym} 300 230 0 1 {name=l23 lab=0}
C {vsource.sym} 300 400 0 0 {name=vd0 value="pulse(0 \{vdd\} 50n 1n 1n 1.5u 10u)" format="@name @pinlist @value"}
C {lab_pin.sym} 300 370 0 1 {name=l24 lab=D0}
C {lab_pin.sym} 300 430 0 1 {name=l25 lab=0}
C {vsource.sym} 420 400 0 0 {name=vd1 value="pulse(0 \{vdd\} 50n 1n 1n 1.5u 10u)" format="@name @pinlist @value"}
C {lab_pin.sym} 420 370 0 1 {name=l26 lab=D1}
C {lab_pin.sym} 420 430 0 1 {name=l27 lab=0}
C {vsource.sym} 540 400 0 0 {name=vd2 value="pulse(0 \{vdd\} 50n 1n 1n 1.5u 10u)" format="@name @pinlist @value"}
C {lab_pin.sym} 540 370 0 1 {name=l28 lab=D2}
C {lab_pin.sym} 540 430 0 1 {name=l29 lab=0}
C {vsource.sym} 660 400 0 0 {name=vd3 value="pulse(0 \{vdd\} 50n 1n 1n 1.5u 10u)" format="@name @pinlist @value"}
C {lab_pin.sym} 660 370 0 1 {name=l30 lab=D3}
C {lab_pin.sym} 660 430 0 1 {name=l31 lab=0}
C {vsource.sym} 780 400 0 0 {name=vd4 value="pulse(0 \{vdd\} 50n 1n 1n 1.5u 10u)" format="@name @pinlist @value"}
C {lab_pin.sym} 780 370 0 1 {name=l32 lab=D4}
C {lab_pin.sym} 780 430 0 1 {name=l33 lab=0}
C {vsource.sym} 900 400 0 0 {name=vd5 value="pulse(0 \{vdd\} 50n 1n 1n 1.5u 10u)" format="@name @pinlist @value"}
C {lab_pin.sym} 900 370 0 1 {name=l34 lab=D5}
C {lab_pin.sym} 900 430 0 1 {name=l35 lab=0}
C {vsource.sym} 1020 400 0 0 {name=vd6 value="pulse(0 \{vdd\} 50n 1n 1n 1.5u 10u)" format="@name @pinlist @value"}
C {lab_pin.sym} 1020 370 0 1 {name=l36 lab=D6}
C {lab_pin.sym} 1020 430 0 1 {name=l37 lab=0}
C {vsource.sym} 1140 400 0 0 {name=vd7 value="pulse(0 \{vdd\} 50n 1n 1n 1.5u 10u)" format="@name @pinlist @value"}
C {lab_pin.sym} 1140 370 0 1 {name=l38 lab=D7}
C {lab_pin.sym} 1140 430 0 1 {name=l39 lab=0}
C {code_shown.sym} -200 400 0 0 {name=control only_toplevel=false value=".control
tran 1n 3.1u 0 10n
wrdata settling.txt v(out)
.endc"}
