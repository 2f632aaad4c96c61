v {xschem version=3.4.7 file_version=1.2
* written by lusgen.views.xschem
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 170 {}
L 4 60 170 -60 170 {}
L 4 -60 170 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=P0 dir=inout}
L 4 -80 0 -60 0 {}
T {P0} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=P1 dir=inout}
L 4 -80 20 -60 20 {}
T {P1} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=P2 dir=inout}
L 4 -80 40 -60 40 {}
T {P2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=P3 dir=inout}
L 4 -80 60 -60 60 {}
T {P3} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=P4 dir=inout}
L 4 -80 80 -60 80 {}
T {P4} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=P5 dir=inout}
L 4 -80 100 -60 100 {}
T {P5} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=P6 dir=inout}
L 4 -80 120 -60 120 {}
T {P6} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=P7 dir=inout}
L 4 -80 140 -60 140 {}
T {P7} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=PT dir=inout}
L 4 -80 160 -60 160 {}
T {PT} -55 154 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 80 0 60 0 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 4 80 20 60 20 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -34 0 0 0.2 0.2 {}
