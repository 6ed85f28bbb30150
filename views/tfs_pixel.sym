v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generated="by python -m aralia symbol tfs_pixel from the ports and directions of its block; do not edit"
}
V {}
S {}
E {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 7 0 -70 0 -50 {}
T {VDD} 0 -46 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 7 0 50 0 70 {}
T {VSS} 0 34 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -32.5 -117.5 -27.5 {name=RST dir=in}
L 4 -120 -30 -100 -30 {}
T {RST} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=RSTB dir=in}
L 4 -120 -10 -100 -10 {}
T {RSTB} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=ROWACK dir=in}
L 4 -120 10 -100 10 {}
T {ROWACK} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=ROWACKB dir=in}
L 4 -120 30 -100 30 {}
T {ROWACKB} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=ROWREQB dir=out}
L 4 100 -10 120 -10 {}
T {ROWREQB} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=COLREQB dir=out}
L 4 100 10 120 10 {}
T {COLREQB} 95 4 0 1 0.2 0.2 {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 100 -66 0 1 0.2 0.2 {}
