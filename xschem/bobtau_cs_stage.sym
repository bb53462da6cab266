v {xschem version=3.4.7 file_version=1.2
* bobtau_cs_stage: symbol written by `bobtau layout` from designs/cs_stage.yaml; do not edit, regenerate
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path bobtau_cs_stage.sym]]/../cells/bobtau_cs_stage.spice])"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 100 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -70 -10 0 0 0.3 0.3 {}
T {@name} -75 -55 0 0 0.2 0.2 {}
T {IN} -75 -7 0 0 0.2 0.2 {}
T {OUT} 75 -7 0 1 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
