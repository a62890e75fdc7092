v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=clk}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=ratio0}
C {ipin.sym} -200 -140 0 0 {name=p6 lab=ratio1}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=ratio2}
C {opin.sym} -200 -100 0 0 {name=p8 lab=div}
T {gated ground} -40 -60 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 68 0 0 {name=N1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 38 0 1 {name=l1 lab=gated_vss}
C {lab_pin.sym} -20 68 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 98 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 68 0 1 {name=l4 lab=vss}
T {8 fins: every pull-down returns through it} 90 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 238 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 268 0 1 {name=l5 lab=gated_vss}
C {lab_pin.sym} -20 238 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 208 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 238 0 1 {name=l8 lab=vdd}
T {1 fin: holds the gated ground high while disabled} 90 228 0 0 0.2 0.2 {}
T {state 1: divide by 3 or 4} 480 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 520 68 0 0 {name=N3 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 98 0 1 {name=l9 lab=state1_sense}
C {lab_pin.sym} 500 68 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 540 38 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 68 0 1 {name=l12 lab=vdd}
T {40 nm: ratioed against a stack of four} 610 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 238 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 208 0 1 {name=l13 lab=state1_sense}
C {lab_pin.sym} 500 238 0 0 {name=l14 lab=state2}
C {lab_pin.sym} 540 268 0 1 {name=l15 lab=state1_stack}
C {lab_pin.sym} 540 238 0 1 {name=l16 lab=vss}
T {4 fins: every path to ground passes here} 610 228 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 408 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 378 0 1 {name=l17 lab=state1_stack}
C {lab_pin.sym} 500 408 0 0 {name=l18 lab=state1}
C {lab_pin.sym} 540 438 0 1 {name=l19 lab=gated_vss}
C {lab_pin.sym} 540 408 0 1 {name=l20 lab=vss}
T {4 fins: leaves state 1 after two states} 610 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 578 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 548 0 1 {name=l21 lab=state1_stack}
C {lab_pin.sym} 500 578 0 0 {name=l22 lab=ratio2}
C {lab_pin.sym} 540 608 0 1 {name=l23 lab=gated_vss}
C {lab_pin.sym} 540 578 0 1 {name=l24 lab=vss}
T {4 fins: code 4 takes four in every cycle} 610 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 748 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 718 0 1 {name=l25 lab=state1_stack}
C {lab_pin.sym} 500 748 0 0 {name=l26 lab=ratio1}
C {lab_pin.sym} 540 778 0 1 {name=l27 lab=ratio1_stack}
C {lab_pin.sym} 540 748 0 1 {name=l28 lab=vss}
T {4 fins} 610 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 918 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 888 0 1 {name=l29 lab=ratio1_stack}
C {lab_pin.sym} 500 918 0 0 {name=l30 lab=count1}
C {lab_pin.sym} 540 948 0 1 {name=l31 lab=gated_vss}
C {lab_pin.sym} 540 918 0 1 {name=l32 lab=vss}
T {4 fins: bit 1 adds a cycle in two of four} 610 908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1088 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 1058 0 1 {name=l33 lab=state1_stack}
C {lab_pin.sym} 500 1088 0 0 {name=l34 lab=ratio0}
C {lab_pin.sym} 540 1118 0 1 {name=l35 lab=ratio0_stack1}
C {lab_pin.sym} 540 1088 0 1 {name=l36 lab=vss}
T {4 fins} 610 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1258 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 1228 0 1 {name=l37 lab=ratio0_stack1}
C {lab_pin.sym} 500 1258 0 0 {name=l38 lab=div}
C {lab_pin.sym} 540 1288 0 1 {name=l39 lab=ratio0_stack2}
C {lab_pin.sym} 540 1258 0 1 {name=l40 lab=vss}
T {4 fins} 610 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1428 0 0 {name=N11 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 1398 0 1 {name=l41 lab=ratio0_stack2}
C {lab_pin.sym} 500 1428 0 0 {name=l42 lab=count0}
C {lab_pin.sym} 540 1458 0 1 {name=l43 lab=gated_vss}
C {lab_pin.sym} 540 1428 0 1 {name=l44 lab=vss}
T {4 fins: bit 0 adds a cycle in one of four} 610 1418 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 1598 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1628 0 1 {name=l45 lab=state1_eval}
C {lab_pin.sym} 500 1598 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 540 1568 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 540 1598 0 1 {name=l48 lab=vdd}
T {1 fin: precharge} 610 1588 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1768 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 1738 0 1 {name=l49 lab=state1_eval}
C {lab_pin.sym} 500 1768 0 0 {name=l50 lab=state1_sense}
C {lab_pin.sym} 540 1798 0 1 {name=l51 lab=eval_foot}
C {lab_pin.sym} 540 1768 0 1 {name=l52 lab=vss}
T {4 fins: eval falls before state 1 dips} 610 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1938 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 1908 0 1 {name=l53 lab=eval_foot}
C {lab_pin.sym} 500 1938 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 540 1968 0 1 {name=l55 lab=gated_vss}
C {lab_pin.sym} 540 1938 0 1 {name=l56 lab=vss}
T {3 fins: shared with state 2} 610 1928 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 2108 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2138 0 1 {name=l57 lab=state1}
C {lab_pin.sym} 500 2108 0 0 {name=l58 lab=state1_eval}
C {lab_pin.sym} 540 2078 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 540 2108 0 1 {name=l60 lab=vdd}
T {1 fin: the kit's minimum} 610 2098 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 2278 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2248 0 1 {name=l61 lab=state1}
C {lab_pin.sym} 500 2278 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 540 2308 0 1 {name=l63 lab=state1_out_foot}
C {lab_pin.sym} 540 2278 0 1 {name=l64 lab=vss}
T {1 fin: weak, keeps the dip above 0.8 of vdd} 610 2268 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 2448 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2418 0 1 {name=l65 lab=state1_out_foot}
C {lab_pin.sym} 500 2448 0 0 {name=l66 lab=state1_eval}
C {lab_pin.sym} 540 2478 0 1 {name=l67 lab=gated_vss}
C {lab_pin.sym} 540 2448 0 1 {name=l68 lab=vss}
T {1 fin: the kit's minimum} 610 2438 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 2618 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2648 0 1 {name=l69 lab=state1}
C {lab_pin.sym} 500 2618 0 0 {name=l70 lab=en}
C {lab_pin.sym} 540 2588 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 540 2618 0 1 {name=l72 lab=vdd}
T {1 fin: holds the counter clock high while disabled} 610 2608 0 0 0.2 0.2 {}
T {state 2: state 1 delayed} 1000 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1040 68 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 98 0 1 {name=l73 lab=state1_n}
C {lab_pin.sym} 1020 68 0 0 {name=l74 lab=state1}
C {lab_pin.sym} 1060 38 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 68 0 1 {name=l76 lab=vdd}
T {1 fin: the kit's minimum} 1130 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 238 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 208 0 1 {name=l77 lab=state1_n}
C {lab_pin.sym} 1020 238 0 0 {name=l78 lab=state1}
C {lab_pin.sym} 1060 268 0 1 {name=l79 lab=gated_vss}
C {lab_pin.sym} 1060 238 0 1 {name=l80 lab=vss}
T {1 fin: the kit's minimum} 1130 228 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 408 0 0 {name=N21 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1060 438 0 1 {name=l81 lab=state2_sense}
C {lab_pin.sym} 1020 408 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 1060 378 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1060 408 0 1 {name=l84 lab=vdd}
T {40 nm: ratioed} 1130 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 578 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 548 0 1 {name=l85 lab=state2_sense}
C {lab_pin.sym} 1020 578 0 0 {name=l86 lab=state1_n}
C {lab_pin.sym} 1060 608 0 1 {name=l87 lab=gated_vss}
C {lab_pin.sym} 1060 578 0 1 {name=l88 lab=vss}
T {3 fins} 1130 568 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 748 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 778 0 1 {name=l89 lab=state2_eval}
C {lab_pin.sym} 1020 748 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1060 718 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 748 0 1 {name=l92 lab=vdd}
T {1 fin: precharge} 1130 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 918 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 888 0 1 {name=l93 lab=state2_eval}
C {lab_pin.sym} 1020 918 0 0 {name=l94 lab=state2_sense}
C {lab_pin.sym} 1060 948 0 1 {name=l95 lab=eval_foot}
C {lab_pin.sym} 1060 918 0 1 {name=l96 lab=vss}
T {2 fins} 1130 908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 1088 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1118 0 1 {name=l97 lab=state2}
C {lab_pin.sym} 1020 1088 0 0 {name=l98 lab=state2_eval}
C {lab_pin.sym} 1060 1058 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1060 1088 0 1 {name=l100 lab=vdd}
T {2 fins: drives the 4-fin gate in state 1} 1130 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1258 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1228 0 1 {name=l101 lab=state2}
C {lab_pin.sym} 1020 1258 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 1060 1288 0 1 {name=l103 lab=state2_out_foot}
C {lab_pin.sym} 1060 1258 0 1 {name=l104 lab=vss}
T {1 fin: the kit's minimum} 1130 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1428 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1398 0 1 {name=l105 lab=state2_out_foot}
C {lab_pin.sym} 1020 1428 0 0 {name=l106 lab=state2_eval}
C {lab_pin.sym} 1060 1458 0 1 {name=l107 lab=gated_vss}
C {lab_pin.sym} 1060 1428 0 1 {name=l108 lab=vss}
T {1 fin: the kit's minimum} 1130 1418 0 0 0.2 0.2 {}
T {counter bit 0} 1520 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1560 68 0 0 {name=N28 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1580 98 0 1 {name=l109 lab=count0_sense}
C {lab_pin.sym} 1540 68 0 0 {name=l110 lab=state1}
C {lab_pin.sym} 1580 38 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1580 68 0 1 {name=l112 lab=vdd}
T {40 nm: ratioed} 1650 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 238 0 0 {name=N29 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 208 0 1 {name=l113 lab=count0_sense}
C {lab_pin.sym} 1540 238 0 0 {name=l114 lab=count0}
C {lab_pin.sym} 1580 268 0 1 {name=l115 lab=gated_vss}
C {lab_pin.sym} 1580 238 0 1 {name=l116 lab=vss}
T {3 fins} 1650 228 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 408 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 438 0 1 {name=l117 lab=count0_eval}
C {lab_pin.sym} 1540 408 0 0 {name=l118 lab=state1}
C {lab_pin.sym} 1580 378 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1580 408 0 1 {name=l120 lab=vdd}
T {1 fin: precharge} 1650 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 578 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 548 0 1 {name=l121 lab=count0_eval}
C {lab_pin.sym} 1540 578 0 0 {name=l122 lab=count0_sense}
C {lab_pin.sym} 1580 608 0 1 {name=l123 lab=count0_foot}
C {lab_pin.sym} 1580 578 0 1 {name=l124 lab=vss}
T {2 fins} 1650 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 748 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 718 0 1 {name=l125 lab=count0_foot}
C {lab_pin.sym} 1540 748 0 0 {name=l126 lab=state1}
C {lab_pin.sym} 1580 778 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1580 748 0 1 {name=l128 lab=vss}
T {2 fins: on vss, empties eval while disabled} 1650 738 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 918 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 948 0 1 {name=l129 lab=count0}
C {lab_pin.sym} 1540 918 0 0 {name=l130 lab=count0_eval}
C {lab_pin.sym} 1580 888 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1580 918 0 1 {name=l132 lab=vdd}
T {1 fin: the kit's minimum} 1650 908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 1088 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1058 0 1 {name=l133 lab=count0}
C {lab_pin.sym} 1540 1088 0 0 {name=l134 lab=state1}
C {lab_pin.sym} 1580 1118 0 1 {name=l135 lab=count0_out_foot}
C {lab_pin.sym} 1580 1088 0 1 {name=l136 lab=vss}
T {1 fin: the kit's minimum} 1650 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 1258 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1228 0 1 {name=l137 lab=count0_out_foot}
C {lab_pin.sym} 1540 1258 0 0 {name=l138 lab=count0_eval}
C {lab_pin.sym} 1580 1288 0 1 {name=l139 lab=gated_vss}
C {lab_pin.sym} 1580 1258 0 1 {name=l140 lab=vss}
T {1 fin: the kit's minimum} 1650 1248 0 0 0.2 0.2 {}
T {counter bit 1} 2040 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2080 68 0 0 {name=N36 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2100 98 0 1 {name=l141 lab=count1_sense}
C {lab_pin.sym} 2060 68 0 0 {name=l142 lab=count0}
C {lab_pin.sym} 2100 38 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2100 68 0 1 {name=l144 lab=vdd}
T {40 nm: ratioed} 2170 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 238 0 0 {name=N37 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 208 0 1 {name=l145 lab=count1_sense}
C {lab_pin.sym} 2060 238 0 0 {name=l146 lab=count1}
C {lab_pin.sym} 2100 268 0 1 {name=l147 lab=gated_vss}
C {lab_pin.sym} 2100 238 0 1 {name=l148 lab=vss}
T {3 fins} 2170 228 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 408 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 438 0 1 {name=l149 lab=count1_eval}
C {lab_pin.sym} 2060 408 0 0 {name=l150 lab=count0}
C {lab_pin.sym} 2100 378 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2100 408 0 1 {name=l152 lab=vdd}
T {1 fin: precharge} 2170 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 578 0 0 {name=N39 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2100 548 0 1 {name=l153 lab=count1_eval}
C {lab_pin.sym} 2060 578 0 0 {name=l154 lab=count1_sense}
C {lab_pin.sym} 2100 608 0 1 {name=l155 lab=count1_foot}
C {lab_pin.sym} 2100 578 0 1 {name=l156 lab=vss}
T {2 fins} 2170 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 748 0 0 {name=N40 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2100 718 0 1 {name=l157 lab=count1_foot}
C {lab_pin.sym} 2060 748 0 0 {name=l158 lab=count0}
C {lab_pin.sym} 2100 778 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2100 748 0 1 {name=l160 lab=vss}
T {2 fins: on vss, empties eval while disabled} 2170 738 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 918 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 948 0 1 {name=l161 lab=count1}
C {lab_pin.sym} 2060 918 0 0 {name=l162 lab=count1_eval}
C {lab_pin.sym} 2100 888 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2100 918 0 1 {name=l164 lab=vdd}
T {1 fin: the kit's minimum} 2170 908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 1088 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1058 0 1 {name=l165 lab=count1}
C {lab_pin.sym} 2060 1088 0 0 {name=l166 lab=count0}
C {lab_pin.sym} 2100 1118 0 1 {name=l167 lab=count1_out_foot}
C {lab_pin.sym} 2100 1088 0 1 {name=l168 lab=vss}
T {1 fin: the kit's minimum} 2170 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 1258 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1228 0 1 {name=l169 lab=count1_out_foot}
C {lab_pin.sym} 2060 1258 0 0 {name=l170 lab=count1_eval}
C {lab_pin.sym} 2100 1288 0 1 {name=l171 lab=gated_vss}
C {lab_pin.sym} 2100 1258 0 1 {name=l172 lab=vss}
T {1 fin: the kit's minimum} 2170 1248 0 0 0.2 0.2 {}
T {output} 2560 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2600 68 0 0 {name=N44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 98 0 1 {name=l173 lab=div}
C {lab_pin.sym} 2580 68 0 0 {name=l174 lab=count1}
C {lab_pin.sym} 2620 38 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2620 68 0 1 {name=l176 lab=vdd}
T {2 fins: drives the pfd and the logic} 2690 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 238 0 0 {name=N45 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 208 0 1 {name=l177 lab=div}
C {lab_pin.sym} 2580 238 0 0 {name=l178 lab=count1}
C {lab_pin.sym} 2620 268 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2620 238 0 1 {name=l180 lab=vss}
T {2 fins: on vss, so div rests low while disabled} 2690 228 0 0 0.2 0.2 {}
