v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cmim_w=20.5 @ccas_w=4.2 @symname"
template="name=x1 cmim_w=20.5 ccas_w=4.2"}
V {}
S {}
E {}
L 4 -120 -170 120 -170 {}
L 4 -120 170 120 170 {}
L 4 -120 -170 -120 170 {}
L 4 120 -170 120 170 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=io_p dir=inout}
L 4 -140 -160 -120 -160 {}
T {io_p} -115 -166 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=io_n dir=inout}
L 4 -140 -140 -120 -140 {}
T {io_n} -115 -146 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=gate_p dir=inout}
L 4 -140 -120 -120 -120 {}
T {gate_p} -115 -126 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=gate_n dir=inout}
L 4 -140 -100 -120 -100 {}
T {gate_n} -115 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=cascode_p dir=inout}
L 4 -140 -80 -120 -80 {}
T {cascode_p} -115 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=cascode_n dir=inout}
L 4 -140 -60 -120 -60 {}
T {cascode_n} -115 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vcm dir=inout}
L 4 -140 -40 -120 -40 {}
T {vcm} -115 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=phi dir=in}
L 4 -140 -20 -120 -20 {}
T {phi} -115 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=phi_b dir=in}
L 4 -140 0 -120 0 {}
T {phi_b} -115 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vref dir=in}
L 4 -140 20 -120 20 {}
T {vref} -115 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
L 4 -140 40 -120 40 {}
T {vbn} -115 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbp dir=in}
L 4 -140 60 -120 60 {}
T {vbp} -115 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vbpc dir=in}
L 4 -140 80 -120 80 {}
T {vbpc} -115 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vbf dir=in}
L 4 -140 100 -120 100 {}
T {vbf} -115 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vdd dir=inout}
L 4 -140 120 -120 120 {}
T {vdd} -115 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vss dir=inout}
L 4 -140 140 -120 140 {}
T {vss} -115 134 0 0 0.2 0.2 {}
T {@symname} -60 -200 0 0 0.3 0.3 {}
