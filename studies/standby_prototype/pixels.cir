* At zero diffusion area BSIM4 puts a fixed 10 fA on every junction, so every
* device gets 0.29 um long diffusions.
.param diffusion = 0.29

* POWER GATE AND LATCH INVERTER
* The kit's GIDL fit changes by 20x inside the 0.55 to 1 um by 2 to 4 um bin,
* so 0.6/3.5 keeps clear of the bin edges.
.param w_gate = 0.6
.param l_gate = 3.5
.param w_pull = 0.42
.param l_pull = 0.15

* PC LATCH
.param w_set = 1.5
.param l_set = 0.15
.param w_clear = 0.42
.param l_clear = 3
.param w_keep_p = 0.42
.param l_keep_p = 2
.param w_keep_n = 0.42
.param l_keep_n = 3

* EVENT GENERATOR
.param w_inv_p = 1
.param l_inv_p = 1
.param w_inv_n = 0.42
.param l_inv_n = 1
.param w_feedback = 0.42
.param l_feedback = 0.15
.param w_reset = 0.42
.param l_reset = 1
.param w_request = 0.42
.param l_request = 0.15

* SELF-RESET
.param w_self_reset = 0.42
.param l_self_reset = 2
.param w_enable = 0.42
.param l_enable = 3

.subckt nmos d g s b w=1 l=1
X1 d g s b sky130_fd_pr__nfet_01v8 W={w} L={l} ad={w*diffusion} as={w*diffusion}
+ pd={2*(w+diffusion)} ps={2*(w+diffusion)}
.ends nmos

.subckt pmos d g s b w=1 l=1
X1 d g s b sky130_fd_pr__pfet_01v8 W={w} L={l} ad={w*diffusion} as={w*diffusion}
+ pd={2*(w+diffusion)} ps={2*(w+diffusion)}
.ends pmos

.subckt tfs_pixel vdd vss rst rstb rowack rowackb rowreqb colreqb

* SUPPLY SENSE
* Sources and bodies on a rail get their own 0 V sources, so that subthreshold
* current (source) and GIDL with junction current (body) show apart.
Vm1a_source vdd m1a_s 0
Vm1a_body vdd m1a_b 0
Vm1b_body vdd m1b_b 0
Vm13_body vdd m13_b 0
Vm14_source vdd m14_s 0
Vm14_body vdd m14_b 0
Vm16_source vdd m16_s 0
Vm16_body vdd m16_b 0
Vd1 vss d1_a 0
Vm4 vss m4_s 0
Vm5 vss m5_s 0
Vm7 vss m7_s 0
Vm10 vss m10_s 0
Vm12 vss m12_s 0
Vm15b vss m15b_s 0
Vm17b vss m17b_s 0
Vm18 vss m18_s 0

* PHOTODIODE
XD1 d1_a n sky130_fd_pr__diode_pw2nd_05v5 area=100 pj=40

* POWER GATE
XM1A g1 pc m1a_s m1a_b pmos w={w_gate} l={l_gate}
XM1B vp pc g1 m1b_b pmos w={w_gate} l={l_gate}
XM18 vp pc m18_s m18_s nmos w={w_pull} l={l_pull}

* EVENT GENERATOR
XM2 n rstb vp vp pmos w={w_reset} l={l_reset}
XM3 n x f m4_s nmos w={w_feedback} l={l_feedback}
XM4 f rstb m4_s m4_s nmos w={w_feedback} l={l_feedback}
XM6 x n vp vp pmos w={w_inv_p} l={l_inv_p}
XM7 x n m7_s m7_s nmos w={w_inv_n} l={l_inv_n}
XM12 x pc m12_s m12_s nmos w={w_request} l={l_request}

* REQUESTS
XM5 r1 rowackb m5_s m5_s nmos w={w_request} l={l_request}
XM11 rowreqb x r1 m5_s nmos w={w_request} l={l_request}
XM9 colreqb rowack c1 m10_s nmos w={w_request} l={l_request}
XM10 c1 x m10_s m10_s nmos w={w_request} l={l_request}

