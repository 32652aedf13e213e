v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 420 {}
B 5 117.5 -2.5 122.5 2.5 {name=avdd dir=inout}
L 7 100 0 120 0 {}
T {avdd} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 7 100 20 120 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=refp dir=inout}
L 7 100 40 120 40 {}
T {refp} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=refn dir=inout}
L 7 100 60 120 60 {}
T {refn} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pd dir=in}
L 7 -120 80 -100 80 {}
T {pd} -95 74 0 0 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=tap1 dir=out}
L 7 100 100 120 100 {}
T {tap1} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=tap2 dir=out}
L 7 100 120 120 120 {}
T {tap2} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=tap3 dir=out}
L 7 100 140 120 140 {}
T {tap3} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=tap4 dir=out}
L 7 100 160 120 160 {}
T {tap4} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=tap5 dir=out}
L 7 100 180 120 180 {}
T {tap5} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=tap6 dir=out}
L 7 100 200 120 200 {}
T {tap6} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=tap7 dir=out}
L 7 100 220 120 220 {}
T {tap7} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=tap8 dir=out}
L 7 100 240 120 240 {}
T {tap8} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=tap9 dir=out}
L 7 100 260 120 260 {}
T {tap9} 95 254 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=tap10 dir=out}
L 7 100 280 120 280 {}
T {tap10} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=tap11 dir=out}
L 7 100 300 120 300 {}
T {tap11} 95 294 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=tap12 dir=out}
L 7 100 320 120 320 {}
T {tap12} 95 314 0 1 0.2 0.2 {}
B 5 117.5 337.5 122.5 342.5 {name=tap13 dir=out}
L 7 100 340 120 340 {}
T {tap13} 95 334 0 1 0.2 0.2 {}
B 5 117.5 357.5 122.5 362.5 {name=tap14 dir=out}
L 7 100 360 120 360 {}
T {tap14} 95 354 0 1 0.2 0.2 {}
B 5 117.5 377.5 122.5 382.5 {name=tap15 dir=out}
L 7 100 380 120 380 {}
T {tap15} 95 374 0 1 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.3 0.3 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
