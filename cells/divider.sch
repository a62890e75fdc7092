v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 1620 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 1280 0 0 {name=p3 lab=en}
C {ipin.sym} 0 100 0 0 {name=p4 lab=clk}
C {ipin.sym} 0 340 0 0 {name=p5 lab=ratio0}
C {ipin.sym} 0 400 0 0 {name=p6 lab=ratio1}
C {ipin.sym} 0 640 0 0 {name=p7 lab=ratio2}
C {opin.sym} 3680 1320 0 0 {name=p8 lab=div}
T {state 1: divide by 3 or 4} 100 -100 0 0 0.3 0.3 {}
T {state 2: state 1 delayed} 3200 -100 0 0 0.3 0.3 {}
T {gated ground} 100 820 0 0 0.3 0.3 {}
T {counter bit 0} 540 820 0 0 0.3 0.3 {}
T {counter bit 1} 1860 820 0 0 0.3 0.3 {}
T {output} 3180 820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 300 1550 0 0 {name=N1 model=nmos_lvt l=20n nfin=8}
T {8 fins: every pull-down
returns through it} 410 1540 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1020 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
T {1 fin: holds the gated
ground high while disabled} 410 1010 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 100 0 0 {name=N3 model=pmos_lvt l=40n nfin=1}
T {40 nm: ratioed against
a stack of four} 410 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 220 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
T {4 fins: every path to
ground passes here} 410 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 400 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
T {4 fins: leaves state
1 after two states} 1610 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 640 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
T {4 fins: code 4 takes
four in every cycle} 1210 630 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 400 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
T {4 fins} 810 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 520 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
T {4 fins: bit 1 adds a
cycle in two of four} 810 510 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 340 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
T {4 fins} 410 330 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 460 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
T {4 fins} 410 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 580 0 0 {name=N11 model=nmos_lvt l=20n nfin=4}
T {4 fins: bit 0 adds a
cycle in one of four} 410 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1900 100 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge} 2010 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1900 460 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
T {4 fins: eval falls
before state 1 dips} 2010 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1900 580 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
T {3 fins: shared with state 2} 2010 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2340 100 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 2450 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2340 460 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
T {1 fin: weak, keeps the
dip above 0.8 of vdd} 2450 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2340 580 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 2450 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2640 100 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
T {1 fin: holds the counter
clock high while disabled} 2750 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3000 100 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 3110 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3000 580 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 3110 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3400 100 0 0 {name=N21 model=pmos_lvt l=40n nfin=1}
T {40 nm: ratioed} 3510 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3400 580 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
T {3 fins} 3510 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3800 100 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge} 3910 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3800 460 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
T {2 fins} 3910 450 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4200 100 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives the
4-fin gate in state 1} 4310 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4200 460 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 4310 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4200 580 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 4310 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 740 1020 0 0 {name=N28 model=pmos_lvt l=40n nfin=1}
T {40 nm: ratioed} 850 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 740 1380 0 0 {name=N29 model=nmos_lvt l=20n nfin=3}
T {3 fins} 850 1370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1180 1020 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge} 1290 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1180 1260 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
T {2 fins} 1290 1250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1180 1550 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
T {2 fins: on vss, empties
eval while disabled} 1290 1540 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1620 1020 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1730 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1620 1260 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1730 1250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1620 1380 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1730 1370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2060 1020 0 0 {name=N36 model=pmos_lvt l=40n nfin=1}
T {40 nm: ratioed} 2170 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2060 1380 0 0 {name=N37 model=nmos_lvt l=20n nfin=3}
T {3 fins} 2170 1370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2500 1020 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge} 2610 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 1260 0 0 {name=N39 model=nmos_lvt l=20n nfin=2}
T {2 fins} 2610 1250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 1550 0 0 {name=N40 model=nmos_lvt l=20n nfin=2}
T {2 fins: on vss, empties
eval while disabled} 2610 1540 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2940 1020 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 3050 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2940 1260 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 3050 1250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2940 1380 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 3050 1370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3380 1020 0 0 {name=N44 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives the
pfd and the logic} 3490 1010 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3380 1550 0 0 {name=N45 model=nmos_lvt l=20n nfin=2}
T {2 fins: on vss, so div
rests low while disabled} 3490 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 720 0 0 {name=l1 lab=gated_vss}
C {lab_pin.sym} 100 920 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 320 220 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l4 lab=state2}
C {lab_wire.sym} 1480 280 0 0 {name=l5 lab=state1_stack}
C {lab_pin.sym} 320 370 0 1 {name=l6 lab=ratio0_stack1}
C {lab_pin.sym} 320 490 0 1 {name=l7 lab=ratio0_stack2}
C {lab_pin.sym} 320 340 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 320 460 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 320 580 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 280 460 0 0 {name=l11 lab=div}
C {lab_pin.sym} 280 580 0 0 {name=l12 lab=count0}
C {lab_pin.sym} 720 430 0 1 {name=l13 lab=ratio1_stack}
C {lab_pin.sym} 720 400 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 720 520 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 520 0 0 {name=l16 lab=count1}
C {lab_pin.sym} 1120 640 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1480 400 0 0 {name=l19 lab=state1}
C {lab_pin.sym} 1920 460 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1920 580 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1880 580 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 1920 490 0 1 {name=l24 lab=eval_foot}
C {lab_wire.sym} 1820 160 0 0 {name=l25 lab=state1_sense}
C {lab_pin.sym} 2360 460 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2360 580 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2320 460 0 0 {name=l28 lab=clk}
C {lab_pin.sym} 2620 100 0 0 {name=l29 lab=en}
C {lab_pin.sym} 2360 490 0 1 {name=l30 lab=state1_out_foot}
C {lab_wire.sym} 2240 280 0 0 {name=l31 lab=state1_eval}
C {lab_pin.sym} 3020 580 0 1 {name=l32 lab=vss}
C {lab_wire.sym} 2940 280 0 0 {name=l33 lab=state1}
C {lab_pin.sym} 3420 580 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 3380 100 0 0 {name=l35 lab=clk}
C {lab_wire.sym} 3320 340 0 0 {name=l36 lab=state1_n}
C {lab_pin.sym} 3820 460 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 3780 100 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 3820 490 0 1 {name=l39 lab=eval_foot}
C {lab_wire.sym} 3720 340 0 0 {name=l40 lab=state2_sense}
C {lab_pin.sym} 4220 460 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 4220 580 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 4180 460 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 4220 490 0 1 {name=l44 lab=state2_out_foot}
C {lab_wire.sym} 4100 280 0 0 {name=l45 lab=state2_eval}
C {lab_pin.sym} 4220 280 0 1 {name=l46 lab=state2}
C {lab_wire.sym} 500 1480 0 0 {name=l47 lab=gated_vss}
C {lab_pin.sym} 760 1380 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 720 1380 0 0 {name=l49 lab=count0}
C {lab_pin.sym} 720 1020 0 0 {name=l50 lab=state1}
C {lab_pin.sym} 1200 1260 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1160 1020 0 0 {name=l52 lab=state1}
C {lab_pin.sym} 1160 1550 0 0 {name=l53 lab=state1}
C {lab_pin.sym} 1200 1290 0 1 {name=l54 lab=count0_foot}
C {lab_wire.sym} 1100 1260 0 0 {name=l55 lab=count0_sense}
C {lab_pin.sym} 1640 1260 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1640 1380 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1600 1260 0 0 {name=l58 lab=state1}
C {lab_pin.sym} 1640 1290 0 1 {name=l59 lab=count0_out_foot}
C {lab_wire.sym} 1520 1140 0 0 {name=l60 lab=count0_eval}
C {lab_pin.sym} 2080 1380 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2040 1380 0 0 {name=l62 lab=count1}
C {lab_wire.sym} 1980 1200 0 0 {name=l63 lab=count0}
C {lab_pin.sym} 2520 1260 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2480 1020 0 0 {name=l65 lab=count0}
C {lab_pin.sym} 2480 1550 0 0 {name=l66 lab=count0}
C {lab_pin.sym} 2520 1290 0 1 {name=l67 lab=count1_foot}
C {lab_wire.sym} 2420 1260 0 0 {name=l68 lab=count1_sense}
C {lab_pin.sym} 2960 1260 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2960 1380 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2920 1260 0 0 {name=l71 lab=count0}
C {lab_pin.sym} 2960 1290 0 1 {name=l72 lab=count1_out_foot}
C {lab_wire.sym} 2840 1140 0 0 {name=l73 lab=count1_eval}
C {lab_wire.sym} 3320 1200 0 0 {name=l74 lab=count1}
N 0 0 4290 0 {}
N 100 720 4220 720 {}
N 100 920 3470 920 {}
N 0 1620 3470 1620 {}
N 320 70 320 0 {}
N 320 100 390 100 {}
N 390 100 390 0 {}
N 0 100 280 100 {}
N 320 130 320 190 {}
N 320 250 320 280 {}
N 320 280 720 280 {}
N 720 280 1120 280 {}
N 1120 280 1520 280 {}
N 320 280 320 310 {}
N 320 370 320 430 {}
N 320 490 320 550 {}
N 320 610 320 720 {}
N 0 340 280 340 {}
N 720 280 720 370 {}
N 720 430 720 490 {}
N 720 550 720 720 {}
N 0 400 680 400 {}
N 1120 280 1120 610 {}
N 1120 670 1120 720 {}
N 0 640 1080 640 {}
N 1520 280 1520 370 {}
N 1520 430 1520 720 {}
N 1920 70 1920 0 {}
N 1920 100 1990 100 {}
N 1990 100 1990 0 {}
N 1920 610 1920 720 {}
N 1920 130 1920 430 {}
N 1920 490 1920 550 {}
N 320 160 1840 160 {}
N 1840 160 1840 460 {}
N 1840 460 1880 460 {}
N 2360 70 2360 0 {}
N 2360 100 2430 100 {}
N 2430 100 2430 0 {}
N 2660 70 2660 0 {}
N 2660 100 2730 100 {}
N 2730 100 2730 0 {}
N 2360 610 2360 720 {}
N 2260 100 2260 580 {}
N 2260 100 2320 100 {}
N 2260 580 2320 580 {}
N 2360 130 2660 130 {}
N 2360 130 2360 430 {}
N 2360 490 2360 550 {}
N 1920 280 2260 280 {}
N 3020 70 3020 0 {}
N 3020 100 3090 100 {}
N 3090 100 3090 0 {}
N 3020 610 3020 720 {}
N 2960 100 2960 580 {}
N 2960 100 2980 100 {}
N 2960 580 2980 580 {}
N 3020 130 3020 550 {}
N 2360 280 2960 280 {}
N 3420 70 3420 0 {}
N 3420 100 3490 100 {}
N 3490 100 3490 0 {}
N 3420 610 3420 720 {}
N 3420 130 3420 550 {}
N 3020 340 3340 340 {}
N 3340 340 3340 580 {}
N 3340 580 3380 580 {}
N 3820 70 3820 0 {}
N 3820 100 3890 100 {}
N 3890 100 3890 0 {}
N 3820 130 3820 430 {}
N 3420 340 3740 340 {}
N 3740 340 3740 460 {}
N 3740 460 3780 460 {}
N 4220 70 4220 0 {}
N 4220 100 4290 100 {}
N 4290 100 4290 0 {}
N 4220 610 4220 720 {}
N 4120 100 4120 580 {}
N 4120 100 4180 100 {}
N 4120 580 4180 580 {}
N 4220 130 4220 430 {}
N 4220 490 4220 550 {}
N 3820 280 4120 280 {}
N 320 990 320 920 {}
N 320 1020 390 1020 {}
N 390 1020 390 920 {}
N 320 1050 320 1520 {}
N 320 1480 2960 1480 {}
N 320 1580 320 1620 {}
N 320 1550 390 1550 {}
N 390 1550 390 1620 {}
N 0 1280 260 1280 {}
N 260 1020 260 1550 {}
N 260 1020 280 1020 {}
N 260 1550 280 1550 {}
N 760 990 760 920 {}
N 760 1020 830 1020 {}
N 830 1020 830 920 {}
N 760 1410 760 1480 {}
N 760 1050 760 1350 {}
N 1200 990 1200 920 {}
N 1200 1020 1270 1020 {}
N 1270 1020 1270 920 {}
N 1200 1580 1200 1620 {}
N 1200 1550 1270 1550 {}
N 1270 1550 1270 1620 {}
N 1200 1050 1200 1230 {}
N 1200 1290 1200 1520 {}
N 760 1260 1160 1260 {}
N 1640 990 1640 920 {}
N 1640 1020 1710 1020 {}
N 1710 1020 1710 920 {}
N 1640 1410 1640 1480 {}
N 1540 1020 1540 1380 {}
N 1540 1020 1600 1020 {}
N 1540 1380 1600 1380 {}
N 1640 1050 1640 1230 {}
N 1640 1290 1640 1350 {}
N 1200 1140 1540 1140 {}
N 2080 990 2080 920 {}
N 2080 1020 2150 1020 {}
N 2150 1020 2150 920 {}
N 2080 1410 2080 1480 {}
N 2080 1050 2080 1350 {}
N 1640 1200 2000 1200 {}
N 2000 1200 2000 1020 {}
N 2000 1020 2040 1020 {}
N 2520 990 2520 920 {}
N 2520 1020 2590 1020 {}
N 2590 1020 2590 920 {}
N 2520 1580 2520 1620 {}
N 2520 1550 2590 1550 {}
N 2590 1550 2590 1620 {}
N 2520 1050 2520 1230 {}
N 2520 1290 2520 1520 {}
N 2080 1260 2480 1260 {}
N 2960 990 2960 920 {}
N 2960 1020 3030 1020 {}
N 3030 1020 3030 920 {}
N 2960 1410 2960 1480 {}
N 2860 1020 2860 1380 {}
N 2860 1020 2920 1020 {}
N 2860 1380 2920 1380 {}
N 2960 1050 2960 1230 {}
N 2960 1290 2960 1350 {}
N 2520 1140 2860 1140 {}
N 3400 990 3400 920 {}
N 3400 1020 3470 1020 {}
N 3470 1020 3470 920 {}
N 3400 1580 3400 1620 {}
N 3400 1550 3470 1550 {}
N 3470 1550 3470 1620 {}
N 2960 1200 3340 1200 {}
N 3340 1020 3340 1550 {}
N 3340 1020 3360 1020 {}
N 3340 1550 3360 1550 {}
N 3400 1050 3400 1520 {}
N 3400 1320 3680 1320 {}
