v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDD dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=EN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=Q dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=QB dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=P1 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=P2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=S1 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=S2 dir=out}
T {VDD} -75 -77 0 0 0.2 0.2 {}
T {VSS} -75 63 0 0 0.2 0.2 {}
T {EN} -75 -37 0 0 0.2 0.2 {}
T {Q} -75 -7 0 0 0.2 0.2 {}
T {QB} -75 23 0 0 0.2 0.2 {}
T {P1} 58 -57 0 0 0.2 0.2 {}
T {P2} 58 -27 0 0 0.2 0.2 {}
T {S1} 58 13 0 0 0.2 0.2 {}
T {S2} 58 43 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -20 85 0 0 0.25 0.25 {}
