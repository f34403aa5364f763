v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=VDD dir=inout}
B 5 -102.5 187.5 -97.5 192.5 {name=VSS dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=TEST dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=FUSE0 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=FUSE1 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=FUSE2 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=FUSE3 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=FUSE4 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SEARCH0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SEARCH1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SEARCH2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=SEARCH3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=SEARCH4 dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=VTEST dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=TRIM0 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=TRIM1 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=TRIM2 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=TRIM3 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=TRIM4 dir=out}
T {VDD} -95 -197 0 0 0.2 0.2 {}
T {VSS} -95 183 0 0 0.2 0.2 {}
T {TEST} -95 -167 0 0 0.2 0.2 {}
T {FUSE0..4} -95 -127 0 0 0.2 0.2 {}
T {SEARCH0..4} -95 -7 0 0 0.2 0.2 {}
T {VTEST} 60 -167 0 0 0.2 0.2 {}
T {TRIM0..4} 50 -127 0 0 0.2 0.2 {}
T {@symname} -60 -220 0 0 0.3 0.3 {}
T {@name} -20 205 0 0 0.25 0.25 {}
