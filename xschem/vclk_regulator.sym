v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
generated="by rims from rims/cells/vclk_regulator.py; do not edit"
}
V {}
S {}
E {}
B 4 0 0 120 100 {fill=false}
L 4 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=VBUS dir=inout}
T {VBUS} 116 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=VDD dir=inout}
T {VDD} 116 34 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
B 5 137.5 57.5 142.5 62.5 {name=VSS dir=inout}
T {VSS} 116 54 0 1 0.2 0.2 {}
L 4 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=EN dir=in}
T {EN} 4 14 0 0 0.2 0.2 {}
L 4 140 80 120 80 {}
B 5 137.5 77.5 142.5 82.5 {name=VCLK dir=out}
T {VCLK} 116 74 0 1 0.2 0.2 {}
T {@symname} 60 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 104 0 0 0.2 0.2 {hcenter=true}
