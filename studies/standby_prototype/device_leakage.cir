* PMOS OFF WITH THE FULL SUPPLY FROM GATE TO DRAIN
Vsupply vdd 0 1.8
Vpmos_0p42_0p15_source vdd pmos_0p42_0p15_s 0
Vpmos_0p42_0p15_body vdd pmos_0p42_0p15_b 0
Xpmos_0p42_0p15 0 vdd pmos_0p42_0p15_s pmos_0p42_0p15_b pmos w=0.42 l=0.15
Vpmos_0p42_0p5_source vdd pmos_0p42_0p5_s 0
Vpmos_0p42_0p5_body vdd pmos_0p42_0p5_b 0
Xpmos_0p42_0p5 0 vdd pmos_0p42_0p5_s pmos_0p42_0p5_b pmos w=0.42 l=0.5
Vpmos_0p42_1_source vdd pmos_0p42_1_s 0
Vpmos_0p42_1_body vdd pmos_0p42_1_b 0
Xpmos_0p42_1 0 vdd pmos_0p42_1_s pmos_0p42_1_b pmos w=0.42 l=1
Vpmos_0p42_2_source vdd pmos_0p42_2_s 0
Vpmos_0p42_2_body vdd pmos_0p42_2_b 0
Xpmos_0p42_2 0 vdd pmos_0p42_2_s pmos_0p42_2_b pmos w=0.42 l=2
Vpmos_0p42_3_source vdd pmos_0p42_3_s 0
Vpmos_0p42_3_body vdd pmos_0p42_3_b 0
Xpmos_0p42_3 0 vdd pmos_0p42_3_s pmos_0p42_3_b pmos w=0.42 l=3
Vpmos_0p42_3p5_source vdd pmos_0p42_3p5_s 0
Vpmos_0p42_3p5_body vdd pmos_0p42_3p5_b 0
Xpmos_0p42_3p5 0 vdd pmos_0p42_3p5_s pmos_0p42_3p5_b pmos w=0.42 l=3.5
Vpmos_0p42_5_source vdd pmos_0p42_5_s 0
Vpmos_0p42_5_body vdd pmos_0p42_5_b 0
Xpmos_0p42_5 0 vdd pmos_0p42_5_s pmos_0p42_5_b pmos w=0.42 l=5
Vpmos_0p6_0p15_source vdd pmos_0p6_0p15_s 0
Vpmos_0p6_0p15_body vdd pmos_0p6_0p15_b 0
Xpmos_0p6_0p15 0 vdd pmos_0p6_0p15_s pmos_0p6_0p15_b pmos w=0.6 l=0.15
Vpmos_0p6_0p5_source vdd pmos_0p6_0p5_s 0
Vpmos_0p6_0p5_body vdd pmos_0p6_0p5_b 0
Xpmos_0p6_0p5 0 vdd pmos_0p6_0p5_s pmos_0p6_0p5_b pmos w=0.6 l=0.5
Vpmos_0p6_1_source vdd pmos_0p6_1_s 0
Vpmos_0p6_1_body vdd pmos_0p6_1_b 0
Xpmos_0p6_1 0 vdd pmos_0p6_1_s pmos_0p6_1_b pmos w=0.6 l=1
Vpmos_0p6_2_source vdd pmos_0p6_2_s 0
Vpmos_0p6_2_body vdd pmos_0p6_2_b 0
Xpmos_0p6_2 0 vdd pmos_0p6_2_s pmos_0p6_2_b pmos w=0.6 l=2
Vpmos_0p6_3_source vdd pmos_0p6_3_s 0
Vpmos_0p6_3_body vdd pmos_0p6_3_b 0
Xpmos_0p6_3 0 vdd pmos_0p6_3_s pmos_0p6_3_b pmos w=0.6 l=3
Vpmos_0p6_3p5_source vdd pmos_0p6_3p5_s 0
Vpmos_0p6_3p5_body vdd pmos_0p6_3p5_b 0
Xpmos_0p6_3p5 0 vdd pmos_0p6_3p5_s pmos_0p6_3p5_b pmos w=0.6 l=3.5
Vpmos_0p6_5_source vdd pmos_0p6_5_s 0
Vpmos_0p6_5_body vdd pmos_0p6_5_b 0
Xpmos_0p6_5 0 vdd pmos_0p6_5_s pmos_0p6_5_b pmos w=0.6 l=5
Vpmos_1_0p15_source vdd pmos_1_0p15_s 0
Vpmos_1_0p15_body vdd pmos_1_0p15_b 0
Xpmos_1_0p15 0 vdd pmos_1_0p15_s pmos_1_0p15_b pmos w=1 l=0.15
Vpmos_1_0p5_source vdd pmos_1_0p5_s 0
Vpmos_1_0p5_body vdd pmos_1_0p5_b 0
Xpmos_1_0p5 0 vdd pmos_1_0p5_s pmos_1_0p5_b pmos w=1 l=0.5
Vpmos_1_1_source vdd pmos_1_1_s 0
Vpmos_1_1_body vdd pmos_1_1_b 0
Xpmos_1_1 0 vdd pmos_1_1_s pmos_1_1_b pmos w=1 l=1
Vpmos_1_2_source vdd pmos_1_2_s 0
Vpmos_1_2_body vdd pmos_1_2_b 0
Xpmos_1_2 0 vdd pmos_1_2_s pmos_1_2_b pmos w=1 l=2
Vpmos_1_3_source vdd pmos_1_3_s 0
Vpmos_1_3_body vdd pmos_1_3_b 0
Xpmos_1_3 0 vdd pmos_1_3_s pmos_1_3_b pmos w=1 l=3
Vpmos_1_3p5_source vdd pmos_1_3p5_s 0
Vpmos_1_3p5_body vdd pmos_1_3p5_b 0
Xpmos_1_3p5 0 vdd pmos_1_3p5_s pmos_1_3p5_b pmos w=1 l=3.5
Vpmos_1_5_source vdd pmos_1_5_s 0
Vpmos_1_5_body vdd pmos_1_5_b 0
Xpmos_1_5 0 vdd pmos_1_5_s pmos_1_5_b pmos w=1 l=5

