v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=clk}
C {ipin.sym} -200 -140 0 0 {name=p5 lab=ratio0}
C {ipin.sym} -200 -120 0 0 {name=p6 lab=ratio1}
C {ipin.sym} -200 -100 0 0 {name=p7 lab=ratio2}
C {opin.sym} -200 -80 0 0 {name=p8 lab=div}
T {clock gate} -40 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 68 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 98 0 1 {name=l1 lab=clk_gated_n}
C {lab_pin.sym} -20 68 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 38 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 68 0 1 {name=l4 lab=vdd}
T {1 fin: light load on the tap} 90 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 237 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 267 0 1 {name=l5 lab=clk_gated_n}
C {lab_pin.sym} -20 237 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 207 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 237 0 1 {name=l8 lab=vdd}
T {1 fin: parks the clock low when disabled} 90 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 408 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 378 0 1 {name=l9 lab=clk_gated_n}
C {lab_pin.sym} -20 408 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 438 0 1 {name=l11 lab=gate_stack}
C {lab_pin.sym} 20 408 0 1 {name=l12 lab=vss}
T {1 fin: same tap load as the pull-up} 90 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 578 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 548 0 1 {name=l13 lab=gate_stack}
C {lab_pin.sym} -20 578 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 608 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 578 0 1 {name=l16 lab=vss}
T {1 fin} 90 568 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 748 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 778 0 1 {name=l17 lab=clk_gated}
C {lab_pin.sym} -20 748 0 0 {name=l18 lab=clk_gated_n}
C {lab_pin.sym} 20 718 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 748 0 1 {name=l20 lab=vdd}
T {1 fin: drives eight clock gates} 90 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 918 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 888 0 1 {name=l21 lab=clk_gated}
C {lab_pin.sym} -20 918 0 0 {name=l22 lab=clk_gated_n}
C {lab_pin.sym} 20 948 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 918 0 1 {name=l24 lab=vss}
T {1 fin} 90 908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1088 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1118 0 1 {name=l25 lab=en_n}
C {lab_pin.sym} -20 1088 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 1058 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1088 0 1 {name=l28 lab=vdd}
T {1 fin: static} 90 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1258 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1228 0 1 {name=l29 lab=en_n}
C {lab_pin.sym} -20 1258 0 0 {name=l30 lab=en}
C {lab_pin.sym} 20 1288 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1258 0 1 {name=l32 lab=vss}
T {1 fin: static} 90 1248 0 0 0.2 0.2 {}
T {divide-by-3-or-4 state flop 1} 480 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 520 68 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 98 0 1 {name=l33 lab=state1_pull}
C {lab_pin.sym} 500 68 0 0 {name=l34 lab=state2_n}
C {lab_pin.sym} 540 38 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 540 68 0 1 {name=l36 lab=vdd}
T {1 fin throughout: divides at 11 GHz at ss} 610 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 237 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 267 0 1 {name=l37 lab=state1_branch}
C {lab_pin.sym} 500 237 0 0 {name=l38 lab=state1_n}
C {lab_pin.sym} 540 207 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 540 237 0 1 {name=l40 lab=vdd}
T {1 fin} 610 227 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 408 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 438 0 1 {name=l41 lab=state1_pull}
C {lab_pin.sym} 500 408 0 0 {name=l42 lab=modulus4}
C {lab_pin.sym} 540 378 0 1 {name=l43 lab=state1_branch}
C {lab_pin.sym} 540 408 0 1 {name=l44 lab=vdd}
T {1 fin} 610 398 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 578 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 608 0 1 {name=l45 lab=state1_sense}
C {lab_pin.sym} 500 578 0 0 {name=l46 lab=clk_gated}
C {lab_pin.sym} 540 548 0 1 {name=l47 lab=state1_pull}
C {lab_pin.sym} 540 578 0 1 {name=l48 lab=vdd}
T {1 fin} 610 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 748 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 718 0 1 {name=l49 lab=state1_sense}
C {lab_pin.sym} 500 748 0 0 {name=l50 lab=state2_n}
C {lab_pin.sym} 540 778 0 1 {name=l51 lab=state1_stack}
C {lab_pin.sym} 540 748 0 1 {name=l52 lab=vss}
T {1 fin} 610 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 918 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 888 0 1 {name=l53 lab=state1_stack}
C {lab_pin.sym} 500 918 0 0 {name=l54 lab=state1_n}
C {lab_pin.sym} 540 948 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 918 0 1 {name=l56 lab=vss}
T {1 fin} 610 908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1088 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1058 0 1 {name=l57 lab=state1_stack}
C {lab_pin.sym} 500 1088 0 0 {name=l58 lab=modulus4}
C {lab_pin.sym} 540 1118 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 1088 0 1 {name=l60 lab=vss}
T {1 fin} 610 1078 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 1258 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1288 0 1 {name=l61 lab=state1_eval}
C {lab_pin.sym} 500 1258 0 0 {name=l62 lab=clk_gated}
C {lab_pin.sym} 540 1228 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 540 1258 0 1 {name=l64 lab=vdd}
T {1 fin: precharge} 610 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1428 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1398 0 1 {name=l65 lab=state1_eval}
C {lab_pin.sym} 500 1428 0 0 {name=l66 lab=state1_sense}
C {lab_pin.sym} 540 1458 0 1 {name=l67 lab=state1_foot}
C {lab_pin.sym} 540 1428 0 1 {name=l68 lab=vss}
T {1 fin} 610 1418 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1598 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1568 0 1 {name=l69 lab=state1_foot}
C {lab_pin.sym} 500 1598 0 0 {name=l70 lab=clk_gated}
C {lab_pin.sym} 540 1628 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 1598 0 1 {name=l72 lab=vss}
T {1 fin} 610 1588 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 1768 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1798 0 1 {name=l73 lab=state1_n}
C {lab_pin.sym} 500 1768 0 0 {name=l74 lab=state1_eval}
C {lab_pin.sym} 540 1738 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 540 1768 0 1 {name=l76 lab=vdd}
T {1 fin} 610 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1938 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1908 0 1 {name=l77 lab=state1_n}
C {lab_pin.sym} 500 1938 0 0 {name=l78 lab=clk_gated}
C {lab_pin.sym} 540 1968 0 1 {name=l79 lab=state1_out_foot}
C {lab_pin.sym} 540 1938 0 1 {name=l80 lab=vss}
T {1 fin} 610 1928 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 2108 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2078 0 1 {name=l81 lab=state1_out_foot}
C {lab_pin.sym} 500 2108 0 0 {name=l82 lab=state1_eval}
C {lab_pin.sym} 540 2138 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 540 2108 0 1 {name=l84 lab=vss}
T {1 fin} 610 2098 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 2278 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2308 0 1 {name=l85 lab=state1_n}
C {lab_pin.sym} 500 2278 0 0 {name=l86 lab=en}
C {lab_pin.sym} 540 2248 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 540 2278 0 1 {name=l88 lab=vdd}
T {1 fin: reset, off in operation} 610 2268 0 0 0.2 0.2 {}
T {state flop 2} 1000 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1040 68 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 98 0 1 {name=l89 lab=state2_pull}
C {lab_pin.sym} 1020 68 0 0 {name=l90 lab=state1_n}
C {lab_pin.sym} 1060 38 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 68 0 1 {name=l92 lab=vdd}
T {1 fin throughout: divides at 11 GHz at ss} 1130 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 237 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 267 0 1 {name=l93 lab=state2_sense}
C {lab_pin.sym} 1020 237 0 0 {name=l94 lab=clk_gated}
C {lab_pin.sym} 1060 207 0 1 {name=l95 lab=state2_pull}
C {lab_pin.sym} 1060 237 0 1 {name=l96 lab=vdd}
T {1 fin} 1130 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 408 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 378 0 1 {name=l97 lab=state2_sense}
C {lab_pin.sym} 1020 408 0 0 {name=l98 lab=state1_n}
C {lab_pin.sym} 1060 438 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1060 408 0 1 {name=l100 lab=vss}
T {1 fin} 1130 398 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 578 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 608 0 1 {name=l101 lab=state2_eval}
C {lab_pin.sym} 1020 578 0 0 {name=l102 lab=clk_gated}
C {lab_pin.sym} 1060 548 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1060 578 0 1 {name=l104 lab=vdd}
T {1 fin: precharge} 1130 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 748 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 718 0 1 {name=l105 lab=state2_eval}
C {lab_pin.sym} 1020 748 0 0 {name=l106 lab=state2_sense}
C {lab_pin.sym} 1060 778 0 1 {name=l107 lab=state2_foot}
C {lab_pin.sym} 1060 748 0 1 {name=l108 lab=vss}
T {1 fin} 1130 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 918 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 888 0 1 {name=l109 lab=state2_foot}
C {lab_pin.sym} 1020 918 0 0 {name=l110 lab=clk_gated}
C {lab_pin.sym} 1060 948 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1060 918 0 1 {name=l112 lab=vss}
T {1 fin} 1130 908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 1088 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1118 0 1 {name=l113 lab=state2}
C {lab_pin.sym} 1020 1088 0 0 {name=l114 lab=state2_eval}
C {lab_pin.sym} 1060 1058 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 1088 0 1 {name=l116 lab=vdd}
T {1 fin} 1130 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1258 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1228 0 1 {name=l117 lab=state2}
C {lab_pin.sym} 1020 1258 0 0 {name=l118 lab=clk_gated}
C {lab_pin.sym} 1060 1288 0 1 {name=l119 lab=state2_out_foot}
C {lab_pin.sym} 1060 1258 0 1 {name=l120 lab=vss}
T {1 fin} 1130 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1428 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1398 0 1 {name=l121 lab=state2_out_foot}
C {lab_pin.sym} 1020 1428 0 0 {name=l122 lab=state2_eval}
C {lab_pin.sym} 1060 1458 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1060 1428 0 1 {name=l124 lab=vss}
T {1 fin} 1130 1418 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1598 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1568 0 1 {name=l125 lab=state2}
C {lab_pin.sym} 1020 1598 0 0 {name=l126 lab=en_n}
C {lab_pin.sym} 1060 1628 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1060 1598 0 1 {name=l128 lab=vss}
T {1 fin: reset, off in operation} 1130 1588 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 1768 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1798 0 1 {name=l129 lab=state2_n}
C {lab_pin.sym} 1020 1768 0 0 {name=l130 lab=state2}
C {lab_pin.sym} 1060 1738 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1060 1768 0 1 {name=l132 lab=vdd}
T {1 fin} 1130 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1938 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1908 0 1 {name=l133 lab=state2_n}
C {lab_pin.sym} 1020 1938 0 0 {name=l134 lab=state2}
C {lab_pin.sym} 1060 1968 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1060 1938 0 1 {name=l136 lab=vss}
T {1 fin} 1130 1928 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 2108 0 0 {name=N43 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2138 0 1 {name=l137 lab=state2_clean}
C {lab_pin.sym} 1020 2108 0 0 {name=l138 lab=state2_n}
C {lab_pin.sym} 1060 2078 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1060 2108 0 1 {name=l140 lab=vdd}
T {1 fin: restores the dip of state2} 1130 2098 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 2278 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2248 0 1 {name=l141 lab=state2_clean}
C {lab_pin.sym} 1020 2278 0 0 {name=l142 lab=state2_n}
C {lab_pin.sym} 1060 2308 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1060 2278 0 1 {name=l144 lab=vss}
T {1 fin} 1130 2268 0 0 0.2 0.2 {}
T {cycle counter, bit 0} 1520 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1560 68 0 0 {name=N51 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 98 0 1 {name=l145 lab=count0_pull}
C {lab_pin.sym} 1540 68 0 0 {name=l146 lab=count0}
C {lab_pin.sym} 1580 38 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1580 68 0 1 {name=l148 lab=vdd}
T {1 fin throughout: at most 1.9 GHz} 1650 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 237 0 0 {name=N52 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 267 0 1 {name=l149 lab=count0_sense}
C {lab_pin.sym} 1540 237 0 0 {name=l150 lab=state2_clean}
C {lab_pin.sym} 1580 207 0 1 {name=l151 lab=count0_pull}
C {lab_pin.sym} 1580 237 0 1 {name=l152 lab=vdd}
T {1 fin} 1650 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 408 0 0 {name=N53 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 378 0 1 {name=l153 lab=count0_sense}
C {lab_pin.sym} 1540 408 0 0 {name=l154 lab=count0}
C {lab_pin.sym} 1580 438 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1580 408 0 1 {name=l156 lab=vss}
T {1 fin} 1650 398 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 578 0 0 {name=N54 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 608 0 1 {name=l157 lab=count0_eval}
C {lab_pin.sym} 1540 578 0 0 {name=l158 lab=state2_clean}
C {lab_pin.sym} 1580 548 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1580 578 0 1 {name=l160 lab=vdd}
T {1 fin: precharge} 1650 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 748 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 718 0 1 {name=l161 lab=count0_eval}
C {lab_pin.sym} 1540 748 0 0 {name=l162 lab=count0_sense}
C {lab_pin.sym} 1580 778 0 1 {name=l163 lab=count0_foot}
C {lab_pin.sym} 1580 748 0 1 {name=l164 lab=vss}
T {1 fin} 1650 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 918 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 888 0 1 {name=l165 lab=count0_foot}
C {lab_pin.sym} 1540 918 0 0 {name=l166 lab=state2_clean}
C {lab_pin.sym} 1580 948 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1580 918 0 1 {name=l168 lab=vss}
T {1 fin} 1650 908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 1088 0 0 {name=N57 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1118 0 1 {name=l169 lab=count0}
C {lab_pin.sym} 1540 1088 0 0 {name=l170 lab=count0_eval}
C {lab_pin.sym} 1580 1058 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1580 1088 0 1 {name=l172 lab=vdd}
T {1 fin} 1650 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 1258 0 0 {name=N58 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1228 0 1 {name=l173 lab=count0}
C {lab_pin.sym} 1540 1258 0 0 {name=l174 lab=state2_clean}
C {lab_pin.sym} 1580 1288 0 1 {name=l175 lab=count0_out_foot}
C {lab_pin.sym} 1580 1258 0 1 {name=l176 lab=vss}
T {1 fin} 1650 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 1428 0 0 {name=N59 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1398 0 1 {name=l177 lab=count0_out_foot}
C {lab_pin.sym} 1540 1428 0 0 {name=l178 lab=count0_eval}
C {lab_pin.sym} 1580 1458 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1580 1428 0 1 {name=l180 lab=vss}
T {1 fin} 1650 1418 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 1598 0 0 {name=N60 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1568 0 1 {name=l181 lab=count0}
C {lab_pin.sym} 1540 1598 0 0 {name=l182 lab=en_n}
C {lab_pin.sym} 1580 1628 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1580 1598 0 1 {name=l184 lab=vss}
T {1 fin: reset, off in operation} 1650 1588 0 0 0.2 0.2 {}
T {cycle counter, bit 1} 2040 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2080 68 0 0 {name=N61 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 98 0 1 {name=l185 lab=count1_pull}
C {lab_pin.sym} 2060 68 0 0 {name=l186 lab=count1}
C {lab_pin.sym} 2100 38 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2100 68 0 1 {name=l188 lab=vdd}
T {1 fin throughout: at most 1 GHz} 2170 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 237 0 0 {name=N62 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 267 0 1 {name=l189 lab=count1_sense}
C {lab_pin.sym} 2060 237 0 0 {name=l190 lab=count0}
C {lab_pin.sym} 2100 207 0 1 {name=l191 lab=count1_pull}
C {lab_pin.sym} 2100 237 0 1 {name=l192 lab=vdd}
T {1 fin} 2170 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 408 0 0 {name=N63 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 378 0 1 {name=l193 lab=count1_sense}
C {lab_pin.sym} 2060 408 0 0 {name=l194 lab=count1}
C {lab_pin.sym} 2100 438 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2100 408 0 1 {name=l196 lab=vss}
T {1 fin} 2170 398 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 578 0 0 {name=N64 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 608 0 1 {name=l197 lab=count1_eval}
C {lab_pin.sym} 2060 578 0 0 {name=l198 lab=count0}
C {lab_pin.sym} 2100 548 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2100 578 0 1 {name=l200 lab=vdd}
T {1 fin: precharge} 2170 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 748 0 0 {name=N65 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 718 0 1 {name=l201 lab=count1_eval}
C {lab_pin.sym} 2060 748 0 0 {name=l202 lab=count1_sense}
C {lab_pin.sym} 2100 778 0 1 {name=l203 lab=count1_foot}
C {lab_pin.sym} 2100 748 0 1 {name=l204 lab=vss}
T {1 fin} 2170 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 918 0 0 {name=N66 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 888 0 1 {name=l205 lab=count1_foot}
C {lab_pin.sym} 2060 918 0 0 {name=l206 lab=count0}
C {lab_pin.sym} 2100 948 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2100 918 0 1 {name=l208 lab=vss}
T {1 fin} 2170 908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 1088 0 0 {name=N67 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1118 0 1 {name=l209 lab=count1}
C {lab_pin.sym} 2060 1088 0 0 {name=l210 lab=count1_eval}
C {lab_pin.sym} 2100 1058 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2100 1088 0 1 {name=l212 lab=vdd}
T {1 fin} 2170 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 1258 0 0 {name=N68 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1228 0 1 {name=l213 lab=count1}
C {lab_pin.sym} 2060 1258 0 0 {name=l214 lab=count0}
C {lab_pin.sym} 2100 1288 0 1 {name=l215 lab=count1_out_foot}
C {lab_pin.sym} 2100 1258 0 1 {name=l216 lab=vss}
T {1 fin} 2170 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 1428 0 0 {name=N69 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1398 0 1 {name=l217 lab=count1_out_foot}
C {lab_pin.sym} 2060 1428 0 0 {name=l218 lab=count1_eval}
C {lab_pin.sym} 2100 1458 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2100 1428 0 1 {name=l220 lab=vss}
T {1 fin} 2170 1418 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 1598 0 0 {name=N70 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1628 0 1 {name=l221 lab=count1}
C {lab_pin.sym} 2060 1598 0 0 {name=l222 lab=en}
C {lab_pin.sym} 2100 1568 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2100 1598 0 1 {name=l224 lab=vdd}
T {1 fin: reset high so div rests low} 2170 1588 0 0 0.2 0.2 {}
T {modulus select} 2560 -60 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 2600 68 0 0 {name=N81 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 38 0 1 {name=l225 lab=modulus4_n}
C {lab_pin.sym} 2580 68 0 0 {name=l226 lab=ratio2}
C {lab_pin.sym} 2620 98 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2620 68 0 1 {name=l228 lab=vss}
T {1 fin: settles in 3 input cycles} 2690 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 237 0 0 {name=N82 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 207 0 1 {name=l229 lab=modulus4_n}
C {lab_pin.sym} 2580 237 0 0 {name=l230 lab=ratio1}
C {lab_pin.sym} 2620 267 0 1 {name=l231 lab=select_stack1}
C {lab_pin.sym} 2620 237 0 1 {name=l232 lab=vss}
T {1 fin} 2690 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 408 0 0 {name=N83 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 378 0 1 {name=l233 lab=select_stack1}
C {lab_pin.sym} 2580 408 0 0 {name=l234 lab=count0}
C {lab_pin.sym} 2620 438 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2620 408 0 1 {name=l236 lab=vss}
T {1 fin} 2690 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 578 0 0 {name=N84 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 548 0 1 {name=l237 lab=modulus4_n}
C {lab_pin.sym} 2580 578 0 0 {name=l238 lab=ratio0}
C {lab_pin.sym} 2620 608 0 1 {name=l239 lab=select_stack2}
C {lab_pin.sym} 2620 578 0 1 {name=l240 lab=vss}
T {1 fin} 2690 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 748 0 0 {name=N85 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 718 0 1 {name=l241 lab=select_stack2}
C {lab_pin.sym} 2580 748 0 0 {name=l242 lab=count1}
C {lab_pin.sym} 2620 778 0 1 {name=l243 lab=select_stack3}
C {lab_pin.sym} 2620 748 0 1 {name=l244 lab=vss}
T {1 fin} 2690 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 918 0 0 {name=N86 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 888 0 1 {name=l245 lab=select_stack3}
C {lab_pin.sym} 2580 918 0 0 {name=l246 lab=count0}
C {lab_pin.sym} 2620 948 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2620 918 0 1 {name=l248 lab=vss}
T {1 fin} 2690 908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 1088 0 0 {name=N87 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1058 0 1 {name=l249 lab=select_stack3}
C {lab_pin.sym} 2580 1088 0 0 {name=l250 lab=ratio1}
C {lab_pin.sym} 2620 1118 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2620 1088 0 1 {name=l252 lab=vss}
T {1 fin} 2690 1078 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 1258 0 0 {name=N88 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1288 0 1 {name=l253 lab=select_pull1}
C {lab_pin.sym} 2580 1258 0 0 {name=l254 lab=ratio2}
C {lab_pin.sym} 2620 1228 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2620 1258 0 1 {name=l256 lab=vdd}
T {1 fin: slow path, 500 ps budget} 2690 1248 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 1428 0 0 {name=N89 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1458 0 1 {name=l257 lab=select_pull2}
C {lab_pin.sym} 2580 1428 0 0 {name=l258 lab=ratio1}
C {lab_pin.sym} 2620 1398 0 1 {name=l259 lab=select_pull1}
C {lab_pin.sym} 2620 1428 0 1 {name=l260 lab=vdd}
T {1 fin} 2690 1418 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 1598 0 0 {name=N90 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1628 0 1 {name=l261 lab=select_pull2}
C {lab_pin.sym} 2580 1598 0 0 {name=l262 lab=count0}
C {lab_pin.sym} 2620 1568 0 1 {name=l263 lab=select_pull1}
C {lab_pin.sym} 2620 1598 0 1 {name=l264 lab=vdd}
T {1 fin} 2690 1588 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 1768 0 0 {name=N91 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1798 0 1 {name=l265 lab=modulus4_n}
C {lab_pin.sym} 2580 1768 0 0 {name=l266 lab=ratio0}
C {lab_pin.sym} 2620 1738 0 1 {name=l267 lab=select_pull2}
C {lab_pin.sym} 2620 1768 0 1 {name=l268 lab=vdd}
T {1 fin} 2690 1758 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 1938 0 0 {name=N92 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1968 0 1 {name=l269 lab=modulus4_n}
C {lab_pin.sym} 2580 1938 0 0 {name=l270 lab=count1}
C {lab_pin.sym} 2620 1908 0 1 {name=l271 lab=select_pull2}
C {lab_pin.sym} 2620 1938 0 1 {name=l272 lab=vdd}
T {1 fin} 2690 1928 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 2108 0 0 {name=N93 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 2138 0 1 {name=l273 lab=select_pull3}
C {lab_pin.sym} 2580 2108 0 0 {name=l274 lab=ratio1}
C {lab_pin.sym} 2620 2078 0 1 {name=l275 lab=select_pull2}
C {lab_pin.sym} 2620 2108 0 1 {name=l276 lab=vdd}
T {1 fin} 2690 2098 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 2278 0 0 {name=N94 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 2308 0 1 {name=l277 lab=modulus4_n}
C {lab_pin.sym} 2580 2278 0 0 {name=l278 lab=count0}
C {lab_pin.sym} 2620 2248 0 1 {name=l279 lab=select_pull3}
C {lab_pin.sym} 2620 2278 0 1 {name=l280 lab=vdd}
T {1 fin} 2690 2268 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 2448 0 0 {name=N95 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 2478 0 1 {name=l281 lab=modulus4}
C {lab_pin.sym} 2580 2448 0 0 {name=l282 lab=modulus4_n}
C {lab_pin.sym} 2620 2418 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2620 2448 0 1 {name=l284 lab=vdd}
T {1 fin} 2690 2438 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 2618 0 0 {name=N96 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 2588 0 1 {name=l285 lab=modulus4}
C {lab_pin.sym} 2580 2618 0 0 {name=l286 lab=modulus4_n}
C {lab_pin.sym} 2620 2648 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2620 2618 0 1 {name=l288 lab=vss}
T {1 fin} 2690 2608 0 0 0.2 0.2 {}
T {output} 3080 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 3120 68 0 0 {name=N101 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3140 98 0 1 {name=l289 lab=div}
C {lab_pin.sym} 3100 68 0 0 {name=l290 lab=count1}
C {lab_pin.sym} 3140 38 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 3140 68 0 1 {name=l292 lab=vdd}
T {2 fins: drives the pfd and the logic} 3210 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3120 237 0 0 {name=N102 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3140 207 0 1 {name=l293 lab=div}
C {lab_pin.sym} 3100 237 0 0 {name=l294 lab=count1}
C {lab_pin.sym} 3140 267 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 3140 237 0 1 {name=l296 lab=vss}
T {2 fins: same strength as the pull-up} 3210 227 0 0 0.2 0.2 {}
