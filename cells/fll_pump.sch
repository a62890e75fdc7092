v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 1000 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 350 0 0 {name=p3 lab=en}
C {ipin.sym} 0 180 0 0 {name=p4 lab=up}
C {ipin.sym} 0 740 0 0 {name=p5 lab=dn}
C {ipin.sym} 0 1080 0 0 {name=p6 lab=bias_n}
C {ipin.sym} 0 -80 0 0 {name=p7 lab=bias_p}
C {iopin.sym} 2420 500 0 0 {name=p8 lab=vctrl}
T {up steering} 0 -160 0 0 0.3 0.3 {}
T {source, two bias units} 1860 -160 0 0 0.3 0.3 {}
T {down steering} 0 490 0 0 0.3 0.3 {}
T {sink, two bias units} 1660 490 0 0 0.3 0.3 {}
T {The dumps follow the switches alone, so both sources stay parked while en is low.
Swinging them at enable couples into bias_n and bias_p, which kicks the ring.} 1460 -260 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 200 100 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
T {1 fin: drives one
4-fin switch gate} 310 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 100 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 670 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 260 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 310 250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 350 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
T {2 fins: shared foot of
both steering gates} 310 340 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 100 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
T {1 fin: dump opens one
gate after the switch} 1070 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 960 350 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1070 340 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 660 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 310 650 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 660 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 670 650 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 820 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 310 810 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 660 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
T {1 fin: drives one
4-fin switch gate} 1070 650 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 960 900 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1070 890 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 660 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
T {1 fin: dump opens one
gate after the switch} 1470 650 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1360 900 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
T {1 fin: the kit's minimum} 1470 890 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1960 100 0 0 {name=N21 model=pmos_lvt l=40n nfin=4}
T {4 fins at 40 nm:
twice the 10 uA unit} 1880 60 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 2060 220 0 0 {name=N22 model=pmos_rvt l=20n nfin=4}
T {4 fins rvt: small drop when
on, 18 pA idle leakage at ss} 2170 210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1860 220 0 0 {name=N23 model=pmos_lvt l=20n nfin=4}
T {4 fins: parks source_p near
0.35 V when idle or disabled} 1820 170 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 1960 900 0 0 {name=N24 model=nmos_lvt l=40n nfin=4}
T {4 fins at 40 nm:
twice the 10 uA unit} 1880 920 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 2060 780 0 0 {name=N25 model=nmos_rvt l=20n nfin=4}
T {4 fins rvt: held off with
negative gate drive} 2170 770 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1860 780 0 0 {name=N26 model=nmos_lvt l=20n nfin=4}
T {4 fins: parks source_n near
0.35 V when idle or disabled} 1820 800 0 1 0.2 0.2 {}
C {lab_pin.sym} 100 440 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 100 560 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 540 100 0 0 {name=l3 lab=en}
C {lab_pin.sym} 220 260 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 220 290 0 1 {name=l5 lab=enable_foot}
C {lab_wire.sym} 900 200 0 0 {name=l6 lab=up_steer_n}
C {lab_wire.sym} 1940 160 0 0 {name=l7 lab=source_p}
C {lab_pin.sym} 1880 220 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1880 250 0 1 {name=l9 lab=vss}
C {lab_wire.sym} 1800 220 0 0 {name=l10 lab=up_dump_n}
C {lab_pin.sym} 540 660 0 0 {name=l11 lab=en}
C {lab_pin.sym} 220 820 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 220 850 0 1 {name=l13 lab=enable_foot}
C {lab_wire.sym} 900 760 0 0 {name=l14 lab=down_steer_n}
C {lab_wire.sym} 1300 760 0 0 {name=l15 lab=down_steer}
C {lab_wire.sym} 1800 780 0 0 {name=l16 lab=down_dump}
C {lab_pin.sym} 1880 750 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1880 780 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 1940 840 0 0 {name=l19 lab=source_n}
N 0 0 2150 0 {}
N 0 1000 2150 1000 {}
N 100 440 1050 440 {}
N 100 560 1450 560 {}
N 220 70 220 0 {}
N 220 100 290 100 {}
N 290 100 290 0 {}
N 580 70 580 0 {}
N 580 100 650 100 {}
N 650 100 650 0 {}
N 0 180 140 180 {}
N 140 100 140 260 {}
N 140 100 180 100 {}
N 140 260 180 260 {}
N 220 130 580 130 {}
N 220 130 220 230 {}
N 220 290 220 320 {}
N 220 380 220 440 {}
N 220 350 290 350 {}
N 290 350 290 440 {}
N 0 350 180 350 {}
N 980 70 980 0 {}
N 980 100 1050 100 {}
N 1050 100 1050 0 {}
N 980 380 980 440 {}
N 980 350 1050 350 {}
N 1050 350 1050 440 {}
N 920 100 920 350 {}
N 920 100 940 100 {}
N 920 350 940 350 {}
N 580 130 580 200 {}
N 580 200 920 200 {}
N 980 130 980 320 {}
N 1980 70 1980 0 {}
N 1980 100 2050 100 {}
N 2050 100 2050 0 {}
N 0 -80 1900 -80 {}
N 1900 -80 1900 100 {}
N 1900 100 1940 100 {}
N 1980 130 1980 160 {}
N 1880 160 2080 160 {}
N 1880 190 1880 160 {}
N 2080 190 2080 160 {}
N 2080 220 2150 220 {}
N 2150 220 2150 0 {}
N 980 220 1840 220 {}
N 920 280 2020 280 {}
N 2020 280 2020 220 {}
N 2020 220 2040 220 {}
N 220 630 220 560 {}
N 220 660 290 660 {}
N 290 660 290 560 {}
N 580 630 580 560 {}
N 580 660 650 660 {}
N 650 660 650 560 {}
N 0 740 140 740 {}
N 140 660 140 820 {}
N 140 660 180 660 {}
N 140 820 180 820 {}
N 220 690 580 690 {}
N 220 690 220 790 {}
N 980 630 980 560 {}
N 980 660 1050 660 {}
N 1050 660 1050 560 {}
N 980 930 980 1000 {}
N 980 900 1050 900 {}
N 1050 900 1050 1000 {}
N 920 660 920 900 {}
N 920 660 940 660 {}
N 920 900 940 900 {}
N 980 690 980 870 {}
N 1380 630 1380 560 {}
N 1380 660 1450 660 {}
N 1450 660 1450 560 {}
N 1380 930 1380 1000 {}
N 1380 900 1450 900 {}
N 1450 900 1450 1000 {}
N 1320 660 1320 900 {}
N 1320 660 1340 660 {}
N 1320 900 1340 900 {}
N 1380 690 1380 870 {}
N 580 690 580 760 {}
N 580 760 920 760 {}
N 980 760 1320 760 {}
N 1320 720 2020 720 {}
N 2020 720 2020 780 {}
N 2020 780 2040 780 {}
N 1380 780 1840 780 {}
N 2080 780 2150 780 {}
N 2150 780 2150 1000 {}
N 1880 810 1880 840 {}
N 2080 810 2080 840 {}
N 1880 840 2080 840 {}
N 1980 870 1980 840 {}
N 1980 930 1980 1000 {}
N 1980 900 2050 900 {}
N 2050 900 2050 1000 {}
N 0 1080 1900 1080 {}
N 1900 1080 1900 900 {}
N 1900 900 1940 900 {}
N 2080 250 2080 750 {}
N 2080 500 2420 500 {}
