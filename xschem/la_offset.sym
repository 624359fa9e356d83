v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 240 -80 240 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=senp dir=in}
L 4 -100 40 -80 40 {}
T {senp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=senn dir=in}
L 4 -100 60 -80 60 {}
T {senn} -75 54 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=lpp dir=out}
L 4 100 80 80 80 {}
T {lpp} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=lpn dir=out}
L 4 100 100 80 100 {}
T {lpn} 75 94 0 1 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=gp dir=in}
L 4 -100 120 -80 120 {}
T {gp} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=gn dir=in}
L 4 -100 140 -80 140 {}
T {gn} -75 134 0 0 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=fbp dir=out}
L 4 100 160 80 160 {}
T {fbp} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=fbn dir=out}
L 4 100 180 80 180 {}
T {fbn} 75 174 0 1 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vbn dir=in}
L 4 -100 200 -80 200 {}
T {vbn} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=fast dir=in}
L 4 -100 220 -80 220 {}
T {fast} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=rate_q dir=in}
L 4 -100 240 -80 240 {}
T {rate_q} -75 234 0 0 0.2 0.2 {}
T {@symname} 0 225 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
