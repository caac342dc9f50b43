v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=IBIAS dir=in}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 60 0 0 0.15 0.15 {}
T {INP} -95 -47 0 0 0.15 0.15 {}
T {INN} -95 -7 0 0 0.15 0.15 {}
T {OUT} 70 -7 0 0 0.15 0.15 {}
T {IBIAS} -95 33 0 0 0.15 0.15 {}
