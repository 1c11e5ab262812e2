v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 -40 70 40 70 {}
L 4 -40 -10 -40 70 {}
L 4 40 -10 40 70 {}
L 7 60 0 40 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=IN dir=inout}
T {IN} 35 -4 0 1 0.15 0.15 {}
L 7 60 20 40 20 {}
B 5 57.5 17.5 62.5 22.5 {name=OUT dir=inout}
T {OUT} 35 16 0 1 0.15 0.15 {}
L 7 60 40 40 40 {}
B 5 57.5 37.5 62.5 42.5 {name=VDDB dir=inout}
T {VDDB} 35 36 0 1 0.15 0.15 {}
L 7 60 60 40 60 {}
B 5 57.5 57.5 62.5 62.5 {name=VSS dir=inout}
T {VSS} 35 56 0 1 0.15 0.15 {}
T {@symname} 0 75 0 0 0.2 0.2 {}
T {@name} 0 -25 0 0 0.2 0.2 {}
