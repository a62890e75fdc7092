v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -100 0 0 {name=p4 lab=clk}
C {opin.sym} -200 -80 0 0 {name=p5 lab=count_clk}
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
T {1 fin: drives four clock gates} 90 738 0 0 0.2 0.2 {}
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
T {divide by 2} 480 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 520 68 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 98 0 1 {name=l33 lab=half_pull}
C {lab_pin.sym} 500 68 0 0 {name=l34 lab=half}
C {lab_pin.sym} 540 38 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 540 68 0 1 {name=l36 lab=vdd}
T {1 fin throughout: same flop as the divider} 610 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 237 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 267 0 1 {name=l37 lab=half_sense}
C {lab_pin.sym} 500 237 0 0 {name=l38 lab=clk_gated}
C {lab_pin.sym} 540 207 0 1 {name=l39 lab=half_pull}
C {lab_pin.sym} 540 237 0 1 {name=l40 lab=vdd}
T {1 fin} 610 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 408 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 378 0 1 {name=l41 lab=half_sense}
C {lab_pin.sym} 500 408 0 0 {name=l42 lab=half}
C {lab_pin.sym} 540 438 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 408 0 1 {name=l44 lab=vss}
T {1 fin} 610 398 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 578 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 608 0 1 {name=l45 lab=half_eval}
C {lab_pin.sym} 500 578 0 0 {name=l46 lab=clk_gated}
C {lab_pin.sym} 540 548 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 540 578 0 1 {name=l48 lab=vdd}
T {1 fin: precharge} 610 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 748 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 718 0 1 {name=l49 lab=half_eval}
C {lab_pin.sym} 500 748 0 0 {name=l50 lab=half_sense}
C {lab_pin.sym} 540 778 0 1 {name=l51 lab=half_foot}
C {lab_pin.sym} 540 748 0 1 {name=l52 lab=vss}
T {1 fin} 610 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 918 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 888 0 1 {name=l53 lab=half_foot}
C {lab_pin.sym} 500 918 0 0 {name=l54 lab=clk_gated}
C {lab_pin.sym} 540 948 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 918 0 1 {name=l56 lab=vss}
T {1 fin} 610 908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 1088 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1118 0 1 {name=l57 lab=half}
C {lab_pin.sym} 500 1088 0 0 {name=l58 lab=half_eval}
C {lab_pin.sym} 540 1058 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 540 1088 0 1 {name=l60 lab=vdd}
T {1 fin} 610 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1258 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1228 0 1 {name=l61 lab=half}
C {lab_pin.sym} 500 1258 0 0 {name=l62 lab=clk_gated}
C {lab_pin.sym} 540 1288 0 1 {name=l63 lab=half_out_foot}
C {lab_pin.sym} 540 1258 0 1 {name=l64 lab=vss}
T {1 fin} 610 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1428 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1398 0 1 {name=l65 lab=half_out_foot}
C {lab_pin.sym} 500 1428 0 0 {name=l66 lab=half_eval}
C {lab_pin.sym} 540 1458 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 540 1428 0 1 {name=l68 lab=vss}
T {1 fin} 610 1418 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1598 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1568 0 1 {name=l69 lab=half}
C {lab_pin.sym} 500 1598 0 0 {name=l70 lab=en_n}
C {lab_pin.sym} 540 1628 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 1598 0 1 {name=l72 lab=vss}
T {1 fin: reset, off in operation} 610 1588 0 0 0.2 0.2 {}
T {divide by 4} 1000 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1040 68 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 98 0 1 {name=l73 lab=quarter_pull}
C {lab_pin.sym} 1020 68 0 0 {name=l74 lab=quarter}
C {lab_pin.sym} 1060 38 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 68 0 1 {name=l76 lab=vdd}
T {1 fin throughout: at most 2.9 GHz} 1130 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 237 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 267 0 1 {name=l77 lab=quarter_sense}
C {lab_pin.sym} 1020 237 0 0 {name=l78 lab=half}
C {lab_pin.sym} 1060 207 0 1 {name=l79 lab=quarter_pull}
C {lab_pin.sym} 1060 237 0 1 {name=l80 lab=vdd}
T {1 fin} 1130 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 408 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 378 0 1 {name=l81 lab=quarter_sense}
C {lab_pin.sym} 1020 408 0 0 {name=l82 lab=quarter}
C {lab_pin.sym} 1060 438 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1060 408 0 1 {name=l84 lab=vss}
T {1 fin} 1130 398 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 578 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 608 0 1 {name=l85 lab=quarter_eval}
C {lab_pin.sym} 1020 578 0 0 {name=l86 lab=half}
C {lab_pin.sym} 1060 548 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1060 578 0 1 {name=l88 lab=vdd}
T {1 fin: precharge} 1130 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 748 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 718 0 1 {name=l89 lab=quarter_eval}
C {lab_pin.sym} 1020 748 0 0 {name=l90 lab=quarter_sense}
C {lab_pin.sym} 1060 778 0 1 {name=l91 lab=quarter_foot}
C {lab_pin.sym} 1060 748 0 1 {name=l92 lab=vss}
T {1 fin} 1130 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 918 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 888 0 1 {name=l93 lab=quarter_foot}
C {lab_pin.sym} 1020 918 0 0 {name=l94 lab=half}
C {lab_pin.sym} 1060 948 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1060 918 0 1 {name=l96 lab=vss}
T {1 fin} 1130 908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 1088 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1118 0 1 {name=l97 lab=quarter}
C {lab_pin.sym} 1020 1088 0 0 {name=l98 lab=quarter_eval}
C {lab_pin.sym} 1060 1058 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1060 1088 0 1 {name=l100 lab=vdd}
T {1 fin} 1130 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1258 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1228 0 1 {name=l101 lab=quarter}
C {lab_pin.sym} 1020 1258 0 0 {name=l102 lab=half}
C {lab_pin.sym} 1060 1288 0 1 {name=l103 lab=quarter_out_foot}
C {lab_pin.sym} 1060 1258 0 1 {name=l104 lab=vss}
T {1 fin} 1130 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1428 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1398 0 1 {name=l105 lab=quarter_out_foot}
C {lab_pin.sym} 1020 1428 0 0 {name=l106 lab=quarter_eval}
C {lab_pin.sym} 1060 1458 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 1428 0 1 {name=l108 lab=vss}
T {1 fin} 1130 1418 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 1598 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1628 0 1 {name=l109 lab=quarter}
C {lab_pin.sym} 1020 1598 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1060 1568 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1060 1598 0 1 {name=l112 lab=vdd}
T {1 fin: reset high so count_clk rests low} 1130 1588 0 0 0.2 0.2 {}
T {output} 1520 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1560 68 0 0 {name=N31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 98 0 1 {name=l113 lab=count_clk}
C {lab_pin.sym} 1540 68 0 0 {name=l114 lab=quarter}
C {lab_pin.sym} 1580 38 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1580 68 0 1 {name=l116 lab=vdd}
T {2 fins: drives the logic's counter clock} 1650 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 237 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 207 0 1 {name=l117 lab=count_clk}
C {lab_pin.sym} 1540 237 0 0 {name=l118 lab=quarter}
C {lab_pin.sym} 1580 267 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1580 237 0 1 {name=l120 lab=vss}
T {2 fins: same strength as the pull-up} 1650 227 0 0 0.2 0.2 {}
