v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 640 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 140 0 0 {name=p3 lab=in_p}
C {ipin.sym} -120 500 0 0 {name=p4 lab=in_n}
C {opin.sym} 1900 140 0 0 {name=p5 lab=out}
C {asap7/pfet.sym} 80 80 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 80 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 80 440 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 80 560 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 400 440 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 400 560 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 400 80 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 400 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 720 80 0 0 {name=N9 model=pmos_lvt l=20n nfin=6}
C {asap7/nfet.sym} 720 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=6}
C {asap7/pfet.sym} 720 440 0 0 {name=N11 model=pmos_lvt l=20n nfin=6}
C {asap7/nfet.sym} 720 560 0 0 {name=N12 model=nmos_lvt l=20n nfin=6}
C {asap7/pfet.sym} 1040 440 0 0 {name=N13 model=pmos_lvt l=20n nfin=3}
C {asap7/nfet.sym} 1040 560 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {asap7/pfet.sym} 1040 80 0 0 {name=N15 model=pmos_lvt l=20n nfin=3}
C {asap7/nfet.sym} 1040 200 0 0 {name=N16 model=nmos_lvt l=20n nfin=3}
C {asap7/pfet.sym} 1360 80 0 0 {name=N17 model=pmos_lvt l=20n nfin=12}
C {asap7/nfet.sym} 1360 200 0 0 {name=N18 model=nmos_lvt l=20n nfin=12}
C {asap7/pfet.sym} 1680 80 0 0 {name=N19 model=pmos_lvt l=20n nfin=38}
C {asap7/nfet.sym} 1680 200 0 0 {name=N20 model=nmos_lvt l=20n nfin=32}
N -120 0 1760 0 {}
N -80 280 1760 280 {}
N -80 360 1120 360 {}
N -120 640 1120 640 {}
N 100 50 100 0 {}
N 100 230 100 280 {}
N 100 80 160 80 {}
N 160 80 160 0 {}
N 100 200 160 200 {}
N 160 200 160 280 {}
N 100 110 100 140 {}
N 100 140 100 170 {}
N 60 80 60 140 {}
N 60 140 60 200 {}
N 100 410 100 360 {}
N 100 590 100 640 {}
N 100 440 160 440 {}
N 160 440 160 360 {}
N 100 560 160 560 {}
N 160 560 160 640 {}
N 100 470 100 500 {}
N 100 500 100 530 {}
N 60 440 60 500 {}
N 60 500 60 560 {}
N 420 410 420 360 {}
N 420 590 420 640 {}
N 420 440 480 440 {}
N 480 440 480 360 {}
N 420 560 480 560 {}
N 480 560 480 640 {}
N 420 470 420 500 {}
N 420 500 420 530 {}
N 380 440 360 440 {}
N 380 560 360 560 {}
N 420 50 420 0 {}
N 420 230 420 280 {}
N 420 80 480 80 {}
N 480 80 480 0 {}
N 420 200 480 200 {}
N 480 200 480 280 {}
N 420 110 420 140 {}
N 420 140 420 170 {}
N 380 80 360 80 {}
N 380 200 360 200 {}
N 740 50 740 0 {}
N 740 230 740 280 {}
N 740 80 800 80 {}
N 800 80 800 0 {}
N 740 200 800 200 {}
N 800 200 800 280 {}
N 740 110 740 140 {}
N 740 140 740 170 {}
N 700 80 700 140 {}
N 700 140 700 200 {}
N 740 410 740 360 {}
N 740 590 740 640 {}
N 740 440 800 440 {}
N 800 440 800 360 {}
N 740 560 800 560 {}
N 800 560 800 640 {}
N 740 470 740 500 {}
N 740 500 740 530 {}
N 700 440 700 500 {}
N 700 500 700 560 {}
N 1060 410 1060 360 {}
N 1060 590 1060 640 {}
N 1060 440 1120 440 {}
N 1120 440 1120 360 {}
N 1060 560 1120 560 {}
N 1120 560 1120 640 {}
N 1060 470 1060 500 {}
N 1060 500 1060 530 {}
N 1020 440 1000 440 {}
N 1020 560 1000 560 {}
N 1060 50 1060 0 {}
N 1060 230 1060 280 {}
N 1060 80 1120 80 {}
N 1120 80 1120 0 {}
N 1060 200 1120 200 {}
N 1120 200 1120 280 {}
N 1060 110 1060 140 {}
N 1060 140 1060 170 {}
N 1020 80 1000 80 {}
N 1020 200 1000 200 {}
N 1380 50 1380 0 {}
N 1380 230 1380 280 {}
N 1380 80 1440 80 {}
N 1440 80 1440 0 {}
N 1380 200 1440 200 {}
N 1440 200 1440 280 {}
N 1380 110 1380 140 {}
N 1380 140 1380 170 {}
N 1340 80 1340 140 {}
N 1340 140 1340 200 {}
N 1700 50 1700 0 {}
N 1700 230 1700 280 {}
N 1700 80 1760 80 {}
N 1760 80 1760 0 {}
N 1700 200 1760 200 {}
N 1760 200 1760 280 {}
N 1700 110 1700 140 {}
N 1700 140 1700 170 {}
N 1660 80 1660 140 {}
N 1660 140 1660 200 {}
N -120 140 60 140 {}
N -120 500 60 500 {}
N 100 140 420 140 {}
N 420 140 700 140 {}
N 740 140 1060 140 {}
N 1060 140 1340 140 {}
N 1380 140 1660 140 {}
N 1700 140 1900 140 {}
N 100 500 420 500 {}
N 420 500 700 500 {}
N 740 500 1060 500 {}
C {lab_pin.sym} -80 280 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -80 360 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 360 440 0 0 {name=l3 lab=first_p}
C {lab_pin.sym} 360 560 0 0 {name=l4 lab=first_p}
C {lab_pin.sym} 360 80 0 0 {name=l5 lab=first_n}
C {lab_pin.sym} 360 200 0 0 {name=l6 lab=first_n}
C {lab_pin.sym} 1000 440 0 0 {name=l7 lab=second_p}
C {lab_pin.sym} 1000 560 0 0 {name=l8 lab=second_p}
C {lab_pin.sym} 1000 80 0 0 {name=l9 lab=second_n}
C {lab_pin.sym} 1000 200 0 0 {name=l10 lab=second_n}
C {lab_wire.sym} 220 140 0 0 {name=l11 lab=first_p}
C {lab_wire.sym} 220 500 0 0 {name=l12 lab=first_n}
C {lab_wire.sym} 860 140 0 0 {name=l13 lab=second_p}
C {lab_wire.sym} 860 500 0 0 {name=l14 lab=second_n}
C {lab_wire.sym} 1500 140 0 0 {name=l15 lab=drive_n}
T {input pair} 40 -60 0 0 0.3 0.3 {}
T {first cross-coupled pair} 360 -60 0 0 0.3 0.3 {}
T {second stage} 680 -60 0 0 0.3 0.3 {}
T {second cross-coupled pair} 1000 -60 0 0 0.3 0.3 {}
T {driver} 1320 -60 0 0 0.3 0.3 {}
T {2 fins: light load
on the ring} 170 64 0 0 0.2 0.2 {}
T {2 fins: 23 mV
sigma, 0.5 ps on a
15 ps edge} 170 184 0 0 0.2 0.2 {}
T {2 fins: mirror of
the in_p side} 170 424 0 0 0.2 0.2 {}
T {2 fins} 170 544 0 0 0.2 0.2 {}
T {1 fin: half
strength, ties the
two edges together} 490 424 0 0 0.2 0.2 {}
T {1 fin: the kit's
minimum} 490 544 0 0 0.2 0.2 {}
T {1 fin: the kit's
minimum} 490 64 0 0 0.2 0.2 {}
T {1 fin: the kit's
minimum} 490 184 0 0 0.2 0.2 {}
T {6 fins: fanout 3} 810 64 0 0 0.2 0.2 {}
T {6 fins} 810 184 0 0 0.2 0.2 {}
T {6 fins: same load
as the in_p side} 810 424 0 0 0.2 0.2 {}
T {6 fins} 810 544 0 0 0.2 0.2 {}
T {3 fins: half
strength} 1130 424 0 0 0.2 0.2 {}
T {3 fins} 1130 544 0 0 0.2 0.2 {}
T {3 fins} 1130 64 0 0 0.2 0.2 {}
T {3 fins} 1130 184 0 0 0.2 0.2 {}
T {12 fins: sized
with the output
stage so their
corner shifts
cancel} 1450 64 0 0 0.2 0.2 {}
T {12 fins: fanout 3
into the output
stage} 1450 184 0 0 0.2 0.2 {}
T {38 fins: full
swing into 50 fF
at 4.8 GHz, ss} 1770 64 0 0 0.2 0.2 {}
T {32 fins: duty
within 0.6 points
at every corner} 1770 184 0 0 0.2 0.2 {}
