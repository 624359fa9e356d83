v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname k=@k c=@c t=@t"
template="name=x1 k=1 c=1 t=1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=outp dir=inout}
L 4 100 40 80 40 {}
T {outp} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=outn dir=inout}
L 4 100 60 80 60 {}
T {outn} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
L 4 -100 80 -80 80 {}
T {vbn} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=rate_q dir=in}
L 4 -100 100 -80 100 {}
T {rate_q} -75 94 0 0 0.2 0.2 {}
T {@symname} 0 105 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
