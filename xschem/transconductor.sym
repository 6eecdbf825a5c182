v {xschem version=3.4.5 file_version=1.2
}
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
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -60 80 -60 100 {}
L 4 -40 80 -40 100 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 -120 30 -100 30 {}
L 4 40 80 40 100 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=g_p dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=g_n dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=s_p dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=s_n dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=a_p dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=a_n dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=vg dir=in}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 60 -110 0 0 0.2 0.2 {}
T {g_p} -95 -57 0 0 0.2 0.2 {}
T {g_n} -95 -37 0 0 0.2 0.2 {}
T {vg} -95 23 0 0 0.2 0.2 {}
T {a_p} 95 -57 0 1 0.2 0.2 {}
T {a_n} 95 -37 0 1 0.2 0.2 {}
T {s_p} -66 55 0 0 0.2 0.2 {}
T {s_n} -46 55 0 0 0.2 0.2 {}
T {vss} 30 55 0 0 0.2 0.2 {}
