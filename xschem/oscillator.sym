v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VDD dir=inout}
B 5 -102.5 107.5 -97.5 112.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=EN dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IBIAS dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM4 dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=CLK dir=out}
B 5 97.5 47.5 102.5 52.5 {name=IREADY dir=inout}
T {VDD} -95 -117 0 0 0.2 0.2 {}
T {VSS} -95 103 0 0 0.2 0.2 {}
T {EN} -95 -87 0 0 0.2 0.2 {}
T {IBIAS} -95 -57 0 0 0.2 0.2 {}
T {TRIM0} -95 -27 0 0 0.2 0.2 {}
T {TRIM1} -95 -7 0 0 0.2 0.2 {}
T {TRIM2} -95 13 0 0 0.2 0.2 {}
T {TRIM3} -95 33 0 0 0.2 0.2 {}
T {TRIM4} -95 53 0 0 0.2 0.2 {}
T {CLK} 65 -57 0 0 0.2 0.2 {}
T {IREADY} 45 43 0 0 0.2 0.2 {}
T {@symname} -45 -140 0 0 0.3 0.3 {}
T {@name} -20 125 0 0 0.25 0.25 {}
