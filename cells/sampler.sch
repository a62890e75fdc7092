v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampler} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 20 -20 0 1 {name=p1 lab=vdd}
C {iopin.sym} 20 10 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 130 0 0 {name=p3 lab=in_p}
C {ipin.sym} 0 470 0 0 {name=p4 lab=in_n}
C {ipin.sym} 0 300 0 0 {name=p5 lab=sample}
C {ipin.sym} 0 100 0 0 {name=p6 lab=sample_b}
C {opin.sym} 1530 130 0 0 {name=p7 lab=hold_p}
C {opin.sym} 1530 470 0 0 {name=p8 lab=hold_n}
N 320 170 320 130 {}
N 320 130 580 130 {}
N 580 130 580 170 {}
N 320 230 320 270 {}
N 320 270 580 270 {}
N 580 270 580 230 {}
N 0 130 320 130 {}
N 320 200 390 200 {}
N 580 200 510 200 {}
N 280 200 260 200 {}
N 260 200 260 300 {}
N 620 200 660 200 {}
N 660 200 660 100 {}
N 780 170 780 130 {}
N 780 130 1230 130 {}
N 1230 130 1230 170 {}
N 780 230 780 270 {}
N 780 270 1230 270 {}
N 1230 270 1230 230 {}
N 1005 130 1005 270 {}
N 580 270 780 270 {}
N 780 200 850 200 {}
N 1230 200 1160 200 {}
N 740 200 720 200 {}
N 720 200 720 100 {}
N 1270 200 1310 200 {}
N 1310 200 1310 300 {}
N 1230 130 1410 130 {}
N 1410 130 1530 130 {}
N 320 430 320 470 {}
N 320 470 580 470 {}
N 580 470 580 430 {}
N 320 370 320 330 {}
N 320 330 580 330 {}
N 580 330 580 370 {}
N 0 470 320 470 {}
N 320 400 390 400 {}
N 580 400 510 400 {}
N 280 400 260 400 {}
N 260 400 260 300 {}
N 620 400 660 400 {}
N 660 400 660 500 {}
N 780 430 780 470 {}
N 780 470 1230 470 {}
N 1230 470 1230 430 {}
N 780 370 780 330 {}
N 780 330 1230 330 {}
N 1230 330 1230 370 {}
N 1005 470 1005 330 {}
N 580 330 780 330 {}
N 780 400 850 400 {}
N 1230 400 1160 400 {}
N 740 400 720 400 {}
N 720 400 720 500 {}
N 1270 400 1310 400 {}
N 1310 400 1310 300 {}
N 1230 470 1410 470 {}
N 1410 470 1530 470 {}
N 0 100 720 100 {}
N 0 300 1310 300 {}
N 240 500 720 500 {}
N 1410 190 1410 410 {}
C {asap7/nfet.sym} 300 200 0 0 {name=N_switch_p_nfet model=nmos_lvt l=20n nfin=4}
C {asap7/pfet.sym} 600 200 2 0 {name=N_switch_p_pfet model=pmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 300 400 2 1 {name=N_switch_n_nfet model=nmos_lvt l=20n nfin=4}
C {asap7/pfet.sym} 600 400 0 1 {name=N_switch_n_pfet model=pmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 760 200 0 0 {name=N_dummy_p_nfet model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 1250 200 2 0 {name=N_dummy_p_pfet model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 760 400 2 1 {name=N_dummy_n_nfet model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 1250 400 0 1 {name=N_dummy_n_pfet model=pmos_lvt l=20n nfin=2}
C {asap7/cap.sym} 1410 160 0 0 {name=C_hold_p value="\{3f*cscale\}"}
C {asap7/cap.sym} 1410 440 2 0 {name=C_hold_n value="\{3f*cscale\}"}
C {lab_wire.sym} 390 200 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 510 200 2 0 {name=l2 lab=vdd}
C {lab_wire.sym} 850 200 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 1160 200 2 0 {name=l4 lab=vdd}
C {lab_wire.sym} 660 270 0 0 {name=l5 lab=hold_p}
C {lab_wire.sym} 390 400 2 1 {name=l6 lab=vss}
C {lab_wire.sym} 510 400 0 1 {name=l7 lab=vdd}
C {lab_wire.sym} 850 400 2 1 {name=l8 lab=vss}
C {lab_wire.sym} 1160 400 0 1 {name=l9 lab=vdd}
C {lab_wire.sym} 660 330 0 0 {name=l10 lab=hold_n}
C {lab_pin.sym} 240 500 0 0 {name=l11 lab=sample_b}
C {lab_wire.sym} 1410 300 0 1 {name=l12 lab=vss}
T {4 fins: with the pfet, 2.8 kOhm at
mid-rail at ss, four time constants in
the pulse} 330 224 0 0 0.2 0.2 {}
T {4 fins: matches the nfet so the injected
charges cancel} 570 154 0 1 0.2 0.2 {}
T {2 fins: takes back half the channel
charge of the 4-fin nfet} 790 224 0 0 0.2 0.2 {}
T {2 fins: takes back half the channel
charge of the 4-fin pfet} 1220 154 0 1 0.2 0.2 {}
T {3 fF: 2.7 fF at the low spread, kT/C
under 1.5 mV rms at 125 C} 1420 210 0 0 0.2 0.2 {}
T {4 fins: with the pfet, 2.8 kOhm at
mid-rail at ss, four time constants in
the pulse} 330 340 0 0 0.2 0.2 {}
T {4 fins: matches the nfet so the injected
charges cancel} 570 422 0 1 0.2 0.2 {}
T {2 fins: takes back half the channel
charge of the 4-fin nfet} 790 352 0 0 0.2 0.2 {}
T {2 fins: takes back half the channel
charge of the 4-fin pfet} 1220 422 0 1 0.2 0.2 {}
T {3 fF: 2.7 fF at the low spread, kT/C
under 1.5 mV rms at 125 C} 1420 366 0 0 0.2 0.2 {}
T {Sampling switches} 280 50 0 0 0.35 0.35 {}
T {Half-size dummies} 740 50 0 0 0.35 0.35 {}
T {Hold capacitors} 1390 50 0 0 0.35 0.35 {}
