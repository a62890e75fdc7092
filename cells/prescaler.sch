v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 560 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 300 0 0 {name=p3 lab=en}
C {ipin.sym} 0 60 0 0 {name=p4 lab=clk}
C {opin.sym} 3580 300 0 0 {name=p5 lab=count_clk}
T {gated ground} 80 -100 0 0 0.3 0.3 {}
T {divide by 2} 480 -100 0 0 0.3 0.3 {}
T {divide by 4} 1940 -100 0 0 0.3 0.3 {}
T {output} 3140 -100 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 200 480 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
T {4 fins: every pull-down
returns through it} 310 470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 100 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
T {1 fin: holds the gated
ground high while disabled} 310 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 100 0 0 {name=N3 model=pmos_lvt l=40n nfin=1}
T {40 nm: ratioed} 710 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 340 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
T {3 fins} 710 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 100 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge} 1110 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 240 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
T {4 fins: eval falls
before half dips} 1110 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 340 0 0 {name=N7 model=nmos_lvt l=20n nfin=3}
T {3 fins} 1110 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 100 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1510 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 240 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1510 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 340 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1510 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 100 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
T {1 fin: holds the second
clock high while disabled} 1810 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2060 100 0 0 {name=N12 model=pmos_lvt l=40n nfin=1}
T {40 nm: ratioed} 2170 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2060 340 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
T {3 fins} 2170 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2460 100 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharge} 2570 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2460 240 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
T {2 fins} 2570 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2460 480 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
T {2 fins: on vss, empties
eval while disabled} 2570 470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2860 100 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 2970 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2860 240 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 2970 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2860 340 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 2970 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3260 100 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives the
logic's counter clock} 3370 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3260 480 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
T {2 fins: on vss, so count_clk
rests low while disabled} 3370 470 0 0 0.2 0.2 {}
C {lab_wire.sym} 360 420 0 0 {name=l1 lab=gated_vss}
C {lab_pin.sym} 620 340 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 580 340 0 0 {name=l3 lab=half}
C {lab_wire.sym} 920 240 0 0 {name=l4 lab=half_sense}
C {lab_pin.sym} 1020 340 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1020 240 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1020 270 0 1 {name=l7 lab=half_foot}
C {lab_pin.sym} 980 100 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 980 340 0 0 {name=l9 lab=clk}
C {lab_wire.sym} 1300 170 0 0 {name=l10 lab=half_eval}
C {lab_pin.sym} 1420 340 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1420 240 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1380 240 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 1680 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1420 270 0 1 {name=l15 lab=half_out_foot}
C {lab_pin.sym} 2080 340 0 1 {name=l16 lab=vss}
C {lab_wire.sym} 1980 180 0 0 {name=l17 lab=half}
C {lab_pin.sym} 2040 340 0 0 {name=l18 lab=quarter}
C {lab_wire.sym} 2380 240 0 0 {name=l19 lab=quarter_sense}
C {lab_pin.sym} 2480 240 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2480 270 0 1 {name=l21 lab=quarter_foot}
C {lab_pin.sym} 2440 100 0 0 {name=l22 lab=half}
C {lab_pin.sym} 2440 480 0 0 {name=l23 lab=half}
C {lab_wire.sym} 2760 170 0 0 {name=l24 lab=quarter_eval}
C {lab_pin.sym} 2880 340 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 2880 240 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2840 240 0 0 {name=l27 lab=half}
C {lab_pin.sym} 2880 270 0 1 {name=l28 lab=quarter_out_foot}
C {lab_wire.sym} 3200 180 0 0 {name=l29 lab=quarter}
N 0 0 3350 0 {}
N 0 560 3350 560 {}
N 220 70 220 0 {}
N 220 100 290 100 {}
N 290 100 290 0 {}
N 220 130 220 450 {}
N 220 420 2880 420 {}
N 220 510 220 560 {}
N 220 480 290 480 {}
N 290 480 290 560 {}
N 0 300 160 300 {}
N 160 100 160 480 {}
N 160 100 180 100 {}
N 160 480 180 480 {}
N 620 70 620 0 {}
N 620 100 690 100 {}
N 690 100 690 0 {}
N 620 370 620 420 {}
N 620 130 620 310 {}
N 0 60 540 60 {}
N 540 60 540 100 {}
N 540 100 580 100 {}
N 620 240 980 240 {}
N 1020 70 1020 0 {}
N 1020 100 1090 100 {}
N 1090 100 1090 0 {}
N 1020 370 1020 420 {}
N 1020 130 1020 210 {}
N 1020 270 1020 310 {}
N 1020 170 1320 170 {}
N 1420 70 1420 0 {}
N 1420 100 1490 100 {}
N 1490 100 1490 0 {}
N 1720 70 1720 0 {}
N 1720 100 1790 100 {}
N 1790 100 1790 0 {}
N 1420 370 1420 420 {}
N 1320 100 1320 340 {}
N 1320 100 1380 100 {}
N 1320 340 1380 340 {}
N 1420 130 1720 130 {}
N 1420 130 1420 210 {}
N 1420 270 1420 310 {}
N 1420 180 2000 180 {}
N 2000 180 2000 100 {}
N 2080 70 2080 0 {}
N 2080 100 2150 100 {}
N 2150 100 2150 0 {}
N 2080 370 2080 420 {}
N 2080 130 2080 310 {}
N 2000 100 2040 100 {}
N 2080 240 2440 240 {}
N 2480 70 2480 0 {}
N 2480 100 2550 100 {}
N 2550 100 2550 0 {}
N 2480 130 2480 210 {}
N 2480 270 2480 450 {}
N 2480 510 2480 560 {}
N 2480 480 2550 480 {}
N 2550 480 2550 560 {}
N 2480 170 2780 170 {}
N 2880 70 2880 0 {}
N 2880 100 2950 100 {}
N 2950 100 2950 0 {}
N 2880 370 2880 420 {}
N 2780 100 2780 340 {}
N 2780 100 2840 100 {}
N 2780 340 2840 340 {}
N 2880 130 2880 210 {}
N 2880 270 2880 310 {}
N 3280 70 3280 0 {}
N 3280 100 3350 100 {}
N 3350 100 3350 0 {}
N 3280 510 3280 560 {}
N 3280 480 3350 480 {}
N 3350 480 3350 560 {}
N 2880 180 3220 180 {}
N 3220 100 3220 480 {}
N 3220 100 3240 100 {}
N 3220 480 3240 480 {}
N 3280 130 3280 450 {}
N 3280 300 3580 300 {}
