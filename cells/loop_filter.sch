v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} 20 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 20 480 0 1 {name=p2 lab=vss}
C {iopin.sym} 3680 700 0 0 {name=p3 lab=vctrl}
C {ipin.sym} 0 260 0 0 {name=p4 lab=preset_low}
C {ipin.sym} 0 160 0 0 {name=p5 lab=preset_mid}
C {ipin.sym} 0 60 0 0 {name=p6 lab=preset_high}
N 320 30 320 0 {}
N 320 90 320 130 {}
N 320 190 320 230 {}
N 320 290 320 390 {}
N 320 350 920 350 {}
N 920 350 920 390 {}
N 620 350 620 390 {}
N 320 450 320 480 {}
N 320 420 390 420 {}
N 620 450 620 480 {}
N 620 420 690 420 {}
N 920 450 920 480 {}
N 920 420 990 420 {}
N 320 60 370 60 {}
N 370 60 370 0 {}
N 320 160 390 160 {}
N 320 260 390 260 {}
N 0 60 280 60 {}
N 0 160 280 160 {}
N 0 260 280 260 {}
N 240 260 240 420 {}
N 240 420 280 420 {}
N 1160 30 1160 0 {}
N 1160 450 1160 480 {}
N 1160 90 1160 390 {}
N 1120 60 1100 60 {}
N 1100 60 1100 420 {}
N 1100 420 1120 420 {}
N 920 350 1100 350 {}
N 1160 60 1210 60 {}
N 1210 60 1210 0 {}
N 1160 420 1230 420 {}
N 1160 240 1240 240 {}
N 1560 30 1560 0 {}
N 1560 450 1560 480 {}
N 1560 90 1560 390 {}
N 1520 60 1500 60 {}
N 1500 60 1500 420 {}
N 1500 420 1520 420 {}
N 1500 240 1460 240 {}
N 1560 60 1610 60 {}
N 1610 60 1610 0 {}
N 1560 420 1630 420 {}
N 1560 240 1640 240 {}
N 20 480 1560 480 {}
N 2300 30 2300 0 {}
N 2300 90 2300 150 {}
N 2300 60 2360 60 {}
N 2360 60 2360 0 {}
N 20 0 2360 0 {}
N 2300 180 2380 180 {}
N 2260 60 2240 60 {}
N 2240 60 2240 180 {}
N 2240 180 2260 180 {}
N 2240 120 2200 120 {}
N 2300 140 2600 140 {}
N 2600 140 2600 150 {}
N 2600 210 2600 240 {}
N 2600 180 2670 180 {}
N 2300 210 2300 270 {}
N 2300 330 2300 520 {}
N 2300 580 2300 780 {}
N 2300 840 2300 1020 {}
N 2300 1080 2300 1140 {}
N 2300 1200 2300 1260 {}
N 2300 1320 2300 1360 {}
N 2300 1170 2370 1170 {}
N 2300 1290 2370 1290 {}
N 2260 1170 2240 1170 {}
N 2240 1170 2240 1290 {}
N 2240 1290 2260 1290 {}
N 2240 1230 2200 1230 {}
N 2600 1200 2600 1230 {}
N 2600 1230 2300 1230 {}
N 2600 1140 2600 1110 {}
N 2600 1170 2670 1170 {}
N 2300 400 2020 400 {}
N 2020 400 2020 430 {}
N 2300 440 2720 440 {}
N 2720 440 2720 470 {}
N 2020 490 2020 530 {}
N 2020 530 1800 530 {}
N 2720 530 2720 570 {}
N 2720 570 3020 570 {}
N 2020 460 2090 460 {}
N 2720 500 2790 500 {}
N 2300 660 2020 660 {}
N 2020 660 2020 690 {}
N 2300 700 2720 700 {}
N 2720 700 2720 730 {}
N 2020 750 2020 790 {}
N 2020 790 1800 790 {}
N 2720 790 2720 830 {}
N 2720 830 3020 830 {}
N 2020 720 2090 720 {}
N 2720 760 2790 760 {}
N 2300 920 2020 920 {}
N 2020 920 2020 950 {}
N 2300 960 2720 960 {}
N 2720 960 2720 990 {}
N 2020 1010 2020 1050 {}
N 2020 1050 1800 1050 {}
N 2720 1050 2720 1090 {}
N 2720 1090 3020 1090 {}
N 2020 980 2090 980 {}
N 2720 1020 2790 1020 {}
N 1800 530 1800 1050 {}
N 3020 570 3020 1090 {}
N 3020 700 3680 700 {}
N 3180 700 3180 870 {}
N 3180 930 3180 1360 {}
N 3460 700 3460 770 {}
N 3460 830 3460 1080 {}
N 3460 1140 3460 1360 {}
N 2200 1360 3460 1360 {}
C {asap7/res.sym} 3460 800 0 0 {name=R_zero value="\{6.4k*rscale\}"}
C {asap7/cap.sym} 3460 1110 0 0 {name=C_integrate value="\{18.6p*cscale\}"}
C {asap7/cap.sym} 3180 900 0 0 {name=C_shunt value="\{1.44p*cscale\}"}
C {asap7/res.sym} 2300 300 0 0 {name=R_ladder_top value="\{1205*rscale\}"}
C {asap7/res.sym} 2300 550 0 0 {name=R_ladder_high value="\{500*rscale\}"}
C {asap7/res.sym} 2300 810 0 0 {name=R_ladder_low value="\{500*rscale\}"}
C {asap7/res.sym} 2300 1050 0 0 {name=R_ladder_bottom value="\{1205*rscale\}"}
C {asap7/pfet.sym} 300 260 0 0 {name=N_idle_a_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 300 160 0 0 {name=N_idle_b_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 300 60 0 0 {name=N_idle_c_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 300 420 0 0 {name=N_idle_a_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 600 420 0 0 {name=N_idle_b_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 900 420 0 0 {name=N_idle_c_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 1140 60 0 0 {name=N_busy_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1140 420 0 0 {name=N_busy_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 1540 60 0 0 {name=N_high_invert_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1540 420 0 0 {name=N_high_invert_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 2280 60 0 0 {name=N_top_outer_pfet model=pmos_lvt l=20n nfin=384}
C {asap7/pfet.sym} 2280 180 0 0 {name=N_top_inner_pfet model=pmos_lvt l=20n nfin=384}
C {asap7/nfet.sym} 2580 180 0 0 {name=N_top_clamp_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 2280 1290 0 0 {name=N_bottom_outer_nfet model=nmos_lvt l=20n nfin=288}
C {asap7/nfet.sym} 2280 1170 0 0 {name=N_bottom_inner_nfet model=nmos_lvt l=20n nfin=288}
C {asap7/pfet.sym} 2580 1170 0 0 {name=N_bottom_clamp_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 2000 980 0 0 {name=N_low_c1_nfet model=nmos_slvt l=20n nfin=24}
C {asap7/nfet.sym} 2700 1020 0 0 {name=N_low_vctrl_nfet model=nmos_slvt l=20n nfin=3}
C {asap7/nfet.sym} 2000 720 0 0 {name=N_mid_c1_nfet model=nmos_slvt l=20n nfin=32}
C {asap7/nfet.sym} 2700 760 0 0 {name=N_mid_vctrl_nfet model=nmos_slvt l=20n nfin=4}
C {asap7/pfet.sym} 2000 460 2 1 {name=N_high_c1_pfet model=pmos_slvt l=20n nfin=36}
C {asap7/pfet.sym} 2700 500 2 1 {name=N_high_vctrl_pfet model=pmos_slvt l=20n nfin=4}
C {lab_wire.sym} 390 420 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 690 420 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 990 420 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 390 160 0 0 {name=l4 lab=vdd}
C {lab_wire.sym} 390 260 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 420 0 0 {name=l6 lab=preset_mid}
C {lab_pin.sym} 880 420 0 0 {name=l7 lab=preset_high}
C {lab_wire.sym} 860 350 0 0 {name=l8 lab=idle}
C {lab_wire.sym} 1230 420 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 1240 240 0 1 {name=l10 lab=busy}
C {lab_pin.sym} 1460 240 0 0 {name=l11 lab=preset_high}
C {lab_wire.sym} 1630 420 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1640 240 0 1 {name=l13 lab=preset_high_b}
C {lab_wire.sym} 320 210 0 0 {name=l14 lab=idle_stack1}
C {lab_wire.sym} 320 110 0 0 {name=l15 lab=idle_stack2}
C {lab_wire.sym} 2380 180 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 2200 120 0 0 {name=l17 lab=idle}
C {lab_pin.sym} 2560 180 0 0 {name=l18 lab=idle}
C {lab_pin.sym} 2600 240 0 0 {name=l19 lab=vss}
C {lab_wire.sym} 2670 180 0 0 {name=l20 lab=vss}
C {lab_wire.sym} 2500 140 0 0 {name=l21 lab=top_stack}
C {lab_wire.sym} 2300 240 0 1 {name=l22 lab=ladder_top}
C {lab_wire.sym} 2300 1110 0 1 {name=l23 lab=ladder_bottom}
C {lab_wire.sym} 2370 1170 0 0 {name=l24 lab=vss}
C {lab_wire.sym} 2370 1290 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2200 1230 0 0 {name=l26 lab=busy}
C {lab_pin.sym} 2600 1110 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2560 1170 0 0 {name=l28 lab=busy}
C {lab_wire.sym} 2670 1170 0 0 {name=l29 lab=vdd}
C {lab_wire.sym} 2500 1230 0 0 {name=l30 lab=bottom_stack}
C {lab_pin.sym} 1980 460 0 0 {name=l31 lab=preset_high_b}
C {lab_pin.sym} 2680 500 0 0 {name=l32 lab=preset_high_b}
C {lab_wire.sym} 2090 460 2 1 {name=l33 lab=vdd}
C {lab_wire.sym} 2790 500 2 1 {name=l34 lab=vdd}
C {lab_wire.sym} 2200 400 0 0 {name=l35 lab=tap_high}
C {lab_pin.sym} 1980 720 0 0 {name=l36 lab=preset_mid}
C {lab_pin.sym} 2680 760 0 0 {name=l37 lab=preset_mid}
C {lab_wire.sym} 2090 720 0 0 {name=l38 lab=vss}
C {lab_wire.sym} 2790 760 0 0 {name=l39 lab=vss}
C {lab_wire.sym} 2200 660 0 0 {name=l40 lab=tap_mid}
C {lab_pin.sym} 1980 980 0 0 {name=l41 lab=preset_low}
C {lab_pin.sym} 2680 1020 0 0 {name=l42 lab=preset_low}
C {lab_wire.sym} 2090 980 0 0 {name=l43 lab=vss}
C {lab_wire.sym} 2790 1020 0 0 {name=l44 lab=vss}
C {lab_wire.sym} 2200 920 0 0 {name=l45 lab=tap_low}
C {lab_wire.sym} 1800 790 0 1 {name=l46 lab=c1_top}
C {lab_wire.sym} 3460 960 0 1 {name=l47 lab=c1_top}
C {lab_pin.sym} 2200 1360 0 0 {name=l48 lab=vss}
T {1 fin: the kit's minimum} 330 82 0 0 0.2 0.2 {}
T {1 fin: the kit's minimum} 330 182 0 0 0.2 0.2 {}
T {1 fin: slow is fine} 330 282 0 0 0.2 0.2 {}
T {1 fin: the kit's minimum} 330 442 0 0 0.2 0.2 {}
T {1 fin: the kit's minimum} 630 442 0 0 0.2 0.2 {}
T {1 fin: the kit's minimum} 930 442 0 0 0.2 0.2 {}
T {1 fin: slow is fine} 1170 82 0 0 0.2 0.2 {}
T {1 fin: the kit's minimum} 1170 442 0 0 0.2 0.2 {}
T {1 fin: slow is fine} 1570 82 0 0 0.2 0.2 {}
T {1 fin: the kit's minimum} 1570 442 0 0 0.2 0.2 {}
T {384 fins: 18 Ohm at tt, so the switch spread
moves the preset step by 1.4 % at most} 2310 82 0 0 0.2 0.2 {}
T {384 fins: second switch of the tee} 2310 202 0 0 0.2 0.2 {}
T {1 fin: holds the tee at vss when idle,
so the ladder leaks nothing into vctrl} 2610 202 0 0 0.2 0.2 {}
T {1205 Ohm: five units less the end switches,
centres the step error over the corners} 2310 316 0 0 0.2 0.2 {}
T {two units} 2310 566 0 0 0.2 0.2 {}
T {two units} 2310 826 0 0 0.2 0.2 {}
T {1205 Ohm: five units less the end switches,
centres the step error over the corners} 2310 1066 0 0 0.2 0.2 {}
T {288 fins: second switch of the tee} 2310 1192 0 0 0.2 0.2 {}
T {288 fins: 18 Ohm, equal to the top at tt} 2310 1312 0 0 0.2 0.2 {}
T {1 fin: holds the tee at vdd when idle} 2610 1192 0 0 0.2 0.2 {}
T {36 fins slvt: 400 Ohm at ss} 2030 484 0 0 0.2 0.2 {}
T {4 fins: C2 is 13 times smaller} 2730 524 0 0 0.2 0.2 {}
T {32 fins slvt: 0.35 V gate drive at
mid-rail} 2030 744 0 0 0.2 0.2 {}
T {4 fins: C2 is 13 times smaller} 2730 784 0 0 0.2 0.2 {}
T {24 fins slvt: 400 Ohm at ss, C1 settles
1 % in 150 ns} 2030 1004 0 0 0.2 0.2 {}
T {3 fins: C2 is 13 times smaller} 2730 1044 0 0 0.2 0.2 {}
T {1.44 pF: shunt capacitor C2} 3200 930 0 0 0.2 0.2 {}
T {6.4 kOhm: sets the zero with C1} 3480 830 0 0 0.2 0.2 {}
T {18.6 pF: integrating capacitor C1} 3480 1130 0 0 0.2 0.2 {}
T {Ladder enable} 260 -80 0 0 0.35 0.35 {}
T {Preset ladder} 2140 -80 0 0 0.35 0.35 {}
T {Preset switches} 1800 320 0 0 0.35 0.35 {}
T {Filter} 3120 620 0 0 0.35 0.35 {}
T {Ladder end switches} 1860 30 0 0 0.35 0.35 {}
