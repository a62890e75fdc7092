v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 480 0 1 {name=p2 lab=vss}
C {ipin.sym} -560 150 0 0 {name=p3 lab=en}
C {ipin.sym} -560 240 0 0 {name=p4 lab=in_p}
C {ipin.sym} -560 330 0 0 {name=p5 lab=in_n}
C {opin.sym} 620 200 0 0 {name=p6 lab=out_p}
C {opin.sym} 620 280 0 0 {name=p7 lab=out_n}
C {opin.sym} 620 720 0 0 {name=p8 lab=tap}
C {ipin.sym} -560 400 0 0 {name=p9 lab=starve_n}
C {ipin.sym} -560 80 0 0 {name=p10 lab=starve_p}
C {ipin.sym} -560 1020 0 0 {name=p11 lab=band0}
C {ipin.sym} -560 1060 0 0 {name=p12 lab=band1}
C {ipin.sym} -560 1100 0 0 {name=p13 lab=band2}
C {ipin.sym} -560 1140 0 0 {name=p14 lab=band3}
C {ipin.sym} -560 1180 0 0 {name=p15 lab=band4}
C {asap7/pfet.sym} -280 80 0 0 {name=N1 model=pmos_lvt l=40n nfin=520}
C {asap7/pfet.sym} -280 180 0 0 {name=N2 model=pmos_lvt l=40n nfin=450}
C {asap7/nfet.sym} -280 300 0 0 {name=N3 model=nmos_lvt l=40n nfin=360}
C {asap7/nfet.sym} -280 400 0 0 {name=N4 model=nmos_lvt l=40n nfin=520}
C {asap7/pfet.sym} 280 80 0 1 {name=N5 model=pmos_lvt l=40n nfin=520}
C {asap7/pfet.sym} 280 180 0 1 {name=N6 model=pmos_lvt l=40n nfin=450}
C {asap7/nfet.sym} 280 300 0 1 {name=N7 model=nmos_lvt l=40n nfin=360}
C {asap7/nfet.sym} 280 400 0 1 {name=N8 model=nmos_lvt l=40n nfin=520}
C {asap7/pfet.sym} -80 180 0 1 {name=N9 model=pmos_lvt l=40n nfin=40}
C {asap7/nfet.sym} -80 300 0 1 {name=N10 model=nmos_lvt l=40n nfin=30}
C {asap7/pfet.sym} 80 180 0 0 {name=N11 model=pmos_lvt l=40n nfin=40}
C {asap7/nfet.sym} 80 300 0 0 {name=N12 model=nmos_lvt l=40n nfin=30}
C {asap7/pfet.sym} -120 660 0 1 {name=N13 model=pmos_lvt l=20n nfin=40}
C {asap7/pfet.sym} 120 660 0 0 {name=N14 model=pmos_lvt l=20n nfin=40}
C {asap7/pfet.sym} 400 660 0 0 {name=N15 model=pmos_lvt l=20n nfin=3}
C {asap7/nfet.sym} 400 780 0 0 {name=N16 model=nmos_lvt l=20n nfin=3}
C {asap7/pfet.sym} -380 660 0 1 {name=N17 model=pmos_lvt l=20n nfin=3}
C {asap7/nfet.sym} -380 780 0 1 {name=N18 model=nmos_lvt l=20n nfin=3}
C {asap7/cap.sym} -250 780 0 1 {name=C1 value="\{8.4f*cscale\}"}
C {asap7/cap.sym} 250 780 0 0 {name=C2 value="\{8.4f*cscale\}"}
C {asap7/cap.sym} -345 1140 2 1 {name=C3 value="\{3.45f*cscale\}"}
C {asap7/pfet.sym} -365 1040 0 0 {name=N19 model=pmos_lvt l=20n nfin=12}
C {asap7/cap.sym} -345 1500 2 1 {name=C4 value="\{3.45f*cscale\}"}
C {asap7/pfet.sym} -365 1400 0 0 {name=N20 model=pmos_lvt l=20n nfin=12}
C {asap7/cap.sym} -160 1140 2 1 {name=C5 value="\{6.9f*cscale\}"}
C {asap7/pfet.sym} -180 1040 0 0 {name=N21 model=pmos_lvt l=20n nfin=24}
C {asap7/cap.sym} -160 1500 2 1 {name=C6 value="\{6.9f*cscale\}"}
C {asap7/pfet.sym} -180 1400 0 0 {name=N22 model=pmos_lvt l=20n nfin=24}
C {asap7/cap.sym} 25 1140 2 1 {name=C7 value="\{13.8f*cscale\}"}
C {asap7/pfet.sym} 5 1040 0 0 {name=N23 model=pmos_lvt l=20n nfin=48}
C {asap7/cap.sym} 25 1500 2 1 {name=C8 value="\{13.8f*cscale\}"}
C {asap7/pfet.sym} 5 1400 0 0 {name=N24 model=pmos_lvt l=20n nfin=48}
C {asap7/cap.sym} 210 1140 2 1 {name=C9 value="\{27.6f*cscale\}"}
C {asap7/pfet.sym} 190 1040 0 0 {name=N25 model=pmos_lvt l=20n nfin=96}
C {asap7/cap.sym} 210 1500 2 1 {name=C10 value="\{27.6f*cscale\}"}
C {asap7/pfet.sym} 190 1400 0 0 {name=N26 model=pmos_lvt l=20n nfin=96}
C {asap7/cap.sym} 395 1140 2 1 {name=C11 value="\{55.2f*cscale\}"}
C {asap7/pfet.sym} 375 1040 0 0 {name=N27 model=pmos_lvt l=20n nfin=192}
C {asap7/cap.sym} 395 1500 2 1 {name=C12 value="\{55.2f*cscale\}"}
C {asap7/pfet.sym} 375 1400 0 0 {name=N28 model=pmos_lvt l=20n nfin=192}
N -560 150 -520 150 {}
N -560 330 -520 330 {}
N -560 1020 -530 1020 {}
N -560 1060 -530 1060 {}
N -560 1100 -530 1100 {}
N -560 1140 -530 1140 {}
N -560 1180 -530 1180 {}
N 580 200 620 200 {}
N 580 280 620 280 {}
N -560 0 260 0 {}
N -560 480 260 480 {}
N -260 50 -260 0 {}
N -260 110 -260 150 {}
N -260 210 -260 270 {}
N -260 330 -260 370 {}
N -260 430 -260 480 {}
N -260 80 -180 80 {}
N -260 180 -180 180 {}
N -180 180 -180 0 {}
N -260 300 -180 300 {}
N -260 400 -180 400 {}
N -180 300 -180 480 {}
N -300 180 -300 240 {}
N -300 240 -300 300 {}
N -560 80 -300 80 {}
N -560 240 -300 240 {}
N -560 400 -300 400 {}
N 260 50 260 0 {}
N 260 110 260 150 {}
N 260 210 260 270 {}
N 260 330 260 370 {}
N 260 430 260 480 {}
N 260 80 180 80 {}
N 260 180 180 180 {}
N 180 180 180 0 {}
N 260 300 180 300 {}
N 260 400 180 400 {}
N 180 300 180 480 {}
N 300 180 300 240 {}
N 300 240 300 300 {}
N 300 80 340 80 {}
N 300 240 340 240 {}
N 300 400 340 400 {}
N -100 150 -100 0 {}
N -100 330 -100 480 {}
N -100 210 -100 270 {}
N -100 180 -180 180 {}
N -100 300 -180 300 {}
N -60 180 -60 300 {}
N 100 150 100 0 {}
N 100 330 100 480 {}
N 100 210 100 270 {}
N 100 180 180 180 {}
N 100 300 180 300 {}
N 60 180 60 300 {}
N -260 230 -100 230 {}
N -100 230 60 230 {}
N 260 250 100 250 {}
N 100 250 -60 250 {}
N -500 580 480 580 {}
N -500 860 480 860 {}
N -140 630 -140 580 {}
N -140 660 -200 660 {}
N -200 660 -200 580 {}
N -140 690 -140 720 {}
N 140 630 140 580 {}
N 140 660 200 660 {}
N 200 660 200 580 {}
N 140 690 140 720 {}
N -100 660 -80 660 {}
N 100 660 100 580 {}
N -250 750 -250 720 {}
N -250 810 -250 860 {}
N 250 750 250 720 {}
N 250 810 250 860 {}
N -400 630 -400 580 {}
N -400 810 -400 860 {}
N -400 660 -460 660 {}
N -460 660 -460 580 {}
N -400 780 -460 780 {}
N -460 780 -460 860 {}
N -400 690 -400 750 {}
N -360 660 -360 780 {}
N 420 630 420 580 {}
N 420 810 420 860 {}
N 420 660 480 660 {}
N 480 660 480 580 {}
N 420 780 480 780 {}
N 480 780 480 860 {}
N 420 690 420 750 {}
N 380 660 380 780 {}
N -70 720 -360 720 {}
N 70 720 380 720 {}
N 420 720 620 720 {}
N -420 960 445 960 {}
N -420 1220 395 1220 {}
N -345 1010 -345 960 {}
N -345 1040 -295 1040 {}
N -295 1040 -295 960 {}
N -385 1040 -405 1040 {}
N -345 1070 -345 1110 {}
N -345 1170 -345 1220 {}
N -160 1010 -160 960 {}
N -160 1040 -110 1040 {}
N -110 1040 -110 960 {}
N -200 1040 -220 1040 {}
N -160 1070 -160 1110 {}
N -160 1170 -160 1220 {}
N 25 1010 25 960 {}
N 25 1040 75 1040 {}
N 75 1040 75 960 {}
N -15 1040 -35 1040 {}
N 25 1070 25 1110 {}
N 25 1170 25 1220 {}
N 210 1010 210 960 {}
N 210 1040 260 1040 {}
N 260 1040 260 960 {}
N 170 1040 150 1040 {}
N 210 1070 210 1110 {}
N 210 1170 210 1220 {}
N 395 1010 395 960 {}
N 395 1040 445 1040 {}
N 445 1040 445 960 {}
N 355 1040 335 1040 {}
N 395 1070 395 1110 {}
N 395 1170 395 1220 {}
N -420 1320 445 1320 {}
N -420 1580 395 1580 {}
N -345 1370 -345 1320 {}
N -345 1400 -295 1400 {}
N -295 1400 -295 1320 {}
N -385 1400 -405 1400 {}
N -345 1430 -345 1470 {}
N -345 1530 -345 1580 {}
N -160 1370 -160 1320 {}
N -160 1400 -110 1400 {}
N -110 1400 -110 1320 {}
N -200 1400 -220 1400 {}
N -160 1430 -160 1470 {}
N -160 1530 -160 1580 {}
N 25 1370 25 1320 {}
N 25 1400 75 1400 {}
N 75 1400 75 1320 {}
N -15 1400 -35 1400 {}
N 25 1430 25 1470 {}
N 25 1530 25 1580 {}
N 210 1370 210 1320 {}
N 210 1400 260 1400 {}
N 260 1400 260 1320 {}
N 170 1400 150 1400 {}
N 210 1430 210 1470 {}
N 210 1530 210 1580 {}
N 395 1370 395 1320 {}
N 395 1400 445 1400 {}
N 445 1400 445 1320 {}
N 355 1400 335 1400 {}
N 395 1430 395 1470 {}
N 395 1530 395 1580 {}
C {lab_pin.sym} -520 150 0 1 {name=l1 lab=en}
C {lab_pin.sym} -520 330 0 1 {name=l2 lab=in_n}
C {lab_pin.sym} -530 1020 0 1 {name=l3 lab=band0}
C {lab_pin.sym} -530 1060 0 1 {name=l4 lab=band1}
C {lab_pin.sym} -530 1100 0 1 {name=l5 lab=band2}
C {lab_pin.sym} -530 1140 0 1 {name=l6 lab=band3}
C {lab_pin.sym} -530 1180 0 1 {name=l7 lab=band4}
C {lab_pin.sym} 580 200 0 0 {name=l8 lab=out_p}
C {lab_pin.sym} 580 280 0 0 {name=l9 lab=out_n}
C {lab_wire.sym} -260 130 0 0 {name=l10 lab=rail_pp}
C {lab_wire.sym} -260 350 0 0 {name=l11 lab=rail_np}
C {lab_wire.sym} 260 130 0 1 {name=l12 lab=rail_pn}
C {lab_wire.sym} 260 350 0 1 {name=l13 lab=rail_nn}
C {lab_pin.sym} 340 80 0 1 {name=l14 lab=starve_p}
C {lab_pin.sym} 340 240 0 1 {name=l15 lab=in_n}
C {lab_pin.sym} 340 400 0 1 {name=l16 lab=starve_n}
C {lab_wire.sym} -200 230 0 0 {name=l17 lab=out_p}
C {lab_wire.sym} 200 250 0 1 {name=l18 lab=out_n}
C {lab_pin.sym} -500 580 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -500 860 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -80 660 0 1 {name=l21 lab=en}
C {lab_pin.sym} -70 720 0 1 {name=l22 lab=out_p}
C {lab_pin.sym} 70 720 0 0 {name=l23 lab=out_n}
C {lab_wire.sym} -400 740 0 0 {name=l24 lab=tap_dummy}
C {lab_pin.sym} -420 960 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -420 1220 0 0 {name=l26 lab=out_p}
C {lab_pin.sym} -405 1040 0 0 {name=l27 lab=band0}
C {lab_wire.sym} -345 1095 0 0 {name=l28 lab=bank0_p}
C {lab_pin.sym} -220 1040 0 0 {name=l29 lab=band1}
C {lab_wire.sym} -160 1095 0 0 {name=l30 lab=bank1_p}
C {lab_pin.sym} -35 1040 0 0 {name=l31 lab=band2}
C {lab_wire.sym} 25 1095 0 0 {name=l32 lab=bank2_p}
C {lab_pin.sym} 150 1040 0 0 {name=l33 lab=band3}
C {lab_wire.sym} 210 1095 0 0 {name=l34 lab=bank3_p}
C {lab_pin.sym} 335 1040 0 0 {name=l35 lab=band4}
C {lab_wire.sym} 395 1095 0 0 {name=l36 lab=bank4_p}
C {lab_pin.sym} -420 1320 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -420 1580 0 0 {name=l38 lab=out_n}
C {lab_pin.sym} -405 1400 0 0 {name=l39 lab=band0}
C {lab_wire.sym} -345 1455 0 0 {name=l40 lab=bank0_n}
C {lab_pin.sym} -220 1400 0 0 {name=l41 lab=band1}
C {lab_wire.sym} -160 1455 0 0 {name=l42 lab=bank1_n}
C {lab_pin.sym} -35 1400 0 0 {name=l43 lab=band2}
C {lab_wire.sym} 25 1455 0 0 {name=l44 lab=bank2_n}
C {lab_pin.sym} 150 1400 0 0 {name=l45 lab=band3}
C {lab_wire.sym} 210 1455 0 0 {name=l46 lab=bank3_n}
C {lab_pin.sym} 335 1400 0 0 {name=l47 lab=band4}
C {lab_wire.sym} 395 1455 0 0 {name=l48 lab=bank4_n}
T {stage core} -520 -60 0 0 0.3 0.3 {}
T {520 fins: 40 times
the control diode} -315 92 0 1 0.2 0.2 {}
T {450 fins: stronger
than its starve
current at ss} -315 158 0 1 0.2 0.2 {}
T {360 fins: stronger
than its starve
current at ss} -315 284 0 1 0.2 0.2 {}
T {520 fins: 40 times
the control diode} -315 366 0 1 0.2 0.2 {}
T {520 fins: 40 times
the control diode} 315 92 0 0 0.2 0.2 {}
T {450 fins: stronger
than its starve
current at ss} 315 158 0 0 0.2 0.2 {}
T {360 fins: stronger
than its starve
current at ss} 315 284 0 0 0.2 0.2 {}
T {520 fins: 40 times
the control diode} 315 366 0 0 0.2 0.2 {}
T {keeper: a twelfth
of the drive} -50 120 0 0 0.2 0.2 {}
T {keeper: a twelfth
of the drive} -50 345 0 0 0.2 0.2 {}
T {enable, tap and fixed load} -520 540 0 0 0.3 0.3 {}
T {40 fins: overpowers
the 30-fin keeper
while disabled} -210 610 0 1 0.2 0.2 {}
T {always off: matches
the load of N13} 210 610 0 0 0.2 0.2 {}
T {fixed load:
places band 31} -265 798 0 1 0.2 0.2 {}
T {fixed load:
places band 31} 265 798 0 0 0.2 0.2 {}
T {dummy: matches
the tap load
on out_p} -470 610 0 1 0.2 0.2 {}
T {dummy: matches
the tap load
on out_p} -470 800 0 1 0.2 0.2 {}
T {3 fins: drives
three clock
inputs} 490 610 0 0 0.2 0.2 {}
T {3 fins: drives
three clock
inputs} 490 800 0 0 0.2 0.2 {}
T {capacitor bank on out_p} -520 920 0 0 0.3 0.3 {}
T {bit 0: 1 unit
of 3.45 fF} -330 1157 0 0 0.2 0.2 {}
T {bit 1: 2 units
of 3.45 fF} -145 1157 0 0 0.2 0.2 {}
T {bit 2: 4 units
of 3.45 fF} 40 1157 0 0 0.2 0.2 {}
T {bit 3: 8 units
of 3.45 fF} 225 1157 0 0 0.2 0.2 {}
T {bit 4: 16 units
of 3.45 fF} 410 1157 0 0 0.2 0.2 {}
T {12 fins a unit: switch time constant well under an edge} -220 920 0 0 0.2 0.2 {}
T {capacitor bank on out_n} -520 1280 0 0 0.3 0.3 {}
T {bit 0: 1 unit
of 3.45 fF} -330 1517 0 0 0.2 0.2 {}
T {bit 1: 2 units
of 3.45 fF} -145 1517 0 0 0.2 0.2 {}
T {bit 2: 4 units
of 3.45 fF} 40 1517 0 0 0.2 0.2 {}
T {bit 3: 8 units
of 3.45 fF} 225 1517 0 0 0.2 0.2 {}
T {bit 4: 16 units
of 3.45 fF} 410 1517 0 0 0.2 0.2 {}
T {12 fins a unit: switch time constant well under an edge} -220 1280 0 0 0.2 0.2 {}