* NMOS OFF WITH THE FULL SUPPLY FROM DRAIN TO SOURCE
Vnmos_0p42_0p15_drain vdd nmos_0p42_0p15_d 0
Xnmos_0p42_0p15 nmos_0p42_0p15_d 0 0 0 nmos w=0.42 l=0.15
Vnmos_0p42_0p5_drain vdd nmos_0p42_0p5_d 0
Xnmos_0p42_0p5 nmos_0p42_0p5_d 0 0 0 nmos w=0.42 l=0.5
Vnmos_0p42_1_drain vdd nmos_0p42_1_d 0
Xnmos_0p42_1 nmos_0p42_1_d 0 0 0 nmos w=0.42 l=1
Vnmos_0p42_2_drain vdd nmos_0p42_2_d 0
Xnmos_0p42_2 nmos_0p42_2_d 0 0 0 nmos w=0.42 l=2
Vnmos_0p42_3_drain vdd nmos_0p42_3_d 0
Xnmos_0p42_3 nmos_0p42_3_d 0 0 0 nmos w=0.42 l=3
Vnmos_0p42_5_drain vdd nmos_0p42_5_d 0
Xnmos_0p42_5 nmos_0p42_5_d 0 0 0 nmos w=0.42 l=5

.control
op
foreach device pmos_0p42_0p15 pmos_0p42_0p5 pmos_0p42_1 pmos_0p42_2 pmos_0p42_3 pmos_0p42_3p5 pmos_0p42_5 pmos_0p6_0p15 pmos_0p6_0p5 pmos_0p6_1 pmos_0p6_2 pmos_0p6_3 pmos_0p6_3p5 pmos_0p6_5 pmos_1_0p15 pmos_1_0p5 pmos_1_1 pmos_1_2 pmos_1_3 pmos_1_3p5 pmos_1_5
  let subthreshold = v{$device}_source#branch * 1e12
  let gidl = v{$device}_body#branch * 1e12
  echo "$corner $device source_pa $&subthreshold body_pa $&gidl"
end
foreach device nmos_0p42_0p15 nmos_0p42_0p5 nmos_0p42_1 nmos_0p42_2 nmos_0p42_3 nmos_0p42_5
  let off_current = v{$device}_drain#branch * 1e12
  echo "$corner $device drain_pa $&off_current"
end
.endc
