v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -640 0 0 {name=p3 lab=en}
C {ipin.sym} 0 -620 0 0 {name=p4 lab=in_p}
C {ipin.sym} 0 -600 0 0 {name=p5 lab=in_n}
C {opin.sym} 0 -580 0 0 {name=p6 lab=out_p}
C {opin.sym} 0 -560 0 0 {name=p7 lab=out_n}
C {opin.sym} 0 -540 0 0 {name=p8 lab=tap}
C {ipin.sym} 0 -520 0 0 {name=p9 lab=starve_n}
C {ipin.sym} 0 -500 0 0 {name=p10 lab=starve_p}
C {ipin.sym} 0 -480 0 0 {name=p11 lab=band0}
C {ipin.sym} 0 -460 0 0 {name=p12 lab=band1}
C {ipin.sym} 0 -440 0 0 {name=p13 lab=band2}
C {ipin.sym} 0 -420 0 0 {name=p14 lab=band3}
C {ipin.sym} 0 -400 0 0 {name=p15 lab=band4}
C {asap7/pfet.sym} 200 120 0 0 {name=N1 model=pmos_lvt l=40n nfin=520}
C {lab_pin.sym} 220 150 0 1 {name=l1 lab=rail_pp}
C {lab_pin.sym} 180 120 0 0 {name=l2 lab=starve_p}
C {lab_pin.sym} 220 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 120 0 1 {name=l4 lab=vdd}
T {520 fins: 40 times the control diode} 160 170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 120 0 0 {name=N2 model=pmos_lvt l=40n nfin=450}
C {lab_pin.sym} 740 150 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} 700 120 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 740 90 0 1 {name=l7 lab=rail_pp}
C {lab_pin.sym} 740 120 0 1 {name=l8 lab=vdd}
T {450 fins: stronger than its starve current at ss} 680 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 120 0 0 {name=N3 model=nmos_lvt l=40n nfin=360}
C {lab_pin.sym} 1260 90 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 1220 120 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 1260 150 0 1 {name=l11 lab=rail_np}
C {lab_pin.sym} 1260 120 0 1 {name=l12 lab=vss}
T {360 fins: stronger than its starve current at ss} 1200 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 120 0 0 {name=N4 model=nmos_lvt l=40n nfin=520}
C {lab_pin.sym} 1780 90 0 1 {name=l13 lab=rail_np}
C {lab_pin.sym} 1740 120 0 0 {name=l14 lab=starve_n}
C {lab_pin.sym} 1780 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1780 120 0 1 {name=l16 lab=vss}
T {520 fins: 40 times the control diode} 1720 170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 320 0 0 {name=N5 model=pmos_lvt l=40n nfin=520}
C {lab_pin.sym} 220 350 0 1 {name=l17 lab=rail_pn}
C {lab_pin.sym} 180 320 0 0 {name=l18 lab=starve_p}
C {lab_pin.sym} 220 290 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 220 320 0 1 {name=l20 lab=vdd}
T {520 fins: 40 times the control diode} 160 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 320 0 0 {name=N6 model=pmos_lvt l=40n nfin=450}
C {lab_pin.sym} 740 350 0 1 {name=l21 lab=out_n}
C {lab_pin.sym} 700 320 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 740 290 0 1 {name=l23 lab=rail_pn}
C {lab_pin.sym} 740 320 0 1 {name=l24 lab=vdd}
T {450 fins: stronger than its starve current at ss} 680 370 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 320 0 0 {name=N7 model=nmos_lvt l=40n nfin=360}
C {lab_pin.sym} 1260 290 0 1 {name=l25 lab=out_n}
C {lab_pin.sym} 1220 320 0 0 {name=l26 lab=in_n}
C {lab_pin.sym} 1260 350 0 1 {name=l27 lab=rail_nn}
C {lab_pin.sym} 1260 320 0 1 {name=l28 lab=vss}
T {360 fins: stronger than its starve current at ss} 1200 370 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 320 0 0 {name=N8 model=nmos_lvt l=40n nfin=520}
C {lab_pin.sym} 1780 290 0 1 {name=l29 lab=rail_nn}
C {lab_pin.sym} 1740 320 0 0 {name=l30 lab=starve_n}
C {lab_pin.sym} 1780 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1780 320 0 1 {name=l32 lab=vss}
T {520 fins: 40 times the control diode} 1720 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 520 0 0 {name=N9 model=pmos_lvt l=40n nfin=40}
C {lab_pin.sym} 220 550 0 1 {name=l33 lab=out_p}
C {lab_pin.sym} 180 520 0 0 {name=l34 lab=out_n}
C {lab_pin.sym} 220 490 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 520 0 1 {name=l36 lab=vdd}
T {keeper: a twelfth of the drive} 160 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 520 0 0 {name=N10 model=nmos_lvt l=40n nfin=30}
C {lab_pin.sym} 740 490 0 1 {name=l37 lab=out_p}
C {lab_pin.sym} 700 520 0 0 {name=l38 lab=out_n}
C {lab_pin.sym} 740 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 740 520 0 1 {name=l40 lab=vss}
T {keeper: a twelfth of the drive} 680 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 520 0 0 {name=N11 model=pmos_lvt l=40n nfin=40}
C {lab_pin.sym} 1260 550 0 1 {name=l41 lab=out_n}
C {lab_pin.sym} 1220 520 0 0 {name=l42 lab=out_p}
C {lab_pin.sym} 1260 490 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1260 520 0 1 {name=l44 lab=vdd}
T {keeper: a twelfth of the drive} 1200 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 520 0 0 {name=N12 model=nmos_lvt l=40n nfin=30}
C {lab_pin.sym} 1780 490 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 1740 520 0 0 {name=l46 lab=out_p}
C {lab_pin.sym} 1780 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1780 520 0 1 {name=l48 lab=vss}
T {keeper: a twelfth of the drive} 1720 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 720 0 0 {name=N13 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 220 750 0 1 {name=l49 lab=out_p}
C {lab_pin.sym} 180 720 0 0 {name=l50 lab=en}
C {lab_pin.sym} 220 690 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 220 720 0 1 {name=l52 lab=vdd}
T {40 fins: overpowers the 30-fin keeper while disabled} 160 770 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 720 0 0 {name=N14 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 740 750 0 1 {name=l53 lab=out_n}
C {lab_pin.sym} 700 720 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 740 690 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 740 720 0 1 {name=l56 lab=vdd}
T {always off: matches the load of N13} 680 770 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 720 0 0 {name=N15 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 750 0 1 {name=l57 lab=tap}
C {lab_pin.sym} 1220 720 0 0 {name=l58 lab=out_n}
C {lab_pin.sym} 1260 690 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1260 720 0 1 {name=l60 lab=vdd}
T {3 fins: drives three clock inputs} 1200 770 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 720 0 0 {name=N16 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1780 690 0 1 {name=l61 lab=tap}
C {lab_pin.sym} 1740 720 0 0 {name=l62 lab=out_n}
C {lab_pin.sym} 1780 750 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1780 720 0 1 {name=l64 lab=vss}
T {3 fins: drives three clock inputs} 1720 770 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 920 0 0 {name=N17 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 950 0 1 {name=l65 lab=tap_dummy}
C {lab_pin.sym} 180 920 0 0 {name=l66 lab=out_p}
C {lab_pin.sym} 220 890 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 220 920 0 1 {name=l68 lab=vdd}
T {dummy: matches the tap load on out_p} 160 970 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 920 0 0 {name=N18 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 890 0 1 {name=l69 lab=tap_dummy}
C {lab_pin.sym} 700 920 0 0 {name=l70 lab=out_p}
C {lab_pin.sym} 740 950 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 740 920 0 1 {name=l72 lab=vss}
T {dummy: matches the tap load on out_p} 680 970 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1240 920 0 0 {name=C1 value="\{8.4f*cscale\}"}
C {lab_pin.sym} 1240 890 0 1 {name=l73 lab=out_p}
C {lab_pin.sym} 1240 950 0 1 {name=l74 lab=vss}
T {fixed load: places band 31} 1200 970 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1760 920 0 0 {name=C2 value="\{8.4f*cscale\}"}
C {lab_pin.sym} 1760 890 0 1 {name=l75 lab=out_n}
C {lab_pin.sym} 1760 950 0 1 {name=l76 lab=vss}
T {fixed load: places band 31} 1720 970 0 0 0.2 0.2 {}
C {asap7/cap.sym} 200 1120 0 0 {name=C3 value="\{3.45f*cscale\}"}
C {lab_pin.sym} 200 1090 0 1 {name=l77 lab=out_p}
C {lab_pin.sym} 200 1150 0 1 {name=l78 lab=bank0_p}
T {bit 0: 1 units of 3.45 fF} 160 1170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1120 0 0 {name=N19 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 740 1150 0 1 {name=l79 lab=bank0_p}
C {lab_pin.sym} 700 1120 0 0 {name=l80 lab=band0}
C {lab_pin.sym} 740 1090 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 740 1120 0 1 {name=l82 lab=vdd}
T {12 fins a unit: switch time constant well under an edge} 680 1170 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1240 1120 0 0 {name=C4 value="\{3.45f*cscale\}"}
C {lab_pin.sym} 1240 1090 0 1 {name=l83 lab=out_n}
C {lab_pin.sym} 1240 1150 0 1 {name=l84 lab=bank0_n}
T {bit 0: 1 units of 3.45 fF} 1200 1170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 1120 0 0 {name=N20 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1780 1150 0 1 {name=l85 lab=bank0_n}
C {lab_pin.sym} 1740 1120 0 0 {name=l86 lab=band0}
C {lab_pin.sym} 1780 1090 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1780 1120 0 1 {name=l88 lab=vdd}
T {12 fins a unit: switch time constant well under an edge} 1720 1170 0 0 0.2 0.2 {}
C {asap7/cap.sym} 200 1320 0 0 {name=C5 value="\{6.9f*cscale\}"}
C {lab_pin.sym} 200 1290 0 1 {name=l89 lab=out_p}
C {lab_pin.sym} 200 1350 0 1 {name=l90 lab=bank1_p}
T {bit 1: 2 units of 3.45 fF} 160 1370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1320 0 0 {name=N21 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 740 1350 0 1 {name=l91 lab=bank1_p}
C {lab_pin.sym} 700 1320 0 0 {name=l92 lab=band1}
C {lab_pin.sym} 740 1290 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 740 1320 0 1 {name=l94 lab=vdd}
T {12 fins a unit: switch time constant well under an edge} 680 1370 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1240 1320 0 0 {name=C6 value="\{6.9f*cscale\}"}
C {lab_pin.sym} 1240 1290 0 1 {name=l95 lab=out_n}
C {lab_pin.sym} 1240 1350 0 1 {name=l96 lab=bank1_n}
T {bit 1: 2 units of 3.45 fF} 1200 1370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 1320 0 0 {name=N22 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1780 1350 0 1 {name=l97 lab=bank1_n}
C {lab_pin.sym} 1740 1320 0 0 {name=l98 lab=band1}
C {lab_pin.sym} 1780 1290 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1780 1320 0 1 {name=l100 lab=vdd}
T {12 fins a unit: switch time constant well under an edge} 1720 1370 0 0 0.2 0.2 {}
C {asap7/cap.sym} 200 1520 0 0 {name=C7 value="\{13.8f*cscale\}"}
C {lab_pin.sym} 200 1490 0 1 {name=l101 lab=out_p}
C {lab_pin.sym} 200 1550 0 1 {name=l102 lab=bank2_p}
T {bit 2: 4 units of 3.45 fF} 160 1570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1520 0 0 {name=N23 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 740 1550 0 1 {name=l103 lab=bank2_p}
C {lab_pin.sym} 700 1520 0 0 {name=l104 lab=band2}
C {lab_pin.sym} 740 1490 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 740 1520 0 1 {name=l106 lab=vdd}
T {12 fins a unit: switch time constant well under an edge} 680 1570 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1240 1520 0 0 {name=C8 value="\{13.8f*cscale\}"}
C {lab_pin.sym} 1240 1490 0 1 {name=l107 lab=out_n}
C {lab_pin.sym} 1240 1550 0 1 {name=l108 lab=bank2_n}
T {bit 2: 4 units of 3.45 fF} 1200 1570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 1520 0 0 {name=N24 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1780 1550 0 1 {name=l109 lab=bank2_n}
C {lab_pin.sym} 1740 1520 0 0 {name=l110 lab=band2}
C {lab_pin.sym} 1780 1490 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1780 1520 0 1 {name=l112 lab=vdd}
T {12 fins a unit: switch time constant well under an edge} 1720 1570 0 0 0.2 0.2 {}
C {asap7/cap.sym} 200 1720 0 0 {name=C9 value="\{27.6f*cscale\}"}
C {lab_pin.sym} 200 1690 0 1 {name=l113 lab=out_p}
C {lab_pin.sym} 200 1750 0 1 {name=l114 lab=bank3_p}
T {bit 3: 8 units of 3.45 fF} 160 1770 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1720 0 0 {name=N25 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 740 1750 0 1 {name=l115 lab=bank3_p}
C {lab_pin.sym} 700 1720 0 0 {name=l116 lab=band3}
C {lab_pin.sym} 740 1690 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 740 1720 0 1 {name=l118 lab=vdd}
T {12 fins a unit: switch time constant well under an edge} 680 1770 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1240 1720 0 0 {name=C10 value="\{27.6f*cscale\}"}
C {lab_pin.sym} 1240 1690 0 1 {name=l119 lab=out_n}
C {lab_pin.sym} 1240 1750 0 1 {name=l120 lab=bank3_n}
T {bit 3: 8 units of 3.45 fF} 1200 1770 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 1720 0 0 {name=N26 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1780 1750 0 1 {name=l121 lab=bank3_n}
C {lab_pin.sym} 1740 1720 0 0 {name=l122 lab=band3}
C {lab_pin.sym} 1780 1690 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1780 1720 0 1 {name=l124 lab=vdd}
T {12 fins a unit: switch time constant well under an edge} 1720 1770 0 0 0.2 0.2 {}
C {asap7/cap.sym} 200 1920 0 0 {name=C11 value="\{55.2f*cscale\}"}
C {lab_pin.sym} 200 1890 0 1 {name=l125 lab=out_p}
C {lab_pin.sym} 200 1950 0 1 {name=l126 lab=bank4_p}
T {bit 4: 16 units of 3.45 fF} 160 1970 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1920 0 0 {name=N27 model=pmos_lvt l=20n nfin=192}
C {lab_pin.sym} 740 1950 0 1 {name=l127 lab=bank4_p}
C {lab_pin.sym} 700 1920 0 0 {name=l128 lab=band4}
C {lab_pin.sym} 740 1890 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 740 1920 0 1 {name=l130 lab=vdd}
T {12 fins a unit: switch time constant well under an edge} 680 1970 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1240 1920 0 0 {name=C12 value="\{55.2f*cscale\}"}
C {lab_pin.sym} 1240 1890 0 1 {name=l131 lab=out_n}
C {lab_pin.sym} 1240 1950 0 1 {name=l132 lab=bank4_n}
T {bit 4: 16 units of 3.45 fF} 1200 1970 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 1920 0 0 {name=N28 model=pmos_lvt l=20n nfin=192}
C {lab_pin.sym} 1780 1950 0 1 {name=l133 lab=bank4_n}
C {lab_pin.sym} 1740 1920 0 0 {name=l134 lab=band4}
C {lab_pin.sym} 1780 1890 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1780 1920 0 1 {name=l136 lab=vdd}
T {12 fins a unit: switch time constant well under an edge} 1720 1970 0 0 0.2 0.2 {}
