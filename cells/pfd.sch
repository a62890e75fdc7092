v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=div}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=wide}
C {ipin.sym} -200 -140 0 0 {name=p6 lab=fired_clear}
C {opin.sym} -200 -120 0 0 {name=p7 lab=up}
C {opin.sym} -200 -100 0 0 {name=p8 lab=dn}
C {opin.sym} -200 -80 0 0 {name=p9 lab=fired}
T {phase detector flops} -40 -60 0 0 0.3 0.3 {}
C {asap7/DFFASRHQNx1_ASAP7_75t_L.sym} 0 68 0 0 {name=XU}
C {lab_pin.sym} -60 8 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -60 28 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -60 48 0 0 {name=l3 lab=ref}
C {lab_pin.sym} -60 68 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -60 88 0 0 {name=l5 lab=reset_n}
C {lab_pin.sym} -60 108 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 60 68 0 1 {name=l7 lab=up_raw_n}
T {kit flop: 33 devices with its RC network} 90 58 0 0 0.2 0.2 {}
C {asap7/DFFASRHQNx1_ASAP7_75t_L.sym} 0 272 0 0 {name=XD}
C {lab_pin.sym} -60 212 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -60 232 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -60 252 0 0 {name=l10 lab=div}
C {lab_pin.sym} -60 272 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -60 292 0 0 {name=l12 lab=reset_n}
C {lab_pin.sym} -60 312 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 60 272 0 1 {name=l14 lab=down_raw_n}
T {kit flop: 33 devices with its RC network} 90 262 0 0 0.2 0.2 {}
T {raw pulses} 480 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 520 68 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 98 0 1 {name=l15 lab=up_raw}
C {lab_pin.sym} 500 68 0 0 {name=l16 lab=up_raw_n}
C {lab_pin.sym} 540 38 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 540 68 0 1 {name=l18 lab=vdd}
T {1 fin: light load on QN} 610 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 237 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 207 0 1 {name=l19 lab=up_raw}
C {lab_pin.sym} 500 237 0 0 {name=l20 lab=up_raw_n}
C {lab_pin.sym} 540 267 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 540 237 0 1 {name=l22 lab=vss}
T {1 fin} 610 227 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 408 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 438 0 1 {name=l23 lab=down_raw}
C {lab_pin.sym} 500 408 0 0 {name=l24 lab=down_raw_n}
C {lab_pin.sym} 540 378 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 540 408 0 1 {name=l26 lab=vdd}
T {1 fin: light load on QN} 610 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 578 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 548 0 1 {name=l27 lab=down_raw}
C {lab_pin.sym} 500 578 0 0 {name=l28 lab=down_raw_n}
C {lab_pin.sym} 540 608 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 540 578 0 1 {name=l30 lab=vss}
T {1 fin} 610 568 0 0 0.2 0.2 {}
T {delayed reset} 1000 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1040 68 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 98 0 1 {name=l31 lab=reset_early_n}
C {lab_pin.sym} 1020 68 0 0 {name=l32 lab=up_raw}
C {lab_pin.sym} 1060 38 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1060 68 0 1 {name=l34 lab=vdd}
T {1 fin} 1130 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 237 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 267 0 1 {name=l35 lab=reset_early_n}
C {lab_pin.sym} 1020 237 0 0 {name=l36 lab=down_raw}
C {lab_pin.sym} 1060 207 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1060 237 0 1 {name=l38 lab=vdd}
T {1 fin} 1130 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 408 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 378 0 1 {name=l39 lab=reset_early_n}
C {lab_pin.sym} 1020 408 0 0 {name=l40 lab=up_raw}
C {lab_pin.sym} 1060 438 0 1 {name=l41 lab=reset_stack}
C {lab_pin.sym} 1060 408 0 1 {name=l42 lab=vss}
T {1 fin} 1130 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 578 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 548 0 1 {name=l43 lab=reset_stack}
C {lab_pin.sym} 1020 578 0 0 {name=l44 lab=down_raw}
C {lab_pin.sym} 1060 608 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1060 578 0 1 {name=l46 lab=vss}
T {1 fin} 1130 568 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 748 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 778 0 1 {name=l47 lab=reset_delay}
C {lab_pin.sym} 1020 748 0 0 {name=l48 lab=reset_early_n}
C {lab_pin.sym} 1060 718 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1060 748 0 1 {name=l50 lab=vdd}
T {1 fin: adds delay to the reset} 1130 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 918 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 888 0 1 {name=l51 lab=reset_delay}
C {lab_pin.sym} 1020 918 0 0 {name=l52 lab=reset_early_n}
C {lab_pin.sym} 1060 948 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1060 918 0 1 {name=l54 lab=vss}
T {1 fin: adds delay to the reset} 1130 908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 1088 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1118 0 1 {name=l55 lab=reset_n}
C {lab_pin.sym} 1020 1088 0 0 {name=l56 lab=reset_delay}
C {lab_pin.sym} 1060 1058 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 1088 0 1 {name=l58 lab=vdd}
T {2 fins: drives both RESETN pins} 1130 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1258 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1228 0 1 {name=l59 lab=reset_n}
C {lab_pin.sym} 1020 1258 0 0 {name=l60 lab=reset_delay}
C {lab_pin.sym} 1060 1288 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1060 1258 0 1 {name=l62 lab=vss}
T {2 fins} 1130 1248 0 0 0.2 0.2 {}
T {dead-zone ramp} 1520 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1560 68 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 98 0 1 {name=l63 lab=up_only}
C {lab_pin.sym} 1540 68 0 0 {name=l64 lab=up_raw_n}
C {lab_pin.sym} 1580 38 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 68 0 1 {name=l66 lab=vdd}
T {4 fins: stack small beside the 20 kOhm resistor} 1650 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 237 0 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 267 0 1 {name=l67 lab=ramp_charge}
C {lab_pin.sym} 1540 237 0 0 {name=l68 lab=down_raw}
C {lab_pin.sym} 1580 207 0 1 {name=l69 lab=up_only}
C {lab_pin.sym} 1580 237 0 1 {name=l70 lab=vdd}
T {4 fins} 1650 227 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 408 0 0 {name=N15 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 438 0 1 {name=l71 lab=down_only}
C {lab_pin.sym} 1540 408 0 0 {name=l72 lab=down_raw_n}
C {lab_pin.sym} 1580 378 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 408 0 1 {name=l74 lab=vdd}
T {4 fins: same as the up side} 1650 398 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 578 0 0 {name=N16 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 608 0 1 {name=l75 lab=ramp_charge}
C {lab_pin.sym} 1540 578 0 0 {name=l76 lab=up_raw}
C {lab_pin.sym} 1580 548 0 1 {name=l77 lab=down_only}
C {lab_pin.sym} 1580 578 0 1 {name=l78 lab=vdd}
T {4 fins} 1650 568 0 0 0.2 0.2 {}
C {asap7/res.sym} 1560 748 0 0 {name=R1 value="\{20k*rscale\}"}
C {lab_pin.sym} 1560 718 0 1 {name=l79 lab=ramp_charge}
C {lab_pin.sym} 1560 778 0 1 {name=l80 lab=ramp}
T {20 kOhm: with 3 fF a 65 ps narrow zone} 1650 738 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1560 918 0 0 {name=C1 value="\{3f*cscale\}"}
C {lab_pin.sym} 1560 888 0 1 {name=l81 lab=ramp}
C {lab_pin.sym} 1560 948 0 1 {name=l82 lab=vss}
T {3 fF: narrow zone, centred in 40 to 100 ps over corners} 1650 908 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1560 1088 0 0 {name=C2 value="\{28f*cscale\}"}
C {lab_pin.sym} 1560 1058 0 1 {name=l83 lab=ramp}
C {lab_pin.sym} 1560 1118 0 1 {name=l84 lab=wide_plate}
T {28 fF: wide zone, centred in 300 to 800 ps} 1650 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 1258 0 0 {name=N17 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 1228 0 1 {name=l85 lab=wide_plate}
C {lab_pin.sym} 1540 1258 0 0 {name=l86 lab=wide}
C {lab_pin.sym} 1580 1288 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1580 1258 0 1 {name=l88 lab=vss}
T {4 fins: grounds the bottom plate, small beside the resistor} 1650 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 1428 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 1398 0 1 {name=l89 lab=ramp}
C {lab_pin.sym} 1540 1428 0 0 {name=l90 lab=up_raw}
C {lab_pin.sym} 1580 1458 0 1 {name=l91 lab=both_stack}
C {lab_pin.sym} 1580 1428 0 1 {name=l92 lab=vss}
T {2 fins: empties the ramp between cycles} 1650 1418 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 1598 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 1568 0 1 {name=l93 lab=both_stack}
C {lab_pin.sym} 1540 1598 0 0 {name=l94 lab=down_raw}
C {lab_pin.sym} 1580 1628 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1580 1598 0 1 {name=l96 lab=vss}
T {2 fins} 1650 1588 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 1768 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 1738 0 1 {name=l97 lab=ramp}
C {lab_pin.sym} 1540 1768 0 0 {name=l98 lab=up_raw_n}
C {lab_pin.sym} 1580 1798 0 1 {name=l99 lab=none_stack}
C {lab_pin.sym} 1580 1768 0 1 {name=l100 lab=vss}
T {2 fins: holds the ramp empty when idle} 1650 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 1938 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 1908 0 1 {name=l101 lab=none_stack}
C {lab_pin.sym} 1540 1938 0 0 {name=l102 lab=down_raw_n}
C {lab_pin.sym} 1580 1968 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1580 1938 0 1 {name=l104 lab=vss}
T {2 fins} 1650 1928 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 2108 0 0 {name=N28 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 2138 0 1 {name=l105 lab=ramp_n}
C {lab_pin.sym} 1540 2108 0 0 {name=l106 lab=ramp}
C {lab_pin.sym} 1580 2078 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1580 2108 0 1 {name=l108 lab=vdd}
T {2 fins: drives both output gates} 1650 2098 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 2278 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 2248 0 1 {name=l109 lab=ramp_n}
C {lab_pin.sym} 1540 2278 0 0 {name=l110 lab=ramp}
C {lab_pin.sym} 1580 2308 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1580 2278 0 1 {name=l112 lab=vss}
T {2 fins} 1650 2268 0 0 0.2 0.2 {}
T {qualified outputs} 2040 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2080 68 0 0 {name=N30 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 98 0 1 {name=l113 lab=up_stack1}
C {lab_pin.sym} 2060 68 0 0 {name=l114 lab=up_raw_n}
C {lab_pin.sym} 2100 38 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2100 68 0 1 {name=l116 lab=vdd}
T {3 fins: stacked pull-up rises in 15 ps} 2170 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 237 0 0 {name=N31 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 267 0 1 {name=l117 lab=up_stack2}
C {lab_pin.sym} 2060 237 0 0 {name=l118 lab=down_raw}
C {lab_pin.sym} 2100 207 0 1 {name=l119 lab=up_stack1}
C {lab_pin.sym} 2100 237 0 1 {name=l120 lab=vdd}
T {3 fins} 2170 227 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 408 0 0 {name=N32 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 438 0 1 {name=l121 lab=up}
C {lab_pin.sym} 2060 408 0 0 {name=l122 lab=ramp_n}
C {lab_pin.sym} 2100 378 0 1 {name=l123 lab=up_stack2}
C {lab_pin.sym} 2100 408 0 1 {name=l124 lab=vdd}
T {3 fins} 2170 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 578 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 548 0 1 {name=l125 lab=up}
C {lab_pin.sym} 2060 578 0 0 {name=l126 lab=up_raw_n}
C {lab_pin.sym} 2100 608 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2100 578 0 1 {name=l128 lab=vss}
T {1 fin: ends the pulse with the raw edge} 2170 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 748 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 718 0 1 {name=l129 lab=up}
C {lab_pin.sym} 2060 748 0 0 {name=l130 lab=down_raw}
C {lab_pin.sym} 2100 778 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2100 748 0 1 {name=l132 lab=vss}
T {1 fin} 2170 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 918 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 888 0 1 {name=l133 lab=up}
C {lab_pin.sym} 2060 918 0 0 {name=l134 lab=ramp_n}
C {lab_pin.sym} 2100 948 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2100 918 0 1 {name=l136 lab=vss}
T {1 fin} 2170 908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 1088 0 0 {name=N36 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 1118 0 1 {name=l137 lab=down_stack1}
C {lab_pin.sym} 2060 1088 0 0 {name=l138 lab=down_raw_n}
C {lab_pin.sym} 2100 1058 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2100 1088 0 1 {name=l140 lab=vdd}
T {3 fins: stacked pull-up rises in 15 ps} 2170 1078 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 1258 0 0 {name=N37 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 1288 0 1 {name=l141 lab=down_stack2}
C {lab_pin.sym} 2060 1258 0 0 {name=l142 lab=up_raw}
C {lab_pin.sym} 2100 1228 0 1 {name=l143 lab=down_stack1}
C {lab_pin.sym} 2100 1258 0 1 {name=l144 lab=vdd}
T {3 fins} 2170 1248 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 1428 0 0 {name=N38 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 1458 0 1 {name=l145 lab=dn}
C {lab_pin.sym} 2060 1428 0 0 {name=l146 lab=ramp_n}
C {lab_pin.sym} 2100 1398 0 1 {name=l147 lab=down_stack2}
C {lab_pin.sym} 2100 1428 0 1 {name=l148 lab=vdd}
T {3 fins} 2170 1418 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 1598 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1568 0 1 {name=l149 lab=dn}
C {lab_pin.sym} 2060 1598 0 0 {name=l150 lab=down_raw_n}
C {lab_pin.sym} 2100 1628 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2100 1598 0 1 {name=l152 lab=vss}
T {1 fin: ends the pulse with the raw edge} 2170 1588 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 1768 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1738 0 1 {name=l153 lab=dn}
C {lab_pin.sym} 2060 1768 0 0 {name=l154 lab=up_raw}
C {lab_pin.sym} 2100 1798 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2100 1768 0 1 {name=l156 lab=vss}
T {1 fin} 2170 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 1938 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 1908 0 1 {name=l157 lab=dn}
C {lab_pin.sym} 2060 1938 0 0 {name=l158 lab=ramp_n}
C {lab_pin.sym} 2100 1968 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2100 1938 0 1 {name=l160 lab=vss}
T {1 fin} 2170 1928 0 0 0.2 0.2 {}
T {fired flag} 2560 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2600 68 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 98 0 1 {name=l161 lab=fired_stack}
C {lab_pin.sym} 2580 68 0 0 {name=l162 lab=fired_n}
C {lab_pin.sym} 2620 38 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2620 68 0 1 {name=l164 lab=vdd}
T {1 fin: static latch} 2690 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 237 0 0 {name=N43 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 267 0 1 {name=l165 lab=fired}
C {lab_pin.sym} 2580 237 0 0 {name=l166 lab=fired_clear}
C {lab_pin.sym} 2620 207 0 1 {name=l167 lab=fired_stack}
C {lab_pin.sym} 2620 237 0 1 {name=l168 lab=vdd}
T {1 fin} 2690 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 408 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 378 0 1 {name=l169 lab=fired}
C {lab_pin.sym} 2580 408 0 0 {name=l170 lab=fired_n}
C {lab_pin.sym} 2620 438 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2620 408 0 1 {name=l172 lab=vss}
T {1 fin} 2690 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 578 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 548 0 1 {name=l173 lab=fired}
C {lab_pin.sym} 2580 578 0 0 {name=l174 lab=fired_clear}
C {lab_pin.sym} 2620 608 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2620 578 0 1 {name=l176 lab=vss}
T {1 fin: clear wins while high} 2690 568 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 748 0 0 {name=N46 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 778 0 1 {name=l177 lab=fired_n_stack1}
C {lab_pin.sym} 2580 748 0 0 {name=l178 lab=fired}
C {lab_pin.sym} 2620 718 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2620 748 0 1 {name=l180 lab=vdd}
T {1 fin} 2690 738 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 918 0 0 {name=N47 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 948 0 1 {name=l181 lab=fired_n_stack2}
C {lab_pin.sym} 2580 918 0 0 {name=l182 lab=up}
C {lab_pin.sym} 2620 888 0 1 {name=l183 lab=fired_n_stack1}
C {lab_pin.sym} 2620 918 0 1 {name=l184 lab=vdd}
T {1 fin} 2690 908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 1088 0 0 {name=N48 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1118 0 1 {name=l185 lab=fired_n}
C {lab_pin.sym} 2580 1088 0 0 {name=l186 lab=dn}
C {lab_pin.sym} 2620 1058 0 1 {name=l187 lab=fired_n_stack2}
C {lab_pin.sym} 2620 1088 0 1 {name=l188 lab=vdd}
T {1 fin} 2690 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 1258 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1228 0 1 {name=l189 lab=fired_n}
C {lab_pin.sym} 2580 1258 0 0 {name=l190 lab=fired}
C {lab_pin.sym} 2620 1288 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2620 1258 0 1 {name=l192 lab=vss}
T {1 fin} 2690 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 1428 0 0 {name=N50 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1398 0 1 {name=l193 lab=fired_n}
C {lab_pin.sym} 2580 1428 0 0 {name=l194 lab=up}
C {lab_pin.sym} 2620 1458 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2620 1428 0 1 {name=l196 lab=vss}
T {1 fin: a qualified pulse sets the flag} 2690 1418 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 1598 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 1568 0 1 {name=l197 lab=fired_n}
C {lab_pin.sym} 2580 1598 0 0 {name=l198 lab=dn}
C {lab_pin.sym} 2620 1628 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2620 1598 0 1 {name=l200 lab=vss}
T {1 fin} 2690 1588 0 0 0.2 0.2 {}
