v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=clk}
C {opin.sym} -200 -100 0 0 {name=p5 lab=count_clk}
T {gated ground} -40 -60 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 68 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 38 0 1 {name=l1 lab=gated_vss}
C {lab_pin.sym} -20 68 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 98 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 68 0 1 {name=l4 lab=vss}
T {4 fins: every pull-down returns through it} 90 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 238 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 268 0 1 {name=l5 lab=gated_vss}
C {lab_pin.sym} -20 238 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 208 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 238 0 1 {name=l8 lab=vdd}
T {1 fin: holds the gated ground high while disabled} 90 228 0 0 0.2 0.2 {}
T {divide by 2} 480 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 520 68 0 0 {name=N3 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 98 0 1 {name=l9 lab=half_sense}
C {lab_pin.sym} 500 68 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 540 38 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 68 0 1 {name=l12 lab=vdd}
T {40 nm: ratioed} 610 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 238 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 208 0 1 {name=l13 lab=half_sense}
C {lab_pin.sym} 500 238 0 0 {name=l14 lab=half}
C {lab_pin.sym} 540 268 0 1 {name=l15 lab=gated_vss}
C {lab_pin.sym} 540 238 0 1 {name=l16 lab=vss}
T {3 fins} 610 228 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 408 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 438 0 1 {name=l17 lab=half_eval}
C {lab_pin.sym} 500 408 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 540 378 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 540 408 0 1 {name=l20 lab=vdd}
T {1 fin: precharge} 610 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 578 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 548 0 1 {name=l21 lab=half_eval}
C {lab_pin.sym} 500 578 0 0 {name=l22 lab=half_sense}
C {lab_pin.sym} 540 608 0 1 {name=l23 lab=half_foot}
C {lab_pin.sym} 540 578 0 1 {name=l24 lab=vss}
T {4 fins: eval falls before half dips} 610 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 748 0 0 {name=N7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 718 0 1 {name=l25 lab=half_foot}
C {lab_pin.sym} 500 748 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 540 778 0 1 {name=l27 lab=gated_vss}
C {lab_pin.sym} 540 748 0 1 {name=l28 lab=vss}
T {3 fins} 610 738 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 918 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 948 0 1 {name=l29 lab=half}
C {lab_pin.sym} 500 918 0 0 {name=l30 lab=half_eval}
C {lab_pin.sym} 540 888 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 540 918 0 1 {name=l32 lab=vdd}
T {1 fin: the kit's minimum} 610 908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1088 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1058 0 1 {name=l33 lab=half}
C {lab_pin.sym} 500 1088 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 540 1118 0 1 {name=l35 lab=half_out_foot}
C {lab_pin.sym} 540 1088 0 1 {name=l36 lab=vss}
T {1 fin: the kit's minimum} 610 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1258 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1228 0 1 {name=l37 lab=half_out_foot}
C {lab_pin.sym} 500 1258 0 0 {name=l38 lab=half_eval}
C {lab_pin.sym} 540 1288 0 1 {name=l39 lab=gated_vss}
C {lab_pin.sym} 540 1258 0 1 {name=l40 lab=vss}
T {1 fin: the kit's minimum} 610 1248 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 1428 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1458 0 1 {name=l41 lab=half}
C {lab_pin.sym} 500 1428 0 0 {name=l42 lab=en}
C {lab_pin.sym} 540 1398 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 540 1428 0 1 {name=l44 lab=vdd}
T {1 fin: holds the second clock high while disabled} 610 1418 0 0 0.2 0.2 {}
T {divide by 4} 1000 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1040 68 0 0 {name=N12 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1060 98 0 1 {name=l45 lab=quarter_sense}
C {lab_pin.sym} 1020 68 0 0 {name=l46 lab=half}
C {lab_pin.sym} 1060 38 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1060 68 0 1 {name=l48 lab=vdd}
T {40 nm: ratioed} 1130 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 238 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 208 0 1 {name=l49 lab=quarter_sense}
C {lab_pin.sym} 1020 238 0 0 {name=l50 lab=quarter}
C {lab_pin.sym} 1060 268 0 1 {name=l51 lab=gated_vss}
C {lab_pin.sym} 1060 238 0 1 {name=l52 lab=vss}
T {3 fins} 1130 228 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 408 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 438 0 1 {name=l53 lab=quarter_eval}
C {lab_pin.sym} 1020 408 0 0 {name=l54 lab=half}
C {lab_pin.sym} 1060 378 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1060 408 0 1 {name=l56 lab=vdd}
T {1 fin: precharge} 1130 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 578 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 548 0 1 {name=l57 lab=quarter_eval}
C {lab_pin.sym} 1020 578 0 0 {name=l58 lab=quarter_sense}
C {lab_pin.sym} 1060 608 0 1 {name=l59 lab=quarter_foot}
C {lab_pin.sym} 1060 578 0 1 {name=l60 lab=vss}
T {2 fins} 1130 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 748 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 718 0 1 {name=l61 lab=quarter_foot}
C {lab_pin.sym} 1020 748 0 0 {name=l62 lab=half}
C {lab_pin.sym} 1060 778 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1060 748 0 1 {name=l64 lab=vss}
T {2 fins: on vss, empties eval while disabled} 1130 738 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 918 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 948 0 1 {name=l65 lab=quarter}
C {lab_pin.sym} 1020 918 0 0 {name=l66 lab=quarter_eval}
C {lab_pin.sym} 1060 888 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1060 918 0 1 {name=l68 lab=vdd}
T {1 fin: the kit's minimum} 1130 908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1088 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1058 0 1 {name=l69 lab=quarter}
C {lab_pin.sym} 1020 1088 0 0 {name=l70 lab=half}
C {lab_pin.sym} 1060 1118 0 1 {name=l71 lab=quarter_out_foot}
C {lab_pin.sym} 1060 1088 0 1 {name=l72 lab=vss}
T {1 fin: the kit's minimum} 1130 1078 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1258 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1228 0 1 {name=l73 lab=quarter_out_foot}
C {lab_pin.sym} 1020 1258 0 0 {name=l74 lab=quarter_eval}
C {lab_pin.sym} 1060 1288 0 1 {name=l75 lab=gated_vss}
C {lab_pin.sym} 1060 1258 0 1 {name=l76 lab=vss}
T {1 fin: the kit's minimum} 1130 1248 0 0 0.2 0.2 {}
T {output} 1520 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1560 68 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 98 0 1 {name=l77 lab=count_clk}
C {lab_pin.sym} 1540 68 0 0 {name=l78 lab=quarter}
C {lab_pin.sym} 1580 38 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 68 0 1 {name=l80 lab=vdd}
T {2 fins: drives the logic's counter clock} 1650 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 238 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 208 0 1 {name=l81 lab=count_clk}
C {lab_pin.sym} 1540 238 0 0 {name=l82 lab=quarter}
C {lab_pin.sym} 1580 268 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1580 238 0 1 {name=l84 lab=vss}
T {2 fins: on vss, so count_clk rests low while disabled} 1650 228 0 0 0.2 0.2 {}
