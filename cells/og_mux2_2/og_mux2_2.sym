v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=D0 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=D1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=S dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {D0} -55 -36 0 0 0.2 0.2 {}
T {D1} -55 -16 0 0 0.2 0.2 {}
T {S} -55 24 0 0 0.2 0.2 {}
T {X} 55 -6 0 1 0.2 0.2 {}
T {VDD} -10 -46 0 0 0.2 0.2 {}
T {VSS} -10 34 0 0 0.2 0.2 {}
T {@symname} -60 -68 0 0 0.2 0.2 {}
T {@name} 5 -68 0 0 0.2 0.2 {}
