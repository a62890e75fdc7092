v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=en}
C {ipin.sym} 0 -300 0 0 {name=p4 lab=vctrl}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=bias_n}
C {opin.sym} 0 -260 0 0 {name=p6 lab=starve_n}
C {opin.sym} 0 -240 0 0 {name=p7 lab=starve_p}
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
C {asap7/nfet.sym} 1240 120 0 0 {name=N3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1260 90 0 1 {name=l9 lab=starve_p}
C {lab_pin.sym} 1220 120 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1260 150 0 1 {name=l11 lab=sink}
C {lab_pin.sym} 1260 120 0 1 {name=l12 lab=vss}
T {8 fins: small drop in series with the sinks} 1200 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 120 0 0 {name=N4 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 1780 90 0 1 {name=l13 lab=sink}
C {lab_pin.sym} 1740 120 0 0 {name=l14 lab=bias_n}
C {lab_pin.sym} 1780 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1780 120 0 1 {name=l16 lab=vss}
T {3 units: fixed share, 30 uA, rises with temperature} 1720 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 320 0 0 {name=N5 model=nmos_lvt l=200n nfin=3}
C {lab_pin.sym} 220 290 0 1 {name=l17 lab=sink}
C {lab_pin.sym} 180 320 0 0 {name=l18 lab=en}
C {lab_pin.sym} 220 350 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l20 lab=vss}
T {gate at vdd: CTAT share, 28 uA at tt, cancels the drift} 160 370 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 320 0 0 {name=N6 model=nmos_lvt l=450n nfin=2}
C {lab_pin.sym} 740 290 0 1 {name=l21 lab=sink}
C {lab_pin.sym} 700 320 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 740 350 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 740 320 0 1 {name=l24 lab=vss}
T {control share, grows with vctrl} 680 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1240 320 0 0 {name=N7 model=pmos_lvt l=450n nfin=3}
C {lab_pin.sym} 1260 350 0 1 {name=l25 lab=starve_p}
C {lab_pin.sym} 1220 320 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 1260 290 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1260 320 0 1 {name=l28 lab=vdd}
T {control share, shrinks with vctrl; 3:2 to N6 keeps the sum linear} 1200 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1760 320 0 0 {name=N8 model=pmos_lvt l=40n nfin=13}
C {lab_pin.sym} 1780 350 0 1 {name=l29 lab=starve_p}
C {lab_pin.sym} 1740 320 0 0 {name=l30 lab=starve_p}
C {lab_pin.sym} 1780 290 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1780 320 0 1 {name=l32 lab=vdd}
T {diode: 1/40 of the pmos starve devices} 1720 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 520 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 550 0 1 {name=l33 lab=starve_p}
C {lab_pin.sym} 180 520 0 0 {name=l34 lab=en}
C {lab_pin.sym} 220 490 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 520 0 1 {name=l36 lab=vdd}
T {stops the ring while disabled} 160 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 520 0 0 {name=N10 model=pmos_lvt l=40n nfin=13}
C {lab_pin.sym} 740 550 0 1 {name=l37 lab=starve_n}
C {lab_pin.sym} 700 520 0 0 {name=l38 lab=starve_p}
C {lab_pin.sym} 740 490 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 740 520 0 1 {name=l40 lab=vdd}
T {copies the reference current to the nmos side} 680 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1240 520 0 0 {name=N11 model=nmos_lvt l=40n nfin=13}
C {lab_pin.sym} 1260 490 0 1 {name=l41 lab=starve_n}
C {lab_pin.sym} 1220 520 0 0 {name=l42 lab=starve_n}
C {lab_pin.sym} 1260 550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1260 520 0 1 {name=l44 lab=vss}
T {diode: 1/40 of the nmos starve devices} 1200 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1760 520 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 490 0 1 {name=l45 lab=starve_n}
C {lab_pin.sym} 1740 520 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 1780 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1780 520 0 1 {name=l48 lab=vss}
T {stops the ring while disabled} 1720 570 0 0 0.2 0.2 {}
C {asap7/cap.sym} 200 720 0 0 {name=C1 value="\{100f*cscale\}"}
C {lab_pin.sym} 200 690 0 1 {name=l49 lab=starve_n}
C {lab_pin.sym} 200 750 0 1 {name=l50 lab=vss}
T {holds starve_n against ring kickback} 160 770 0 0 0.2 0.2 {}
C {asap7/cap.sym} 720 720 0 0 {name=C2 value="\{100f*cscale\}"}
C {lab_pin.sym} 720 690 0 1 {name=l51 lab=starve_p}
C {lab_pin.sym} 720 750 0 1 {name=l52 lab=vdd}
T {holds starve_p against ring kickback} 680 770 0 0 0.2 0.2 {}
