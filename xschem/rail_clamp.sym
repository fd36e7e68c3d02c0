v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 7 0 -120 0 -80 {}
L 7 0 80 0 120 {}
L 7 -160 -40 -120 -40 {}
L 7 -160 0 -120 0 {}
L 7 -160 40 -120 40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vrect dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -162.5 -42.5 -157.5 -37.5 {name=vbn dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=vbg dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=ref_ok dir=in}
T {vrect} 5 -110 0 0 0.2 0.2 {}
T {vss} 5 95 0 0 0.2 0.2 {}
T {vbn} -115 -48 0 0 0.2 0.2 {}
T {vbg} -115 -8 0 0 0.2 0.2 {}
T {ref_ok} -115 32 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
