v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vdd}
N -400 0 -340 0 {}
C {lab_pin.sym} -340 0 0 1 {name=l1 lab=vdd}
C {iopin.sym} -400 80 0 1 {name=p2 lab=vss}
N -400 80 -340 80 {}
C {lab_pin.sym} -340 80 0 1 {name=l2 lab=vss}
C {ipin.sym} -400 160 0 0 {name=p3 lab=en}
N -400 160 -340 160 {}
C {lab_pin.sym} -340 160 0 1 {name=l3 lab=en}
C {ipin.sym} -400 240 0 0 {name=p4 lab=in_p}
N -400 240 -340 240 {}
C {lab_pin.sym} -340 240 0 1 {name=l4 lab=in_p}
C {ipin.sym} -400 320 0 0 {name=p5 lab=in_n}
N -400 320 -340 320 {}
C {lab_pin.sym} -340 320 0 1 {name=l5 lab=in_n}
C {opin.sym} 3560 0 0 0 {name=p6 lab=out_p}
N 3500 0 3560 0 {}
C {lab_pin.sym} 3500 0 0 0 {name=l6 lab=out_p}
C {opin.sym} 3560 80 0 0 {name=p7 lab=out_n}
N 3500 80 3560 80 {}
C {lab_pin.sym} 3500 80 0 0 {name=l7 lab=out_n}
C {opin.sym} 3560 160 0 0 {name=p8 lab=tap}
N 3500 160 3560 160 {}
C {lab_pin.sym} 3500 160 0 0 {name=l8 lab=tap}
C {ipin.sym} -400 400 0 0 {name=p9 lab=fix_n}
N -400 400 -340 400 {}
C {lab_pin.sym} -340 400 0 1 {name=l9 lab=fix_n}
C {ipin.sym} -400 480 0 0 {name=p10 lab=fix_p}
N -400 480 -340 480 {}
C {lab_pin.sym} -340 480 0 1 {name=l10 lab=fix_p}
C {ipin.sym} -400 560 0 0 {name=p11 lab=tune_n}
N -400 560 -340 560 {}
C {lab_pin.sym} -340 560 0 1 {name=l11 lab=tune_n}
C {ipin.sym} -400 640 0 0 {name=p12 lab=tune_p}
N -400 640 -340 640 {}
C {lab_pin.sym} -340 640 0 1 {name=l12 lab=tune_p}
C {ipin.sym} -400 720 0 0 {name=p13 lab=band0}
N -400 720 -340 720 {}
C {lab_pin.sym} -340 720 0 1 {name=l13 lab=band0}
C {ipin.sym} -400 800 0 0 {name=p14 lab=band1}
N -400 800 -340 800 {}
C {lab_pin.sym} -340 800 0 1 {name=l14 lab=band1}
C {ipin.sym} -400 880 0 0 {name=p15 lab=band2}
N -400 880 -340 880 {}
C {lab_pin.sym} -340 880 0 1 {name=l15 lab=band2}
C {ipin.sym} -400 960 0 0 {name=p16 lab=band3}
N -400 960 -340 960 {}
C {lab_pin.sym} -340 960 0 1 {name=l16 lab=band3}
C {ipin.sym} -400 1040 0 0 {name=p17 lab=band4}
N -400 1040 -340 1040 {}
C {lab_pin.sym} -340 1040 0 1 {name=l17 lab=band4}
C {asap7/pfet.sym} 100 100 0 0 {name=N1 model=pmos_lvt l=40n nfin=455}
C {lab_pin.sym} 120 70 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l19 lab=fix_p}
C {lab_pin.sym} 120 130 0 1 {name=l20 lab=feed_pp}
C {lab_pin.sym} 120 100 0 1 {name=l21 lab=vdd}
T {7/8 of the starving pmos: fixed share, 40 nm like its line diode} 190 60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 100 0 0 {name=N29 model=pmos_lvt l=40n nfin=65}
C {lab_pin.sym} 540 70 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 500 100 0 0 {name=l23 lab=tune_p}
C {lab_pin.sym} 540 130 0 1 {name=l24 lab=feed_pp}
C {lab_pin.sym} 540 100 0 1 {name=l25 lab=vdd}
T {1/8 of the starving pmos: tuning share} 610 60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 100 0 0 {name=N30 model=pmos_lvt l=20n nfin=520}
C {lab_pin.sym} 960 70 0 1 {name=l26 lab=feed_pp}
C {lab_pin.sym} 920 100 0 0 {name=l27 lab=en_b}
C {lab_pin.sym} 960 130 0 1 {name=l28 lab=rail_pp}
C {lab_pin.sym} 960 100 0 1 {name=l29 lab=vdd}
T {stage enable: as wide as the starving pair, so its drop leaves them saturated} 1030 60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 100 0 0 {name=N2 model=pmos_lvt l=40n nfin=450}
C {lab_pin.sym} 1380 70 0 1 {name=l30 lab=rail_pp}
C {lab_pin.sym} 1340 100 0 0 {name=l31 lab=in_p}
C {lab_pin.sym} 1380 130 0 1 {name=l32 lab=out_p}
C {lab_pin.sym} 1380 100 0 1 {name=l33 lab=vdd}
T {inverter pmos, twice minimum length for flicker} 1450 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1780 100 0 0 {name=N3 model=nmos_lvt l=40n nfin=360}
C {lab_pin.sym} 1800 70 0 1 {name=l34 lab=out_p}
C {lab_pin.sym} 1760 100 0 0 {name=l35 lab=in_p}
C {lab_pin.sym} 1800 130 0 1 {name=l36 lab=rail_np}
C {lab_pin.sym} 1800 100 0 1 {name=l37 lab=vss}
T {inverter nmos, balances the pmos edge} 1870 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 100 0 0 {name=N32 model=nmos_lvt l=20n nfin=520}
C {lab_pin.sym} 2220 70 0 1 {name=l38 lab=rail_np}
C {lab_pin.sym} 2180 100 0 0 {name=l39 lab=en}
C {lab_pin.sym} 2220 130 0 1 {name=l40 lab=feed_np}
C {lab_pin.sym} 2220 100 0 1 {name=l41 lab=vss}
T {stage enable: as wide as the starving pair} 2290 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2620 100 0 0 {name=N4 model=nmos_lvt l=40n nfin=455}
C {lab_pin.sym} 2640 70 0 1 {name=l42 lab=feed_np}
C {lab_pin.sym} 2600 100 0 0 {name=l43 lab=fix_n}
C {lab_pin.sym} 2640 130 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2640 100 0 1 {name=l45 lab=vss}
T {7/8 of the starving nmos: fixed share} 2710 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3040 100 0 0 {name=N31 model=nmos_lvt l=40n nfin=65}
C {lab_pin.sym} 3060 70 0 1 {name=l46 lab=feed_np}
C {lab_pin.sym} 3020 100 0 0 {name=l47 lab=tune_n}
C {lab_pin.sym} 3060 130 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 3060 100 0 1 {name=l49 lab=vss}
T {1/8 of the starving nmos: tuning share} 3130 60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 400 0 0 {name=N5 model=pmos_lvt l=40n nfin=455}
C {lab_pin.sym} 120 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l51 lab=fix_p}
C {lab_pin.sym} 120 430 0 1 {name=l52 lab=feed_pn}
C {lab_pin.sym} 120 400 0 1 {name=l53 lab=vdd}
T {7/8 of the starving pmos: fixed share, 40 nm like its line diode} 190 360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 400 0 0 {name=N33 model=pmos_lvt l=40n nfin=65}
C {lab_pin.sym} 540 370 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l55 lab=tune_p}
C {lab_pin.sym} 540 430 0 1 {name=l56 lab=feed_pn}
C {lab_pin.sym} 540 400 0 1 {name=l57 lab=vdd}
T {1/8 of the starving pmos: tuning share} 610 360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 400 0 0 {name=N34 model=pmos_lvt l=20n nfin=520}
C {lab_pin.sym} 960 370 0 1 {name=l58 lab=feed_pn}
C {lab_pin.sym} 920 400 0 0 {name=l59 lab=en_b}
C {lab_pin.sym} 960 430 0 1 {name=l60 lab=rail_pn}
C {lab_pin.sym} 960 400 0 1 {name=l61 lab=vdd}
T {stage enable: as wide as the starving pair, so its drop leaves them saturated} 1030 360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 400 0 0 {name=N6 model=pmos_lvt l=40n nfin=450}
C {lab_pin.sym} 1380 370 0 1 {name=l62 lab=rail_pn}
C {lab_pin.sym} 1340 400 0 0 {name=l63 lab=in_n}
C {lab_pin.sym} 1380 430 0 1 {name=l64 lab=out_n}
C {lab_pin.sym} 1380 400 0 1 {name=l65 lab=vdd}
T {inverter pmos, twice minimum length for flicker} 1450 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1780 400 0 0 {name=N7 model=nmos_lvt l=40n nfin=360}
C {lab_pin.sym} 1800 370 0 1 {name=l66 lab=out_n}
C {lab_pin.sym} 1760 400 0 0 {name=l67 lab=in_n}
C {lab_pin.sym} 1800 430 0 1 {name=l68 lab=rail_nn}
C {lab_pin.sym} 1800 400 0 1 {name=l69 lab=vss}
T {inverter nmos, balances the pmos edge} 1870 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 400 0 0 {name=N36 model=nmos_lvt l=20n nfin=520}
C {lab_pin.sym} 2220 370 0 1 {name=l70 lab=rail_nn}
C {lab_pin.sym} 2180 400 0 0 {name=l71 lab=en}
C {lab_pin.sym} 2220 430 0 1 {name=l72 lab=feed_nn}
C {lab_pin.sym} 2220 400 0 1 {name=l73 lab=vss}
T {stage enable: as wide as the starving pair} 2290 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2620 400 0 0 {name=N8 model=nmos_lvt l=40n nfin=455}
C {lab_pin.sym} 2640 370 0 1 {name=l74 lab=feed_nn}
C {lab_pin.sym} 2600 400 0 0 {name=l75 lab=fix_n}
C {lab_pin.sym} 2640 430 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2640 400 0 1 {name=l77 lab=vss}
T {7/8 of the starving nmos: fixed share} 2710 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3040 400 0 0 {name=N35 model=nmos_lvt l=40n nfin=65}
C {lab_pin.sym} 3060 370 0 1 {name=l78 lab=feed_nn}
C {lab_pin.sym} 3020 400 0 0 {name=l79 lab=tune_n}
C {lab_pin.sym} 3060 430 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 3060 400 0 1 {name=l81 lab=vss}
T {1/8 of the starving nmos: tuning share} 3130 360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 700 0 0 {name=N9 model=pmos_lvt l=40n nfin=40}
C {lab_pin.sym} 120 670 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 80 700 0 0 {name=l83 lab=out_n}
C {lab_pin.sym} 120 730 0 1 {name=l84 lab=out_p}
C {lab_pin.sym} 120 700 0 1 {name=l85 lab=vdd}
T {keeper: 1/11 of the inverter, holds the pair differential} 190 660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 700 0 0 {name=N10 model=nmos_lvt l=40n nfin=30}
C {lab_pin.sym} 540 670 0 1 {name=l86 lab=out_p}
C {lab_pin.sym} 500 700 0 0 {name=l87 lab=out_n}
C {lab_pin.sym} 540 730 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 540 700 0 1 {name=l89 lab=vss}
T {keeper, nmos half} 610 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 700 0 0 {name=N11 model=pmos_lvt l=40n nfin=40}
C {lab_pin.sym} 960 670 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 920 700 0 0 {name=l91 lab=out_p}
C {lab_pin.sym} 960 730 0 1 {name=l92 lab=out_n}
C {lab_pin.sym} 960 700 0 1 {name=l93 lab=vdd}
T {keeper, mirror of N9} 1030 660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1360 700 0 0 {name=N12 model=nmos_lvt l=40n nfin=30}
C {lab_pin.sym} 1380 670 0 1 {name=l94 lab=out_n}
C {lab_pin.sym} 1340 700 0 0 {name=l95 lab=out_p}
C {lab_pin.sym} 1380 730 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1380 700 0 1 {name=l97 lab=vss}
T {keeper, mirror of N10} 1450 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1780 700 0 0 {name=N13 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1800 670 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1760 700 0 0 {name=l99 lab=en}
C {lab_pin.sym} 1800 730 0 1 {name=l100 lab=out_p}
C {lab_pin.sym} 1800 700 0 1 {name=l101 lab=vdd}
T {pulls out_p high while disabled, outweighs the keeper} 1870 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 700 0 0 {name=N14 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 2220 670 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2180 700 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2220 730 0 1 {name=l104 lab=out_n}
C {lab_pin.sym} 2220 700 0 1 {name=l105 lab=vdd}
T {off dummy: loads out_n as N13 loads out_p} 2290 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2620 700 0 0 {name=N15 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2640 670 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 2600 700 0 0 {name=l107 lab=out_n}
C {lab_pin.sym} 2640 730 0 1 {name=l108 lab=tap}
C {lab_pin.sym} 2640 700 0 1 {name=l109 lab=vdd}
T {3 fins: tap inverter, light load on the stage} 2710 660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3040 700 0 0 {name=N16 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3060 670 0 1 {name=l110 lab=tap}
C {lab_pin.sym} 3020 700 0 0 {name=l111 lab=out_n}
C {lab_pin.sym} 3060 730 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 3060 700 0 1 {name=l113 lab=vss}
T {3 fins: tap inverter} 3130 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 1000 0 0 {name=N17 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 120 970 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 80 1000 0 0 {name=l115 lab=out_p}
C {lab_pin.sym} 120 1030 0 1 {name=l116 lab=tap_dummy}
C {lab_pin.sym} 120 1000 0 1 {name=l117 lab=vdd}
T {dummy tap on out_p keeps the load symmetric} 190 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1000 0 0 {name=N18 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 970 0 1 {name=l118 lab=tap_dummy}
C {lab_pin.sym} 500 1000 0 0 {name=l119 lab=out_p}
C {lab_pin.sym} 540 1030 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 540 1000 0 1 {name=l121 lab=vss}
T {dummy tap, nmos half} 610 960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 1000 0 0 {name=N37 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 960 970 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 920 1000 0 0 {name=l123 lab=en}
C {lab_pin.sym} 960 1030 0 1 {name=l124 lab=en_b}
C {lab_pin.sym} 960 1000 0 1 {name=l125 lab=vdd}
T {8 fins: enable inverter, drives two 520-fin switch gates} 1030 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1360 1000 0 0 {name=N38 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1380 970 0 1 {name=l126 lab=en_b}
C {lab_pin.sym} 1340 1000 0 0 {name=l127 lab=en}
C {lab_pin.sym} 1380 1030 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1380 1000 0 1 {name=l129 lab=vss}
T {8 fins: enable inverter} 1450 960 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1780 1000 0 0 {name=C1 value="\{8.4f*cscale\}"}
C {lab_pin.sym} 1780 970 0 1 {name=l130 lab=out_p}
C {lab_pin.sym} 1780 1030 0 1 {name=l131 lab=vss}
T {fixed load: sets the top band} 1870 960 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2200 1000 0 0 {name=C2 value="\{8.4f*cscale\}"}
C {lab_pin.sym} 2200 970 0 1 {name=l132 lab=out_n}
C {lab_pin.sym} 2200 1030 0 1 {name=l133 lab=vss}
T {fixed load, mirror of C1} 2290 960 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2620 1000 0 0 {name=C3 value="\{3.45f*cscale\}"}
C {lab_pin.sym} 2620 970 0 1 {name=l134 lab=out_p}
C {lab_pin.sym} 2620 1030 0 1 {name=l135 lab=bank0_p}
T {band bit 0: binary weight} 2710 960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3040 1000 0 0 {name=N19 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 3060 970 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 3020 1000 0 0 {name=l137 lab=band0}
C {lab_pin.sym} 3060 1030 0 1 {name=l138 lab=bank0_p}
C {lab_pin.sym} 3060 1000 0 1 {name=l139 lab=vdd}
T {12 fins: switch resistance scaled with its capacitor} 3130 960 0 0 0.2 0.2 {}
C {asap7/cap.sym} 100 1300 0 0 {name=C4 value="\{3.45f*cscale\}"}
C {lab_pin.sym} 100 1270 0 1 {name=l140 lab=out_n}
C {lab_pin.sym} 100 1330 0 1 {name=l141 lab=bank0_n}
T {band bit 0, out_n side} 190 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 1300 0 0 {name=N20 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 540 1270 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 500 1300 0 0 {name=l143 lab=band0}
C {lab_pin.sym} 540 1330 0 1 {name=l144 lab=bank0_n}
C {lab_pin.sym} 540 1300 0 1 {name=l145 lab=vdd}
T {12 fins: switch resistance scaled with its capacitor} 610 1260 0 0 0.2 0.2 {}
C {asap7/cap.sym} 940 1300 0 0 {name=C5 value="\{6.9f*cscale\}"}
C {lab_pin.sym} 940 1270 0 1 {name=l146 lab=out_p}
C {lab_pin.sym} 940 1330 0 1 {name=l147 lab=bank1_p}
T {band bit 1: binary weight} 1030 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 1300 0 0 {name=N21 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1380 1270 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1340 1300 0 0 {name=l149 lab=band1}
C {lab_pin.sym} 1380 1330 0 1 {name=l150 lab=bank1_p}
C {lab_pin.sym} 1380 1300 0 1 {name=l151 lab=vdd}
T {24 fins: switch resistance scaled with its capacitor} 1450 1260 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1780 1300 0 0 {name=C6 value="\{6.9f*cscale\}"}
C {lab_pin.sym} 1780 1270 0 1 {name=l152 lab=out_n}
C {lab_pin.sym} 1780 1330 0 1 {name=l153 lab=bank1_n}
T {band bit 1, out_n side} 1870 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 1300 0 0 {name=N22 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2220 1270 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 2180 1300 0 0 {name=l155 lab=band1}
C {lab_pin.sym} 2220 1330 0 1 {name=l156 lab=bank1_n}
C {lab_pin.sym} 2220 1300 0 1 {name=l157 lab=vdd}
T {24 fins: switch resistance scaled with its capacitor} 2290 1260 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2620 1300 0 0 {name=C7 value="\{13.8f*cscale\}"}
C {lab_pin.sym} 2620 1270 0 1 {name=l158 lab=out_p}
C {lab_pin.sym} 2620 1330 0 1 {name=l159 lab=bank2_p}
T {band bit 2: binary weight} 2710 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3040 1300 0 0 {name=N23 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 3060 1270 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 3020 1300 0 0 {name=l161 lab=band2}
C {lab_pin.sym} 3060 1330 0 1 {name=l162 lab=bank2_p}
C {lab_pin.sym} 3060 1300 0 1 {name=l163 lab=vdd}
T {48 fins: switch resistance scaled with its capacitor} 3130 1260 0 0 0.2 0.2 {}
C {asap7/cap.sym} 100 1600 0 0 {name=C8 value="\{13.8f*cscale\}"}
C {lab_pin.sym} 100 1570 0 1 {name=l164 lab=out_n}
C {lab_pin.sym} 100 1630 0 1 {name=l165 lab=bank2_n}
T {band bit 2, out_n side} 190 1560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 1600 0 0 {name=N24 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 540 1570 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 500 1600 0 0 {name=l167 lab=band2}
C {lab_pin.sym} 540 1630 0 1 {name=l168 lab=bank2_n}
C {lab_pin.sym} 540 1600 0 1 {name=l169 lab=vdd}
T {48 fins: switch resistance scaled with its capacitor} 610 1560 0 0 0.2 0.2 {}
C {asap7/cap.sym} 940 1600 0 0 {name=C9 value="\{27.6f*cscale\}"}
C {lab_pin.sym} 940 1570 0 1 {name=l170 lab=out_p}
C {lab_pin.sym} 940 1630 0 1 {name=l171 lab=bank3_p}
T {band bit 3: binary weight} 1030 1560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 1600 0 0 {name=N25 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1380 1570 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 1340 1600 0 0 {name=l173 lab=band3}
C {lab_pin.sym} 1380 1630 0 1 {name=l174 lab=bank3_p}
C {lab_pin.sym} 1380 1600 0 1 {name=l175 lab=vdd}
T {96 fins: switch resistance scaled with its capacitor} 1450 1560 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1780 1600 0 0 {name=C10 value="\{27.6f*cscale\}"}
C {lab_pin.sym} 1780 1570 0 1 {name=l176 lab=out_n}
C {lab_pin.sym} 1780 1630 0 1 {name=l177 lab=bank3_n}
T {band bit 3, out_n side} 1870 1560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 1600 0 0 {name=N26 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 2220 1570 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 2180 1600 0 0 {name=l179 lab=band3}
C {lab_pin.sym} 2220 1630 0 1 {name=l180 lab=bank3_n}
C {lab_pin.sym} 2220 1600 0 1 {name=l181 lab=vdd}
T {96 fins: switch resistance scaled with its capacitor} 2290 1560 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2620 1600 0 0 {name=C11 value="\{55.2f*cscale\}"}
C {lab_pin.sym} 2620 1570 0 1 {name=l182 lab=out_p}
C {lab_pin.sym} 2620 1630 0 1 {name=l183 lab=bank4_p}
T {band bit 4: binary weight} 2710 1560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3040 1600 0 0 {name=N27 model=pmos_lvt l=20n nfin=192}
C {lab_pin.sym} 3060 1570 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 3020 1600 0 0 {name=l185 lab=band4}
C {lab_pin.sym} 3060 1630 0 1 {name=l186 lab=bank4_p}
C {lab_pin.sym} 3060 1600 0 1 {name=l187 lab=vdd}
T {192 fins: switch resistance scaled with its capacitor} 3130 1560 0 0 0.2 0.2 {}
C {asap7/cap.sym} 100 1900 0 0 {name=C12 value="\{55.2f*cscale\}"}
C {lab_pin.sym} 100 1870 0 1 {name=l188 lab=out_n}
C {lab_pin.sym} 100 1930 0 1 {name=l189 lab=bank4_n}
T {band bit 4, out_n side} 190 1860 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 1900 0 0 {name=N28 model=pmos_lvt l=20n nfin=192}
C {lab_pin.sym} 540 1870 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 500 1900 0 0 {name=l191 lab=band4}
C {lab_pin.sym} 540 1930 0 1 {name=l192 lab=bank4_n}
C {lab_pin.sym} 540 1900 0 1 {name=l193 lab=vdd}
T {192 fins: switch resistance scaled with its capacitor} 610 1860 0 0 0.2 0.2 {}
