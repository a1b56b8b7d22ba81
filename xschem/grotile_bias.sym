v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=EN dir=in}
T {EN} -55 -86 0 0 0.2 0.2 {}
L 7 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IOUT[0] dir=inout}
T {IOUT[0]} 55 -46 0 1 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=IOUT[1] dir=inout}
T {IOUT[1]} 55 -6 0 1 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
T {VDD} -55 34 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
T {VSS} -55 74 0 0 0.2 0.2 {}
T {@symname} -55 -145 0 0 0.25 0.25 {}
T {@name} -55 125 0 0 0.2 0.2 {}
