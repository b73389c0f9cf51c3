v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
generated="by rims from rims/cells/pump_branch.py; do not edit"
}
V {}
S {}
E {}
B 4 0 0 120 200 {fill=false}
L 4 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=VDD dir=inout}
T {VDD} 116 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=VSS dir=inout}
T {VSS} 116 34 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
B 5 137.5 57.5 142.5 62.5 {name=VCLK dir=inout}
T {VCLK} 116 54 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
B 5 137.5 77.5 142.5 82.5 {name=VBUS dir=inout}
T {VBUS} 116 74 0 1 0.2 0.2 {}
L 4 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=ENB dir=in}
T {ENB} 4 14 0 0 0.2 0.2 {}
L 4 -20 40 0 40 {}
B 5 -22.5 37.5 -17.5 42.5 {name=C1 dir=in}
T {C1} 4 34 0 0 0.2 0.2 {}
L 4 -20 60 0 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=C2 dir=in}
T {C2} 4 54 0 0 0.2 0.2 {}
L 4 -20 80 0 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=CX dir=in}
T {CX} 4 74 0 0 0.2 0.2 {}
L 4 -20 100 0 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=CXO dir=in}
T {CXO} 4 94 0 0 0.2 0.2 {}
L 4 -20 120 0 120 {}
B 5 -22.5 117.5 -17.5 122.5 {name=G1 dir=in}
T {G1} 4 114 0 0 0.2 0.2 {}
L 4 -20 140 0 140 {}
B 5 -22.5 137.5 -17.5 142.5 {name=G2 dir=in}
T {G2} 4 134 0 0 0.2 0.2 {}
L 4 140 100 120 100 {}
B 5 137.5 97.5 142.5 102.5 {name=M1 dir=inout}
T {M1} 116 94 0 1 0.2 0.2 {}
L 4 140 120 120 120 {}
B 5 137.5 117.5 142.5 122.5 {name=MID dir=inout}
T {MID} 116 114 0 1 0.2 0.2 {}
L 4 140 140 120 140 {}
B 5 137.5 137.5 142.5 142.5 {name=M2 dir=inout}
T {M2} 116 134 0 1 0.2 0.2 {}
L 4 140 160 120 160 {}
B 5 137.5 157.5 142.5 162.5 {name=X dir=inout}
T {X} 116 154 0 1 0.2 0.2 {}
L 4 140 180 120 180 {}
B 5 137.5 177.5 142.5 182.5 {name=XO dir=inout}
T {XO} 116 174 0 1 0.2 0.2 {}
T {@symname} 60 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 204 0 0 0.2 0.2 {hcenter=true}
