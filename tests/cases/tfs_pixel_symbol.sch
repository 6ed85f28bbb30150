v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test bench of tfs_pixel.sym: every pin on a net of its own, net_ and the port in lower case.
tests/test_symbol.py netlists it with xschem and reads x1 against the subcircuit's port order.} -230 -170 0 0 0.2 0.2 {}
N 0 -90 0 -70 {lab=net_vdd}
N 0 -90 40 -90 {lab=net_vdd}
N 0 70 0 90 {lab=net_vss}
N 0 90 40 90 {lab=net_vss}
C {tfs_pixel.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 40 -90 0 0 {name=p1 lab=net_vdd}
C {iopin.sym} 40 90 0 0 {name=p2 lab=net_vss}
C {ipin.sym} -120 -30 0 0 {name=p3 lab=net_rst}
C {ipin.sym} -120 -10 0 0 {name=p4 lab=net_rstb}
C {ipin.sym} -120 10 0 0 {name=p5 lab=net_rowack}
C {ipin.sym} -120 30 0 0 {name=p6 lab=net_rowackb}
C {opin.sym} 120 -10 0 0 {name=p7 lab=net_rowreqb}
C {opin.sym} 120 10 0 0 {name=p8 lab=net_colreqb}
