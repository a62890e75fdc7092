v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 440 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 220 0 0 {name=p3 lab=en}
C {ipin.sym} -200 130 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -200 310 0 0 {name=p5 lab=bias_n}
C {opin.sym} 2220 220 0 0 {name=p6 lab=starve_n}
C {opin.sym} 2220 150 0 0 {name=p7 lab=starve_p}
C {asap7/pfet.sym} -20 80 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} -20 360 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1160 220 0 0 {name=N3 model=nmos_lvt l=20n nfin=8}
C {asap7/nfet.sym} 940 360 0 0 {name=N4 model=nmos_lvt l=40n nfin=6}
C {asap7/nfet.sym} 280 360 0 0 {name=N5 model=nmos_lvt l=200n nfin=3}
C {asap7/nfet.sym} 620 360 0 0 {name=N6 model=nmos_lvt l=450n nfin=2}
C {asap7/pfet.sym} 620 80 0 0 {name=N7 model=pmos_lvt l=450n nfin=3}
C {asap7/pfet.sym} 1400 80 0 1 {name=N8 model=pmos_lvt l=40n nfin=13}
C {asap7/pfet.sym} 280 80 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 1560 80 0 0 {name=N10 model=pmos_lvt l=40n nfin=13}
C {asap7/nfet.sym} 1560 360 0 0 {name=N11 model=nmos_lvt l=40n nfin=13}
C {asap7/nfet.sym} 1980 360 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {asap7/cap.sym} 1780 360 0 0 {name=C1 value="\{100f*cscale\}"}
C {asap7/cap.sym} 960 80 2 0 {name=C2 value="\{100f*cscale\}"}
N -200 0 1640 0 {}
N -200 440 2060 440 {}
N -200 130 -160 130 {}
N -200 310 -160 310 {}
N 0 50 0 0 {}
N 0 80 60 80 {}
N 60 80 60 0 {}
N 0 390 0 440 {}
N 0 360 60 360 {}
N 60 360 60 440 {}
N -40 80 -40 220 {}
N -40 220 -40 360 {}
N -200 220 -40 220 {}
N 0 110 0 330 {}
N 300 50 300 0 {}
N 300 80 360 80 {}
N 360 80 360 0 {}
N 300 390 300 440 {}
N 300 360 360 360 {}
N 360 360 360 440 {}
N 260 80 260 220 {}
N 260 220 260 360 {}
N 260 220 240 220 {}
N 300 110 300 150 {}
N 300 330 300 290 {}
N 640 50 640 0 {}
N 640 80 700 80 {}
N 700 80 700 0 {}
N 640 390 640 440 {}
N 640 360 700 360 {}
N 700 360 700 440 {}
N 600 80 580 80 {}
N 600 360 580 360 {}
N 640 110 640 150 {}
N 640 330 640 290 {}
N 960 50 960 0 {}
N 960 110 960 150 {}
N 960 390 960 440 {}
N 960 360 1020 360 {}
N 1020 360 1020 440 {}
N 920 360 900 360 {}
N 960 330 960 290 {}
N 1180 190 1180 150 {}
N 1180 250 1180 290 {}
N 1180 220 1240 220 {}
N 1240 220 1240 440 {}
N 1140 220 1120 220 {}
N 300 290 640 290 {}
N 640 290 960 290 {}
N 960 290 1180 290 {}
N 1380 50 1380 0 {}
N 1380 80 1320 80 {}
N 1320 80 1320 0 {}
N 1380 110 1380 150 {}
N 300 150 640 150 {}
N 640 150 960 150 {}
N 960 150 1180 150 {}
N 1180 150 1380 150 {}
N 1580 50 1580 0 {}
N 1580 80 1640 80 {}
N 1640 80 1640 0 {}
N 1580 390 1580 440 {}
N 1580 360 1640 360 {}
N 1640 360 1640 440 {}
N 1420 80 1540 80 {}
N 1440 80 1440 130 {}
N 1440 130 1380 130 {}
N 1580 110 1580 330 {}
N 1540 360 1540 300 {}
N 1540 300 1580 300 {}
N 1780 390 1780 440 {}
N 1780 330 1780 220 {}
N 2000 390 2000 440 {}
N 2000 360 2060 360 {}
N 2060 360 2060 440 {}
N 1960 360 1940 360 {}
N 2000 330 2000 220 {}
N 1580 220 1780 220 {}
N 1780 220 2000 220 {}
N 2000 220 2220 220 {}
N 2160 150 2220 150 {}
C {lab_pin.sym} -160 130 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} -160 310 0 1 {name=l2 lab=bias_n}
C {lab_wire.sym} 0 200 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 240 220 0 0 {name=l4 lab=en}
C {lab_pin.sym} 580 80 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 580 360 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 900 360 0 0 {name=l7 lab=bias_n}
C {lab_pin.sym} 1120 220 0 0 {name=l8 lab=en}
C {lab_wire.sym} 460 150 0 0 {name=l9 lab=starve_p}
C {lab_wire.sym} 460 290 0 0 {name=l10 lab=sink}
C {lab_pin.sym} 1940 360 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 2160 150 0 0 {name=l12 lab=starve_p}
T {1 fin: enable inverter} 70 50 0 0 0.2 0.2 {}
T {1 fin: enable inverter} 70 380 0 0 0.2 0.2 {}
T {stops the ring
while disabled} 370 50 0 0 0.2 0.2 {}
T {gate at vdd: CTAT
share, 28 uA at
tt, cancels the
drift} 370 370 0 0 0.2 0.2 {}
T {control share,
shrinks with
vctrl; 3:2 to N6
keeps the sum
linear} 710 40 0 0 0.2 0.2 {}
T {control share,
grows with vctrl} 710 380 0 0 0.2 0.2 {}
T {holds starve_p
against ring
kickback} 1030 50 0 0 0.2 0.2 {}
T {3 units: fixed
share, 30 uA,
rises with
temperature} 1030 380 0 0 0.2 0.2 {}
T {8 fins: small drop
in series with the
sinks} 1250 240 0 0 0.2 0.2 {}
T {diode: 1/40 of the
pmos starve
devices} 1310 40 0 1 0.2 0.2 {}
T {copies the
reference current
to the nmos side} 1650 50 0 0 0.2 0.2 {}
T {diode: 1/40 of the
nmos starve
devices} 1650 380 0 0 0.2 0.2 {}
T {holds starve_n
against ring
kickback} 1800 400 0 0 0.2 0.2 {}
T {stops the ring
while disabled} 2070 380 0 0 0.2 0.2 {}
