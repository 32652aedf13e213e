v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 140 {}
B 5 117.5 -2.5 122.5 2.5 {name=avdd dir=inout}
L 7 100 0 120 0 {}
T {avdd} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 7 100 20 120 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=clk dir=in}
L 7 -120 40 -100 40 {}
T {clk} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pd dir=in}
L 7 -120 60 -100 60 {}
T {pd} -95 54 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=clks dir=out}
L 7 100 80 120 80 {}
T {clks} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=clk_dig dir=out}
L 7 100 100 120 100 {}
T {clk_dig} 95 94 0 1 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.3 0.3 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
