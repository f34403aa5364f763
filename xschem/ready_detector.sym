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
B 5 -82.5 -2.5 -77.5 2.5 {name=VOUT dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=IREADY dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=READY dir=out}
T {VDD} -75 -77 0 0 0.2 0.2 {}
T {VSS} -75 63 0 0 0.2 0.2 {}
T {EN} -75 -37 0 0 0.2 0.2 {}
T {VOUT} -75 -7 0 0 0.2 0.2 {}
T {IREADY} -75 23 0 0 0.2 0.2 {}
T {READY} 35 -7 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -20 85 0 0 0.25 0.25 {}
