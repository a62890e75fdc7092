v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampler} -300 -400 0 0 0.6 0.6 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=in_n}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=sample}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=sample_b}
C {opin.sym} -300 -180 0 0 {name=p7 lab=hold_p}
C {opin.sym} -300 -160 0 0 {name=p8 lab=hold_n}
T {Sampling switches} 140 5 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 100 0 0 {name=N_switch_p_nfet model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=in_p}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=hold_p}
C {lab_pin.sym} 220 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=sample}
T {4 fins: with the pfet, 2.8 kOhm at
mid-rail at ss, four time constants in
the pulse} 140 148 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 100 0 0 {name=N_switch_p_pfet model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 680 130 0 1 {name=l5 lab=in_p}
C {lab_pin.sym} 680 70 0 1 {name=l6 lab=hold_p}
C {lab_pin.sym} 680 100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=sample_b}
T {4 fins: matches the nfet so the injected
charges cancel} 600 148 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 100 0 0 {name=N_switch_n_nfet model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1140 70 0 1 {name=l9 lab=in_n}
C {lab_pin.sym} 1140 130 0 1 {name=l10 lab=hold_n}
C {lab_pin.sym} 1140 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1100 100 0 0 {name=l12 lab=sample}
T {4 fins: with the pfet, 2.8 kOhm at
mid-rail at ss, four time constants in
the pulse} 1060 148 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 100 0 0 {name=N_switch_n_pfet model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1600 130 0 1 {name=l13 lab=in_n}
C {lab_pin.sym} 1600 70 0 1 {name=l14 lab=hold_n}
C {lab_pin.sym} 1600 100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1560 100 0 0 {name=l16 lab=sample_b}
T {4 fins: matches the nfet so the injected
charges cancel} 1520 148 0 0 0.2 0.2 {}
T {Half-size dummies} 140 235 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 330 0 0 {name=N_dummy_p_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 300 0 1 {name=l17 lab=hold_p}
C {lab_pin.sym} 220 360 0 1 {name=l18 lab=hold_p}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 180 330 0 0 {name=l20 lab=sample_b}
T {2 fins: takes back half the channel
charge of the 4-fin nfet} 140 378 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 330 0 0 {name=N_dummy_p_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 360 0 1 {name=l21 lab=hold_p}
C {lab_pin.sym} 680 300 0 1 {name=l22 lab=hold_p}
C {lab_pin.sym} 680 330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 640 330 0 0 {name=l24 lab=sample}
T {2 fins: takes back half the channel
charge of the 4-fin pfet} 600 378 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 330 0 0 {name=N_dummy_n_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 300 0 1 {name=l25 lab=hold_n}
C {lab_pin.sym} 1140 360 0 1 {name=l26 lab=hold_n}
C {lab_pin.sym} 1140 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1100 330 0 0 {name=l28 lab=sample_b}
T {2 fins: takes back half the channel
charge of the 4-fin nfet} 1060 378 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 330 0 0 {name=N_dummy_n_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1600 360 0 1 {name=l29 lab=hold_n}
C {lab_pin.sym} 1600 300 0 1 {name=l30 lab=hold_n}
C {lab_pin.sym} 1600 330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1560 330 0 0 {name=l32 lab=sample}
T {2 fins: takes back half the channel
charge of the 4-fin pfet} 1520 378 0 0 0.2 0.2 {}
T {Hold capacitors} 140 465 0 0 0.35 0.35 {}
C {asap7/cap.sym} 200 560 0 0 {name=C_hold_p value="\{3f*cscale\}"}
C {lab_pin.sym} 200 530 0 1 {name=l33 lab=hold_p}
C {lab_pin.sym} 200 590 0 1 {name=l34 lab=vss}
T {3 fF: 2.7 fF at the low spread, kT/C
under 1.5 mV rms at 125 C} 140 608 0 0 0.2 0.2 {}
C {asap7/cap.sym} 660 560 0 0 {name=C_hold_n value="\{3f*cscale\}"}
C {lab_pin.sym} 660 530 0 1 {name=l35 lab=hold_n}
C {lab_pin.sym} 660 590 0 1 {name=l36 lab=vss}
T {3 fF: 2.7 fF at the low spread, kT/C
under 1.5 mV rms at 125 C} 600 608 0 0 0.2 0.2 {}
