v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=div}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=wide}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=fired_clear}
C {opin.sym} -200 -140 0 0 {name=p7 lab=up}
C {opin.sym} -200 -120 0 0 {name=p8 lab=dn}
C {opin.sym} -200 -100 0 0 {name=p9 lab=fired}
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
C {asap7/DFFASRHQNx1_ASAP7_75t_L.sym} 0 272.0 0 0 {name=XD}
C {lab_pin.sym} -60 212.0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -60 232.0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -60 252.0 0 0 {name=l10 lab=div}
C {lab_pin.sym} -60 272.0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -60 292.0 0 0 {name=l12 lab=reset_n}
C {lab_pin.sym} -60 312.0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 60 272.0 0 1 {name=l14 lab=down_raw_n}
T {kit flop: 33 devices with its RC network} 90 262.0 0 0 0.2 0.2 {}
T {delayed reset} 480 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 520 68 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 98 0 1 {name=l15 lab=reset_stack}
C {lab_pin.sym} 500 68 0 0 {name=l16 lab=up_raw_n}
C {lab_pin.sym} 540 38 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 540 68 0 1 {name=l18 lab=vdd}
T {1 fin: the kit's minimum} 610 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 238 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 268 0 1 {name=l19 lab=reset_early}
C {lab_pin.sym} 500 238 0 0 {name=l20 lab=down_raw_n}
C {lab_pin.sym} 540 208 0 1 {name=l21 lab=reset_stack}
C {lab_pin.sym} 540 238 0 1 {name=l22 lab=vdd}
T {1 fin: the kit's minimum} 610 228 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 408 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 378 0 1 {name=l23 lab=reset_early}
C {lab_pin.sym} 500 408 0 0 {name=l24 lab=up_raw_n}
C {lab_pin.sym} 540 438 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 540 408 0 1 {name=l26 lab=vss}
T {1 fin: the kit's minimum} 610 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 578 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 548 0 1 {name=l27 lab=reset_early}
C {lab_pin.sym} 500 578 0 0 {name=l28 lab=down_raw_n}
C {lab_pin.sym} 540 608 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 540 578 0 1 {name=l30 lab=vss}
T {1 fin: the kit's minimum} 610 568 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 748 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 778 0 1 {name=l31 lab=reset_n}
C {lab_pin.sym} 500 748 0 0 {name=l32 lab=reset_early}
C {lab_pin.sym} 540 718 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 540 748 0 1 {name=l34 lab=vdd}
T {1 fin: slow enough for a full reset} 610 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 918 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 888 0 1 {name=l35 lab=reset_n}
C {lab_pin.sym} 500 918 0 0 {name=l36 lab=reset_early}
C {lab_pin.sym} 540 948 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 540 918 0 1 {name=l38 lab=vss}
T {1 fin: drives both RESETN pins} 610 908 0 0 0.2 0.2 {}
T {dead-zone ramp} 1000 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1040 68 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 98 0 1 {name=l39 lab=ramp_charge}
C {lab_pin.sym} 1020 68 0 0 {name=l40 lab=up_raw_n}
C {lab_pin.sym} 1060 38 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 68 0 1 {name=l42 lab=vdd}
T {4 fins: small beside the 20 kOhm resistor} 1130 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 238 0 0 {name=N8 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 268 0 1 {name=l43 lab=ramp_charge}
C {lab_pin.sym} 1020 238 0 0 {name=l44 lab=down_raw_n}
C {lab_pin.sym} 1060 208 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1060 238 0 1 {name=l46 lab=vdd}
T {4 fins: same as the up side} 1130 228 0 0 0.2 0.2 {}
C {asap7/res.sym} 1040 408 0 0 {name=R1 value="\{20k*rscale\}"}
C {lab_pin.sym} 1040 378 0 1 {name=l47 lab=ramp_charge}
C {lab_pin.sym} 1040 438 0 1 {name=l48 lab=ramp}
T {20 kOhm: with 4.1 fF a 63 ps narrow zone} 1130 398 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1040 578 0 0 {name=C1 value="\{4.1f*cscale\}"}
C {lab_pin.sym} 1040 548 0 1 {name=l49 lab=ramp}
C {lab_pin.sym} 1040 608 0 1 {name=l50 lab=vss}
T {4.1 fF: narrow zone, centred in 40 to 100 ps over corners} 1130 568 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1040 748 0 0 {name=C2 value="\{30.5f*cscale\}"}
C {lab_pin.sym} 1040 718 0 1 {name=l51 lab=ramp}
C {lab_pin.sym} 1040 778 0 1 {name=l52 lab=wide_plate}
T {30.5 fF: wide zone, centred in 300 to 800 ps} 1130 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 918 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 888 0 1 {name=l53 lab=wide_plate}
C {lab_pin.sym} 1020 918 0 0 {name=l54 lab=wide}
C {lab_pin.sym} 1060 948 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1060 918 0 1 {name=l56 lab=vss}
T {4 fins: grounds the bottom plate, small beside the resistor} 1130 908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1088 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1058 0 1 {name=l57 lab=ramp}
C {lab_pin.sym} 1020 1088 0 0 {name=l58 lab=reset_early}
C {lab_pin.sym} 1060 1118 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1060 1088 0 1 {name=l60 lab=vss}
T {2 fins: drains the ramp during the reset} 1130 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1258 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1228 0 1 {name=l61 lab=ramp}
C {lab_pin.sym} 1020 1258 0 0 {name=l62 lab=up_raw_n}
C {lab_pin.sym} 1060 1288 0 1 {name=l63 lab=idle_stack}
C {lab_pin.sym} 1060 1258 0 1 {name=l64 lab=vss}
T {2 fins: holds the ramp empty when idle} 1130 1248 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1428 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1398 0 1 {name=l65 lab=idle_stack}
C {lab_pin.sym} 1020 1428 0 0 {name=l66 lab=down_raw_n}
C {lab_pin.sym} 1060 1458 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 1428 0 1 {name=l68 lab=vss}
T {2 fins} 1130 1418 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 1598 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1628 0 1 {name=l69 lab=ramp_n}
C {lab_pin.sym} 1020 1598 0 0 {name=l70 lab=ramp}
C {lab_pin.sym} 1060 1568 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1060 1598 0 1 {name=l72 lab=vdd}
T {2 fins: drives both output gates} 1130 1588 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1768 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1738 0 1 {name=l73 lab=ramp_n}
C {lab_pin.sym} 1020 1768 0 0 {name=l74 lab=ramp}
C {lab_pin.sym} 1060 1798 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1060 1768 0 1 {name=l76 lab=vss}
T {2 fins} 1130 1758 0 0 0.2 0.2 {}
T {qualified up} 1520 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1560 68 0 0 {name=N15 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 98 0 1 {name=l77 lab=up_stack1}
C {lab_pin.sym} 1540 68 0 0 {name=l78 lab=up_raw_n}
C {lab_pin.sym} 1580 38 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 68 0 1 {name=l80 lab=vdd}
T {3 fins: stacked pull-up rises in 15 ps} 1650 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 238 0 0 {name=N16 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 268 0 1 {name=l81 lab=up_stack2}
C {lab_pin.sym} 1540 238 0 0 {name=l82 lab=reset_early}
C {lab_pin.sym} 1580 208 0 1 {name=l83 lab=up_stack1}
C {lab_pin.sym} 1580 238 0 1 {name=l84 lab=vdd}
T {3 fins} 1650 228 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 408 0 0 {name=N17 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 438 0 1 {name=l85 lab=up}
C {lab_pin.sym} 1540 408 0 0 {name=l86 lab=ramp_n}
C {lab_pin.sym} 1580 378 0 1 {name=l87 lab=up_stack2}
C {lab_pin.sym} 1580 408 0 1 {name=l88 lab=vdd}
T {3 fins} 1650 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 578 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 548 0 1 {name=l89 lab=up}
C {lab_pin.sym} 1540 578 0 0 {name=l90 lab=up_raw_n}
C {lab_pin.sym} 1580 608 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1580 578 0 1 {name=l92 lab=vss}
T {1 fin: the kit's minimum} 1650 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 748 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 718 0 1 {name=l93 lab=up}
C {lab_pin.sym} 1540 748 0 0 {name=l94 lab=reset_early}
C {lab_pin.sym} 1580 778 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1580 748 0 1 {name=l96 lab=vss}
T {1 fin: ends the pulse with the late edge} 1650 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 918 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 888 0 1 {name=l97 lab=up}
C {lab_pin.sym} 1540 918 0 0 {name=l98 lab=ramp_n}
C {lab_pin.sym} 1580 948 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1580 918 0 1 {name=l100 lab=vss}
T {1 fin: the kit's minimum} 1650 908 0 0 0.2 0.2 {}
T {qualified dn} 2040 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2080 68 0 0 {name=N21 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 98 0 1 {name=l101 lab=down_stack1}
C {lab_pin.sym} 2060 68 0 0 {name=l102 lab=down_raw_n}
C {lab_pin.sym} 2100 38 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2100 68 0 1 {name=l104 lab=vdd}
T {3 fins: stacked pull-up rises in 15 ps} 2170 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 238 0 0 {name=N22 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 268 0 1 {name=l105 lab=down_stack2}
C {lab_pin.sym} 2060 238 0 0 {name=l106 lab=reset_early}
C {lab_pin.sym} 2100 208 0 1 {name=l107 lab=down_stack1}
C {lab_pin.sym} 2100 238 0 1 {name=l108 lab=vdd}
T {3 fins} 2170 228 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 408 0 0 {name=N23 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2100 438 0 1 {name=l109 lab=dn}
C {lab_pin.sym} 2060 408 0 0 {name=l110 lab=ramp_n}
C {lab_pin.sym} 2100 378 0 1 {name=l111 lab=down_stack2}
C {lab_pin.sym} 2100 408 0 1 {name=l112 lab=vdd}
T {3 fins} 2170 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 578 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 548 0 1 {name=l113 lab=dn}
C {lab_pin.sym} 2060 578 0 0 {name=l114 lab=down_raw_n}
C {lab_pin.sym} 2100 608 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2100 578 0 1 {name=l116 lab=vss}
T {1 fin: the kit's minimum} 2170 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 748 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 718 0 1 {name=l117 lab=dn}
C {lab_pin.sym} 2060 748 0 0 {name=l118 lab=reset_early}
C {lab_pin.sym} 2100 778 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2100 748 0 1 {name=l120 lab=vss}
T {1 fin: ends the pulse with the late edge} 2170 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 918 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2100 888 0 1 {name=l121 lab=dn}
C {lab_pin.sym} 2060 918 0 0 {name=l122 lab=ramp_n}
C {lab_pin.sym} 2100 948 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2100 918 0 1 {name=l124 lab=vss}
T {1 fin: the kit's minimum} 2170 908 0 0 0.2 0.2 {}
T {fired flag} 2560 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2600 68 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 98 0 1 {name=l125 lab=fired}
C {lab_pin.sym} 2580 68 0 0 {name=l126 lab=fired_n}
C {lab_pin.sym} 2620 38 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2620 68 0 1 {name=l128 lab=vdd}
T {1 fin: raises fired within a short pulse} 2690 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 238 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 208 0 1 {name=l129 lab=fired}
C {lab_pin.sym} 2580 238 0 0 {name=l130 lab=fired_n}
C {lab_pin.sym} 2620 268 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2620 238 0 1 {name=l132 lab=vss}
T {1 fin: the kit's minimum} 2690 228 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 408 0 0 {name=N29 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 2620 438 0 1 {name=l133 lab=fired_n}
C {lab_pin.sym} 2580 408 0 0 {name=l134 lab=fired}
C {lab_pin.sym} 2620 378 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2620 408 0 1 {name=l136 lab=vdd}
T {60 nm: weak, so up or dn overpowers it} 2690 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 578 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 548 0 1 {name=l137 lab=fired_n}
C {lab_pin.sym} 2580 578 0 0 {name=l138 lab=fired}
C {lab_pin.sym} 2620 608 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2620 578 0 1 {name=l140 lab=vss}
T {1 fin: the kit's minimum} 2690 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 748 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 718 0 1 {name=l141 lab=fired_n}
C {lab_pin.sym} 2580 748 0 0 {name=l142 lab=up}
C {lab_pin.sym} 2620 778 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2620 748 0 1 {name=l144 lab=vss}
T {2 fins: sets the flag} 2690 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 918 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2620 888 0 1 {name=l145 lab=fired_n}
C {lab_pin.sym} 2580 918 0 0 {name=l146 lab=dn}
C {lab_pin.sym} 2620 948 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2620 918 0 1 {name=l148 lab=vss}
T {2 fins: sets the flag} 2690 908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 1088 0 0 {name=N33 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2620 1058 0 1 {name=l149 lab=fired}
C {lab_pin.sym} 2580 1088 0 0 {name=l150 lab=fired_clear}
C {lab_pin.sym} 2620 1118 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2620 1088 0 1 {name=l152 lab=vss}
T {3 fins: overpowers the 1-fin pull-up, so clear wins} 2690 1078 0 0 0.2 0.2 {}
