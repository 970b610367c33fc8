v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -70 50 -70 {}
L 4 50 -70 50 70 {}
L 4 50 70 -50 70 {}
L 4 -50 70 -50 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 -90 0 -70 {}
T {vdd} 5 -70 0 0 0.15 0.15 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 4 0 90 0 70 {}
T {vss} 5 60 0 0 0.15 0.15 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=car_b dir=in}
L 4 -70 -40 -50 -40 {}
T {car_b} -45 -45 0 0 0.15 0.15 {}
B 5 -72.5 37.5 -67.5 42.5 {name=bit_b dir=in}
L 4 -70 40 -50 40 {}
T {bit_b} -45 35 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=gate dir=out}
L 4 50 0 70 0 {}
T {gate} 45 -5 0 1 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
