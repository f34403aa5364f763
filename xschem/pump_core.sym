v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* pump_core.sym: symbol of the doubler core
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=P1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=P2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=S1 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=S2 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PWELL1 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=PWELL2 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=NWELL1 dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=NWELL2 dir=inout}
T {VDD} -75 -78 0 0 0.2 0.2 {}
T {VSS} -75 -58 0 0 0.2 0.2 {}
T {EN} -75 -38 0 0 0.2 0.2 {}
T {P1} -75 -18 0 0 0.2 0.2 {}
T {P2} -75 2 0 0 0.2 0.2 {}
T {S1} -75 22 0 0 0.2 0.2 {}
T {S2} -75 42 0 0 0.2 0.2 {}
T {VOUT} 75 -8 0 1 0.2 0.2 {}
T {PWELL1} 75 12 0 1 0.2 0.2 {}
T {PWELL2} 75 32 0 1 0.2 0.2 {}
T {NWELL1} 75 52 0 1 0.2 0.2 {}
T {NWELL2} 75 72 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
