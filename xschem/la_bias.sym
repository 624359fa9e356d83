v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 90 100 90 {}
L 4 -100 -10 -100 90 {}
L 4 100 -10 100 90 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
L 4 -120 10 -100 10 {}
T {vdd} -95 6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
L 4 -120 30 -100 30 {}
T {vss} -95 26 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=en dir=in}
L 4 -120 50 -100 50 {}
T {en} -95 46 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vbn dir=out}
L 4 100 10 120 10 {}
T {vbn} 95 6 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vbir dir=out}
L 4 100 30 120 30 {}
T {vbir} 95 26 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=bias_ok dir=out}
L 4 100 50 120 50 {}
T {bias_ok} 95 46 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=hold dir=out}
L 4 100 70 120 70 {}
T {hold} 95 66 0 1 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vbt dir=out}
L 4 -120 90 -100 90 {}
T {vbt} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=rate_q dir=in}
L 4 -120 110 -100 110 {}
T {rate_q} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=trim_q_0 dir=in}
L 4 -120 130 -100 130 {}
T {trim_q_0} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=trim_q_1 dir=in}
L 4 -120 150 -100 150 {}
T {trim_q_1} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=trim_q_2 dir=in}
L 4 -120 170 -100 170 {}
T {trim_q_2} -95 164 0 0 0.2 0.2 {}
T {@symname} -40 105 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
