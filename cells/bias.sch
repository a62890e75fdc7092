v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=en}
C {opin.sym} 0 -220 0 0 {name=p4 lab=bias_n}
C {opin.sym} 0 -200 0 0 {name=p5 lab=bias_p}
C {asap7/pfet.sym} 200 120 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 150 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} 180 120 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 120 0 1 {name=l4 lab=vdd}
T {1 fin: enable inverter} 160 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 120 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 90 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 700 120 0 0 {name=l6 lab=en}
C {lab_pin.sym} 740 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 740 120 0 1 {name=l8 lab=vss}
T {1 fin: enable inverter} 680 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 120 0 0 {name=N3 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1260 90 0 1 {name=l9 lab=bias_n}
C {lab_pin.sym} 1220 120 0 0 {name=l10 lab=bias_n}
C {lab_pin.sym} 1260 150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1260 120 0 1 {name=l12 lab=vss}
T {unit nmos: 10 uA defines bias_n} 1200 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 120 0 0 {name=N4 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1780 90 0 1 {name=l13 lab=bias_p}
C {lab_pin.sym} 1740 120 0 0 {name=l14 lab=bias_n}
C {lab_pin.sym} 1780 150 0 1 {name=l15 lab=degen}
C {lab_pin.sym} 1780 120 0 1 {name=l16 lab=vss}
T {4 units: beta multiplier ratio K = 4} 1720 170 0 0 0.2 0.2 {}
C {asap7/res.sym} 200 320 0 0 {name=R1 value="\{7.3k*rscale\}"}
C {lab_pin.sym} 200 290 0 1 {name=l17 lab=degen}
C {lab_pin.sym} 200 350 0 1 {name=l18 lab=vss}
T {sets 10 uA in the unit devices at tt} 160 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 320 0 0 {name=N5 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 740 350 0 1 {name=l19 lab=bias_n}
C {lab_pin.sym} 700 320 0 0 {name=l20 lab=bias_p}
C {lab_pin.sym} 740 290 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 740 320 0 1 {name=l22 lab=vdd}
T {unit pmos: copies the right branch} 680 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 320 0 0 {name=N6 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1260 350 0 1 {name=l23 lab=bias_p}
C {lab_pin.sym} 1220 320 0 0 {name=l24 lab=bias_p}
C {lab_pin.sym} 1260 290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1260 320 0 1 {name=l26 lab=vdd}
T {unit pmos: 10 uA defines bias_p} 1200 370 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 320 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 290 0 1 {name=l27 lab=bias_n}
C {lab_pin.sym} 1740 320 0 0 {name=l28 lab=en_b}
C {lab_pin.sym} 1780 350 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1780 320 0 1 {name=l30 lab=vss}
T {holds bias_n at vss while disabled} 1720 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 520 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 550 0 1 {name=l31 lab=bias_p}
C {lab_pin.sym} 180 520 0 0 {name=l32 lab=en}
C {lab_pin.sym} 220 490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 520 0 1 {name=l34 lab=vdd}
T {holds bias_p at vdd while disabled} 160 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 520 0 0 {name=N9 model=pmos_lvt l=100n nfin=1}
C {lab_pin.sym} 740 550 0 1 {name=l35 lab=start_top}
C {lab_pin.sym} 700 520 0 0 {name=l36 lab=en_b}
C {lab_pin.sym} 740 490 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 740 520 0 1 {name=l38 lab=vdd}
T {long: weak start-up pull-up, off while disabled} 680 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 520 0 0 {name=N10 model=pmos_lvt l=100n nfin=1}
C {lab_pin.sym} 1260 550 0 1 {name=l39 lab=start}
C {lab_pin.sym} 1220 520 0 0 {name=l40 lab=bias_n}
C {lab_pin.sym} 1260 490 0 1 {name=l41 lab=start_top}
C {lab_pin.sym} 1260 520 0 1 {name=l42 lab=vdd}
T {long: pull-up fades as bias_n rises} 1200 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 520 0 0 {name=N11 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1780 490 0 1 {name=l43 lab=start}
C {lab_pin.sym} 1740 520 0 0 {name=l44 lab=bias_n}
C {lab_pin.sym} 1780 550 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1780 520 0 1 {name=l46 lab=vss}
T {unit size: pulls start low once the core runs} 1720 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 720 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 690 0 1 {name=l47 lab=start}
C {lab_pin.sym} 180 720 0 0 {name=l48 lab=en_b}
C {lab_pin.sym} 220 750 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 220 720 0 1 {name=l50 lab=vss}
T {holds start low while disabled} 160 770 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 720 0 0 {name=N13 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 740 690 0 1 {name=l51 lab=bias_p}
C {lab_pin.sym} 700 720 0 0 {name=l52 lab=start}
C {lab_pin.sym} 740 750 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 740 720 0 1 {name=l54 lab=vss}
T {1 fin: kicks the core out of zero current} 680 770 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1240 720 0 0 {name=C1 value="\{50f*cscale\}"}
C {lab_pin.sym} 1240 690 0 1 {name=l55 lab=bias_n}
C {lab_pin.sym} 1240 750 0 1 {name=l56 lab=vss}
T {filters core noise on bias_n} 1200 770 0 0 0.2 0.2 {}
