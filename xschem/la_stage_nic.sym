v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname k=@k rw=@rw r1=@r1"
template="name=x1 k=1 rw=2.85 r1=333"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in}
L 4 -100 40 -80 40 {}
T {inp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=in}
L 4 -100 60 -80 60 {}
T {inn} -75 54 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=outp dir=out}
L 4 100 80 80 80 {}
T {outp} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=outn dir=out}
L 4 100 100 80 100 {}
T {outn} 75 94 0 1 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vtail dir=in}
L 4 -100 120 -80 120 {}
T {vtail} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=rate_b dir=in}
L 4 -100 140 -80 140 {}
T {rate_b} -75 134 0 0 0.2 0.2 {}
T {@symname} 0 145 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
