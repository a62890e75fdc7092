v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 1660 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 180 0 0 {name=p3 lab=ref}
C {ipin.sym} 0 500 0 0 {name=p4 lab=div}
C {ipin.sym} 0 800 0 0 {name=p5 lab=wide}
C {ipin.sym} 0 1740 0 0 {name=p6 lab=fired_clear}
C {opin.sym} 4470 1380 0 0 {name=p7 lab=up}
C {opin.sym} 4470 1420 0 0 {name=p8 lab=dn}
C {opin.sym} 4470 1300 0 0 {name=p9 lab=fired}
T {phase detector flops} 60 -100 0 0 0.3 0.3 {}
T {delayed reset} 520 -100 0 0 0.3 0.3 {}
T {dead-zone ramp} 1660 -100 0 0 0.3 0.3 {}
T {qualified up} 100 840 0 0 0.3 0.3 {}
T {qualified dn} 1340 840 0 0 0.3 0.3 {}
T {fired flag} 2680 840 0 0 0.3 0.3 {}
C {asap7/DFFASRHQNx1_ASAP7_75t_L.sym} 300 200 0 0 {name=XU}
T {kit flop: 33 devices
with its RC network} 260 290 0 0 0.2 0.2 {}
C {asap7/DFFASRHQNx1_ASAP7_75t_L.sym} 300 520 0 0 {name=XD}
T {kit flop: 33 devices
with its RC network} 260 610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 100 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 730 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 220 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 730 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 600 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 730 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 600 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1150 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1380 100 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
T {1 fin: slow enough
for a full reset} 1490 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1380 600 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
T {1 fin: drives
both RESETN pins} 1490 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 100 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
T {4 fins: small beside
the 20 kOhm resistor} 1870 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2180 100 0 0 {name=N8 model=pmos_lvt l=20n nfin=4}
T {4 fins: same as the up side} 2290 90 0 0 0.2 0.2 {}
C {asap7/res.sym} 1780 210 0 0 {name=R1 value="\{20k*rscale\}"}
T {20 kOhm: with 4.1 fF
a 63 ps narrow zone} 1880 200 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1780 400 0 0 {name=C1 value="\{4.1f*cscale\}"}
T {4.1 fF: narrow zone, centred
in 40 to 100 ps over corners} 1890 390 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2160 400 0 0 {name=C2 value="\{30.5f*cscale\}"}
T {30.5 fF: wide zone,
centred in 300 to 800 ps} 2270 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2140 560 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
T {4 fins: grounds the
bottom plate, small
beside the resistor} 2250 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2560 560 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
T {2 fins: drains the
ramp during the reset} 2670 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2960 440 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
T {2 fins: holds the
ramp empty when idle} 3070 430 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2960 560 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
T {2 fins} 3070 550 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3280 100 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives
both output gates} 3390 130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3280 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
T {2 fins} 3390 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1040 0 0 {name=N15 model=pmos_lvt l=20n nfin=3}
T {3 fins: stacked
pull-up rises in 15 ps} 410 1030 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1140 0 0 {name=N16 model=pmos_lvt l=20n nfin=3}
T {3 fins} 410 1130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1240 0 0 {name=N17 model=pmos_lvt l=20n nfin=3}
T {3 fins} 410 1230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 1540 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 410 1530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 740 1540 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
T {1 fin: ends the pulse
with the late edge} 850 1530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1180 1540 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1290 1530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1540 1040 0 0 {name=N21 model=pmos_lvt l=20n nfin=3}
T {3 fins: stacked
pull-up rises in 15 ps} 1650 1030 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1540 1140 0 0 {name=N22 model=pmos_lvt l=20n nfin=3}
T {3 fins} 1650 1130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1540 1240 0 0 {name=N23 model=pmos_lvt l=20n nfin=3}
T {3 fins} 1650 1230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1540 1540 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1650 1530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1980 1540 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
T {1 fin: ends the pulse
with the late edge} 2090 1530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2420 1540 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 2530 1530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3780 1040 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
T {1 fin: raises fired
within a short pulse} 3890 1030 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3780 1540 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
T {1 fin: the
kit's minimum} 3890 1530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2780 1040 0 0 {name=N29 model=pmos_lvt l=60n nfin=1}
T {60 nm: weak, so up
or dn overpowers it} 2890 1030 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3480 1540 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
T {1 fin: the
kit's minimum} 3590 1530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2780 1540 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
T {2 fins: sets the flag} 2890 1530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3120 1540 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
T {2 fins: sets the flag} 3230 1530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4180 1540 0 0 {name=N33 model=nmos_lvt l=20n nfin=3}
T {3 fins: overpowers
the 1-fin pull-up,
so clear wins} 4290 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 720 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 100 940 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 240 140 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 240 160 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 240 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 240 460 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 480 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 240 520 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 240 560 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 640 220 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 640 130 0 1 {name=l12 lab=reset_stack}
C {lab_wire.sym} 520 200 0 0 {name=l13 lab=up_raw_n}
C {lab_wire.sym} 520 520 0 0 {name=l14 lab=down_raw_n}
C {lab_pin.sym} 600 600 0 0 {name=l15 lab=up_raw_n}
C {lab_pin.sym} 1020 600 0 0 {name=l16 lab=down_raw_n}
C {lab_wire.sym} 1320 420 0 0 {name=l17 lab=reset_early}
C {lab_wire.sym} 1320 360 0 0 {name=l18 lab=reset_n}
C {lab_pin.sym} 1740 100 0 0 {name=l19 lab=up_raw_n}
C {lab_pin.sym} 2160 100 0 0 {name=l20 lab=down_raw_n}
C {lab_pin.sym} 1780 160 0 1 {name=l21 lab=ramp_charge}
C {lab_pin.sym} 2160 430 0 1 {name=l22 lab=wide_plate}
C {lab_pin.sym} 2540 560 0 0 {name=l23 lab=reset_early}
C {lab_pin.sym} 2980 470 0 1 {name=l24 lab=idle_stack}
C {lab_pin.sym} 2980 440 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 2940 440 0 0 {name=l26 lab=up_raw_n}
C {lab_pin.sym} 2940 560 0 0 {name=l27 lab=down_raw_n}
C {lab_wire.sym} 2060 300 0 0 {name=l28 lab=ramp}
C {lab_pin.sym} 3300 360 0 1 {name=l29 lab=ramp_n}
C {lab_pin.sym} 320 1140 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 320 1240 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 1070 0 1 {name=l32 lab=up_stack1}
C {lab_pin.sym} 320 1170 0 1 {name=l33 lab=up_stack2}
C {lab_pin.sym} 280 1040 0 0 {name=l34 lab=up_raw_n}
C {lab_pin.sym} 280 1140 0 0 {name=l35 lab=reset_early}
C {lab_pin.sym} 280 1240 0 0 {name=l36 lab=ramp_n}
C {lab_pin.sym} 280 1540 0 0 {name=l37 lab=up_raw_n}
C {lab_pin.sym} 720 1540 0 0 {name=l38 lab=reset_early}
C {lab_pin.sym} 1160 1540 0 0 {name=l39 lab=ramp_n}
C {lab_pin.sym} 1560 1140 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1560 1240 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1560 1070 0 1 {name=l42 lab=down_stack1}
C {lab_pin.sym} 1560 1170 0 1 {name=l43 lab=down_stack2}
C {lab_pin.sym} 1520 1040 0 0 {name=l44 lab=down_raw_n}
C {lab_pin.sym} 1520 1140 0 0 {name=l45 lab=reset_early}
C {lab_pin.sym} 1520 1240 0 0 {name=l46 lab=ramp_n}
C {lab_pin.sym} 1520 1540 0 0 {name=l47 lab=down_raw_n}
C {lab_pin.sym} 1960 1540 0 0 {name=l48 lab=reset_early}
C {lab_pin.sym} 2400 1540 0 0 {name=l49 lab=ramp_n}
C {lab_pin.sym} 3100 1540 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 3460 1540 0 0 {name=l51 lab=fired}
C {lab_wire.sym} 3720 1240 0 0 {name=l52 lab=fired_n}
N 0 0 3370 0 {}
N 100 720 3370 720 {}
N 100 940 3870 940 {}
N 0 1660 4270 1660 {}
N 0 180 240 180 {}
N 180 220 240 220 {}
N 0 500 240 500 {}
N 180 540 240 540 {}
N 180 220 180 540 {}
N 640 70 640 0 {}
N 640 100 710 100 {}
N 710 100 710 0 {}
N 640 130 640 190 {}
N 360 200 540 200 {}
N 540 200 540 100 {}
N 540 100 600 100 {}
N 360 520 560 520 {}
N 560 520 560 220 {}
N 560 220 600 220 {}
N 640 250 640 570 {}
N 640 570 1060 570 {}
N 640 630 640 720 {}
N 640 600 710 600 {}
N 710 600 710 720 {}
N 1060 630 1060 720 {}
N 1060 600 1130 600 {}
N 1130 600 1130 720 {}
N 1400 70 1400 0 {}
N 1400 100 1470 100 {}
N 1470 100 1470 0 {}
N 1400 630 1400 720 {}
N 1400 600 1470 600 {}
N 1470 600 1470 720 {}
N 1340 100 1340 600 {}
N 1340 100 1360 100 {}
N 1340 600 1360 600 {}
N 640 420 1340 420 {}
N 1400 130 1400 570 {}
N 1400 360 180 360 {}
N 1780 70 1780 0 {}
N 1780 100 1850 100 {}
N 1850 100 1850 0 {}
N 2200 70 2200 0 {}
N 2200 100 2270 100 {}
N 2270 100 2270 0 {}
N 1780 130 2200 130 {}
N 1780 130 1780 180 {}
N 1780 240 1780 300 {}
N 1780 300 1780 370 {}
N 1780 430 1780 720 {}
N 2160 430 2160 530 {}
N 2160 590 2160 720 {}
N 2160 560 2230 560 {}
N 2230 560 2230 720 {}
N 0 800 2080 800 {}
N 2080 800 2080 560 {}
N 2080 560 2120 560 {}
N 2580 590 2580 720 {}
N 2580 560 2650 560 {}
N 2650 560 2650 720 {}
N 2980 470 2980 530 {}
N 2980 590 2980 720 {}
N 2980 560 3050 560 {}
N 3050 560 3050 720 {}
N 1780 300 2160 300 {}
N 2160 300 2580 300 {}
N 2580 300 2980 300 {}
N 2980 300 3240 300 {}
N 2160 300 2160 370 {}
N 2580 300 2580 530 {}
N 2980 300 2980 410 {}
N 3300 70 3300 0 {}
N 3300 100 3370 100 {}
N 3370 100 3370 0 {}
N 3300 630 3300 720 {}
N 3300 600 3370 600 {}
N 3370 600 3370 720 {}
N 3240 100 3240 600 {}
N 3240 100 3260 100 {}
N 3240 600 3260 600 {}
N 3300 130 3300 570 {}
N 320 1010 320 940 {}
N 320 1040 390 1040 {}
N 390 1040 390 940 {}
N 320 1070 320 1110 {}
N 320 1170 320 1210 {}
N 320 1270 320 1510 {}
N 320 1510 760 1510 {}
N 760 1510 1200 1510 {}
N 320 1570 320 1660 {}
N 320 1540 390 1540 {}
N 390 1540 390 1660 {}
N 760 1570 760 1660 {}
N 760 1540 830 1540 {}
N 830 1540 830 1660 {}
N 1200 1570 1200 1660 {}
N 1200 1540 1270 1540 {}
N 1270 1540 1270 1660 {}
N 320 1380 4470 1380 {}
N 1560 1010 1560 940 {}
N 1560 1040 1630 1040 {}
N 1630 1040 1630 940 {}
N 1560 1070 1560 1110 {}
N 1560 1170 1560 1210 {}
N 1560 1270 1560 1510 {}
N 1560 1510 2000 1510 {}
N 2000 1510 2440 1510 {}
N 1560 1570 1560 1660 {}
N 1560 1540 1630 1540 {}
N 1630 1540 1630 1660 {}
N 2000 1570 2000 1660 {}
N 2000 1540 2070 1540 {}
N 2070 1540 2070 1660 {}
N 2440 1570 2440 1660 {}
N 2440 1540 2510 1540 {}
N 2510 1540 2510 1660 {}
N 1560 1420 4470 1420 {}
N 2800 1010 2800 940 {}
N 2800 1040 2870 1040 {}
N 2870 1040 2870 940 {}
N 2800 1570 2800 1660 {}
N 2800 1540 2870 1540 {}
N 2870 1540 2870 1660 {}
N 3140 1570 3140 1660 {}
N 3140 1540 3210 1540 {}
N 3210 1540 3210 1660 {}
N 3500 1570 3500 1660 {}
N 3500 1540 3570 1540 {}
N 3570 1540 3570 1660 {}
N 2800 1070 2800 1510 {}
N 2800 1510 3140 1510 {}
N 3140 1510 3500 1510 {}
N 2740 1380 2740 1540 {}
N 2740 1540 2760 1540 {}
N 3800 1010 3800 940 {}
N 3800 1040 3870 1040 {}
N 3870 1040 3870 940 {}
N 3800 1570 3800 1660 {}
N 3800 1540 3870 1540 {}
N 3870 1540 3870 1660 {}
N 4200 1570 4200 1660 {}
N 4200 1540 4270 1540 {}
N 4270 1540 4270 1660 {}
N 3800 1070 3800 1510 {}
N 3800 1510 4200 1510 {}
N 3740 1040 3740 1540 {}
N 3740 1040 3760 1040 {}
N 3740 1540 3760 1540 {}
N 2800 1240 3740 1240 {}
N 3800 1140 2740 1140 {}
N 2740 1140 2740 1040 {}
N 2740 1040 2760 1040 {}
N 0 1740 4120 1740 {}
N 4120 1740 4120 1540 {}
N 4120 1540 4160 1540 {}
N 3800 1300 4470 1300 {}
