v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -300 -400 0 0 0.6 0.6 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=preset_low}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=preset_mid}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=preset_high}
T {Filter} 140 5 0 0 0.35 0.35 {}
C {asap7/res.sym} 200 100 0 0 {name=R_zero value="\{6.4k*rscale\}"}
C {lab_pin.sym} 200 70 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 200 130 0 1 {name=l2 lab=c1_top}
T {6.4 kOhm: sets the zero with C1} 140 148 0 0 0.2 0.2 {}
C {asap7/cap.sym} 660 100 0 0 {name=C_integrate value="\{18.6p*cscale\}"}
C {lab_pin.sym} 660 70 0 1 {name=l3 lab=c1_top}
C {lab_pin.sym} 660 130 0 1 {name=l4 lab=vss}
T {18.6 pF: integrating capacitor C1} 600 148 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1120 100 0 0 {name=C_shunt value="\{1.44p*cscale\}"}
C {lab_pin.sym} 1120 70 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 1120 130 0 1 {name=l6 lab=vss}
T {1.44 pF: shunt capacitor C2} 1060 148 0 0 0.2 0.2 {}
T {Preset ladder} 140 235 0 0 0.35 0.35 {}
C {asap7/res.sym} 200 330 0 0 {name=R_ladder_top value="\{1140*rscale\}"}
C {lab_pin.sym} 200 300 0 1 {name=l7 lab=ladder_top}
C {lab_pin.sym} 200 360 0 1 {name=l8 lab=tap_high}
T {1140 Ohm: five units less the two series
switches at tt} 140 378 0 0 0.2 0.2 {}
C {asap7/res.sym} 660 330 0 0 {name=R_ladder_high value="\{500*rscale\}"}
C {lab_pin.sym} 660 300 0 1 {name=l9 lab=tap_high}
C {lab_pin.sym} 660 360 0 1 {name=l10 lab=tap_mid}
T {two units} 600 378 0 0 0.2 0.2 {}
C {asap7/res.sym} 1120 330 0 0 {name=R_ladder_low value="\{500*rscale\}"}
C {lab_pin.sym} 1120 300 0 1 {name=l11 lab=tap_mid}
C {lab_pin.sym} 1120 360 0 1 {name=l12 lab=tap_low}
T {two units} 1060 378 0 0 0.2 0.2 {}
C {asap7/res.sym} 1580 330 0 0 {name=R_ladder_bottom value="\{1140*rscale\}"}
C {lab_pin.sym} 1580 300 0 1 {name=l13 lab=tap_low}
C {lab_pin.sym} 1580 360 0 1 {name=l14 lab=ladder_bottom}
T {1140 Ohm: five units less the two series
switches at tt} 1520 378 0 0 0.2 0.2 {}
T {Ladder enable} 140 465 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 560 0 0 {name=N_idle_a_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 590 0 1 {name=l15 lab=idle}
C {lab_pin.sym} 220 530 0 1 {name=l16 lab=idle_stack1}
C {lab_pin.sym} 220 560 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 560 0 0 {name=l18 lab=preset_low}
T {1 fin: slow is fine} 140 608 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 560 0 0 {name=N_idle_b_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 590 0 1 {name=l19 lab=idle_stack1}
C {lab_pin.sym} 680 530 0 1 {name=l20 lab=idle_stack2}
C {lab_pin.sym} 680 560 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 640 560 0 0 {name=l22 lab=preset_mid}
T {1 fin: the kit's minimum} 600 608 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 560 0 0 {name=N_idle_c_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 590 0 1 {name=l23 lab=idle_stack2}
C {lab_pin.sym} 1140 530 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1140 560 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1100 560 0 0 {name=l26 lab=preset_high}
T {1 fin: the kit's minimum} 1060 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 560 0 0 {name=N_idle_a_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 530 0 1 {name=l27 lab=idle}
C {lab_pin.sym} 1600 590 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1600 560 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1560 560 0 0 {name=l30 lab=preset_low}
T {1 fin: the kit's minimum} 1520 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 560 0 0 {name=N_idle_b_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 530 0 1 {name=l31 lab=idle}
C {lab_pin.sym} 2060 590 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2060 560 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2020 560 0 0 {name=l34 lab=preset_mid}
T {1 fin: the kit's minimum} 1980 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 790 0 0 {name=N_idle_c_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 760 0 1 {name=l35 lab=idle}
C {lab_pin.sym} 220 820 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 220 790 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 180 790 0 0 {name=l38 lab=preset_high}
T {1 fin: the kit's minimum} 140 838 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 790 0 0 {name=N_busy_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 820 0 1 {name=l39 lab=busy}
C {lab_pin.sym} 680 760 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 680 790 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 640 790 0 0 {name=l42 lab=idle}
T {1 fin: slow is fine} 600 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 790 0 0 {name=N_busy_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 760 0 1 {name=l43 lab=busy}
C {lab_pin.sym} 1140 820 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1140 790 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1100 790 0 0 {name=l46 lab=idle}
T {1 fin: the kit's minimum} 1060 838 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 790 0 0 {name=N_high_invert_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 820 0 1 {name=l47 lab=preset_high_b}
C {lab_pin.sym} 1600 760 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1600 790 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1560 790 0 0 {name=l50 lab=preset_high}
T {1 fin: slow is fine} 1520 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 790 0 0 {name=N_high_invert_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 760 0 1 {name=l51 lab=preset_high_b}
C {lab_pin.sym} 2060 820 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2060 790 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2020 790 0 0 {name=l54 lab=preset_high}
T {1 fin: the kit's minimum} 1980 838 0 0 0.2 0.2 {}
T {Ladder end switches} 140 925 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 1020 0 0 {name=N_top_outer_pfet model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 220 1050 0 1 {name=l55 lab=top_stack}
C {lab_pin.sym} 220 990 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 220 1020 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 180 1020 0 0 {name=l58 lab=idle}
T {128 fins: 55 Ohm, so the preset step
stays within 2 % over corners} 140 1068 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 1020 0 0 {name=N_top_inner_pfet model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 680 1050 0 1 {name=l59 lab=ladder_top}
C {lab_pin.sym} 680 990 0 1 {name=l60 lab=top_stack}
C {lab_pin.sym} 680 1020 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 640 1020 0 0 {name=l62 lab=idle}
T {128 fins: second switch of the tee} 600 1068 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 1020 0 0 {name=N_top_clamp_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 990 0 1 {name=l63 lab=top_stack}
C {lab_pin.sym} 1140 1050 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1140 1020 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1100 1020 0 0 {name=l66 lab=idle}
T {1 fin: holds the tee at vss when idle,
so the ladder leaks nothing into vctrl} 1060 1068 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 1020 0 0 {name=N_bottom_outer_nfet model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1600 990 0 1 {name=l67 lab=bottom_stack}
C {lab_pin.sym} 1600 1050 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1600 1020 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1560 1020 0 0 {name=l70 lab=busy}
T {96 fins: 55 Ohm, equal to the top at tt} 1520 1068 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 1020 0 0 {name=N_bottom_inner_nfet model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 2060 990 0 1 {name=l71 lab=ladder_bottom}
C {lab_pin.sym} 2060 1050 0 1 {name=l72 lab=bottom_stack}
C {lab_pin.sym} 2060 1020 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2020 1020 0 0 {name=l74 lab=busy}
T {96 fins: second switch of the tee} 1980 1068 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1250 0 0 {name=N_bottom_clamp_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1280 0 1 {name=l75 lab=bottom_stack}
C {lab_pin.sym} 220 1220 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 220 1250 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 180 1250 0 0 {name=l78 lab=busy}
T {1 fin: holds the tee at vdd when idle} 140 1298 0 0 0.2 0.2 {}
T {Preset switches} 140 1385 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 1480 0 0 {name=N_low_c1_nfet model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 220 1450 0 1 {name=l79 lab=tap_low}
C {lab_pin.sym} 220 1510 0 1 {name=l80 lab=c1_top}
C {lab_pin.sym} 220 1480 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 180 1480 0 0 {name=l82 lab=preset_low}
T {24 fins slvt: 400 Ohm at ss, C1 settles
1 % in 150 ns} 140 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1480 0 0 {name=N_low_vctrl_nfet model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 680 1450 0 1 {name=l83 lab=tap_low}
C {lab_pin.sym} 680 1510 0 1 {name=l84 lab=vctrl}
C {lab_pin.sym} 680 1480 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 640 1480 0 0 {name=l86 lab=preset_low}
T {3 fins: C2 is 13 times smaller} 600 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 1480 0 0 {name=N_mid_c1_nfet model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1140 1450 0 1 {name=l87 lab=tap_mid}
C {lab_pin.sym} 1140 1510 0 1 {name=l88 lab=c1_top}
C {lab_pin.sym} 1140 1480 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1100 1480 0 0 {name=l90 lab=preset_mid}
T {32 fins slvt: 0.35 V gate drive at
mid-rail} 1060 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 1480 0 0 {name=N_mid_vctrl_nfet model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1600 1450 0 1 {name=l91 lab=tap_mid}
C {lab_pin.sym} 1600 1510 0 1 {name=l92 lab=vctrl}
C {lab_pin.sym} 1600 1480 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1560 1480 0 0 {name=l94 lab=preset_mid}
T {4 fins: C2 is 13 times smaller} 1520 1528 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 1480 0 0 {name=N_high_c1_pfet model=pmos_slvt l=20n nfin=36}
C {lab_pin.sym} 2060 1510 0 1 {name=l95 lab=tap_high}
C {lab_pin.sym} 2060 1450 0 1 {name=l96 lab=c1_top}
C {lab_pin.sym} 2060 1480 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2020 1480 0 0 {name=l98 lab=preset_high_b}
T {36 fins slvt: 400 Ohm at ss} 1980 1528 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1710 0 0 {name=N_high_vctrl_pfet model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 220 1740 0 1 {name=l99 lab=tap_high}
C {lab_pin.sym} 220 1680 0 1 {name=l100 lab=vctrl}
C {lab_pin.sym} 220 1710 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 180 1710 0 0 {name=l102 lab=preset_high_b}
T {4 fins: C2 is 13 times smaller} 140 1758 0 0 0.2 0.2 {}
