v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------------------------------
alron_dcact.sym  DC loop actuator
----------------------------------------------------------------} -120 -300 0 0 0.2 0.2 {hide=true}
B 4 -100 -120 100 40 {}
T {@symname} -60 -140 0 0 0.25 0.25 {}
T {@name} -60 45 0 0 0.25 0.25 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vint_i dir=in}
L 4 -120 -100 -100 -100 {}
T {vint_i} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=on dir=in}
L 4 -120 -80 -100 -80 {}
T {on} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=on_b dir=in}
L 4 -120 -60 -100 -60 {}
T {on_b} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=hi dir=in}
L 4 -120 -40 -100 -40 {}
T {hi} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=hi_b dir=in}
L 4 -120 -20 -100 -20 {}
T {hi_b} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=nb dir=in}
L 4 -120 0 -100 0 {}
T {nb} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=pb dir=in}
L 4 -120 20 -100 20 {}
T {pb} -95 14 0 0 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=vhold dir=out}
L 4 100 -100 120 -100 {}
T {vhold} 95 -106 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=gf_s dir=out}
L 4 100 -80 120 -80 {}
T {gf_s} 95 -86 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=gc_s dir=out}
L 4 100 -60 120 -60 {}
T {gc_s} 95 -66 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=gf_d dir=out}
L 4 100 -40 120 -40 {}
T {gf_d} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vdd dir=inout}
L 4 100 -20 120 -20 {}
T {vdd} 95 -26 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=vss dir=inout}
L 4 100 0 120 0 {}
T {vss} 95 -6 0 1 0.15 0.15 {}