* PC LATCH
XM14 p1 colreqb m14_s m14_b pmos w={w_set} l={l_set}
XM13 pc rowackb p1 m13_b pmos w={w_set} l={l_set}
XM15A pc rst c2 m15b_s nmos w={w_clear} l={l_clear}
XM15B c2 rst m15b_s m15b_s nmos w={w_clear} l={l_clear}
XM16 pc vp m16_s m16_b pmos w={w_keep_p} l={l_keep_p}
XM17A pc vp k1 m17b_s nmos w={w_keep_n} l={l_keep_n}
XM17B k1 vp m17b_s m17b_s nmos w={w_keep_n} l={l_keep_n}

.ends tfs_pixel

.subckt tfs_pixel_gen1 vdd vss rst rstb rowack rowackb rowreqb colreqb

* SUPPLY SENSE
Vm2_source vdd m2_s 0
Vm2_body vdd m2_b 0
Vm6_source vdd m6_s 0
Vm6_body vdd m6_b 0
Vm13_body vdd m13_b 0
Vm14_source vdd m14_s 0
Vm14_body vdd m14_b 0
Vm16_source vdd m16_s 0
Vm16_body vdd m16_b 0
Vm19_source vdd m19_s 0
Vm19_body vdd m19_b 0
Vm21a_source vdd m21a_s 0
Vm21a_body vdd m21a_b 0
Vm21b_body vdd m21b_b 0
Vd1 vss d1_a 0
Vm4b vss m4b_s 0
Vm5 vss m5_s 0
Vm7 vss m7_s 0
Vm10 vss m10_s 0
Vm12 vss m12_s 0
Vm15b vss m15b_s 0
Vm17b vss m17b_s 0
Vm22 vss m22_s 0

* PHOTODIODE
XD1 d1_a n sky130_fd_pr__diode_pw2nd_05v5 area=100 pj=40

* EVENT GENERATOR
XM2 n rstb m2_s m2_b pmos w={w_reset} l={l_reset}
XM3 n x f m4b_s nmos w={w_feedback} l={l_feedback}
XM4 f rstb e m4b_s nmos w={w_feedback} l={l_feedback}
XM4B e sb m4b_s m4b_s nmos w={w_enable} l={l_enable}
XM6 x n m6_s m6_b pmos w={w_inv_p} l={l_inv_p}
XM7 x n m7_s m7_s nmos w={w_inv_n} l={l_inv_n}
XM12 x s m12_s m12_s nmos w={w_request} l={l_request}

* REQUESTS
XM5 r1 rowackb m5_s m5_s nmos w={w_request} l={l_request}
XM11 rowreqb x r1 m5_s nmos w={w_request} l={l_request}
XM9 colreqb rowack c1 m10_s nmos w={w_request} l={l_request}
XM10 c1 x m10_s m10_s nmos w={w_request} l={l_request}

* SELF-RESET LATCH
XM14 p1 colreqb m14_s m14_b pmos w={w_set} l={l_set}
XM13 s rowackb p1 m13_b pmos w={w_set} l={l_set}
XM15A s rst c2 m15b_s nmos w={w_clear} l={l_clear}
XM15B c2 rst m15b_s m15b_s nmos w={w_clear} l={l_clear}
XM16 s sb m16_s m16_b pmos w={w_keep_p} l={l_keep_p}
XM17A s sb k1 m17b_s nmos w={w_keep_n} l={l_keep_n}
XM17B k1 sb m17b_s m17b_s nmos w={w_keep_n} l={l_keep_n}
XM21A g1 s m21a_s m21a_b pmos w={w_gate} l={l_gate}
XM21B sb s g1 m21b_b pmos w={w_gate} l={l_gate}
XM22 sb s m22_s m22_s nmos w={w_pull} l={l_pull}

* SELF-RESET
XM19 n sb m19_s m19_b pmos w={w_self_reset} l={l_self_reset}

.ends tfs_pixel_gen1
