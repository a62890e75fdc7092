v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=in_p}
C {ipin.sym} -200 -100 0 0 {name=p4 lab=in_n}
C {opin.sym} -200 -80 0 0 {name=p5 lab=out}
T {input pair} -40 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 68 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 98 0 1 {name=l1 lab=first_p}
C {lab_pin.sym} -20 68 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 38 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 68 0 1 {name=l4 lab=vdd}
T {2 fins: light load on the ring} 90 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 237 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 207 0 1 {name=l5 lab=first_p}
C {lab_pin.sym} -20 237 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 20 267 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 237 0 1 {name=l8 lab=vss}
T {2 fins: 23 mV sigma, 0.5 ps on a 15 ps edge} 90 227 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 408 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 438 0 1 {name=l9 lab=first_n}
C {lab_pin.sym} -20 408 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 20 378 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 408 0 1 {name=l12 lab=vdd}
T {2 fins: mirror of the in_p side} 90 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 578 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 548 0 1 {name=l13 lab=first_n}
C {lab_pin.sym} -20 578 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 20 608 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 578 0 1 {name=l16 lab=vss}
T {2 fins} 90 568 0 0 0.2 0.2 {}
T {first cross-coupled pair} 480 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 520 68 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 98 0 1 {name=l17 lab=first_n}
C {lab_pin.sym} 500 68 0 0 {name=l18 lab=first_p}
C {lab_pin.sym} 540 38 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 540 68 0 1 {name=l20 lab=vdd}
T {1 fin: half strength, ties the two edges together} 610 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 237 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 207 0 1 {name=l21 lab=first_n}
C {lab_pin.sym} 500 237 0 0 {name=l22 lab=first_p}
C {lab_pin.sym} 540 267 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 237 0 1 {name=l24 lab=vss}
T {1 fin: the kit's minimum} 610 227 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 408 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 438 0 1 {name=l25 lab=first_p}
C {lab_pin.sym} 500 408 0 0 {name=l26 lab=first_n}
C {lab_pin.sym} 540 378 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 540 408 0 1 {name=l28 lab=vdd}
T {1 fin: the kit's minimum} 610 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 578 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 548 0 1 {name=l29 lab=first_p}
C {lab_pin.sym} 500 578 0 0 {name=l30 lab=first_n}
C {lab_pin.sym} 540 608 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 578 0 1 {name=l32 lab=vss}
T {1 fin: the kit's minimum} 610 568 0 0 0.2 0.2 {}
T {second stage} 1000 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1040 68 0 0 {name=N9 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1060 98 0 1 {name=l33 lab=second_p}
C {lab_pin.sym} 1020 68 0 0 {name=l34 lab=first_p}
C {lab_pin.sym} 1060 38 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 68 0 1 {name=l36 lab=vdd}
T {6 fins: fanout 3} 1130 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 237 0 0 {name=N10 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1060 207 0 1 {name=l37 lab=second_p}
C {lab_pin.sym} 1020 237 0 0 {name=l38 lab=first_p}
C {lab_pin.sym} 1060 267 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1060 237 0 1 {name=l40 lab=vss}
T {6 fins} 1130 227 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 408 0 0 {name=N11 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1060 438 0 1 {name=l41 lab=second_n}
C {lab_pin.sym} 1020 408 0 0 {name=l42 lab=first_n}
C {lab_pin.sym} 1060 378 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 408 0 1 {name=l44 lab=vdd}
T {6 fins: same load as the in_p side} 1130 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 578 0 0 {name=N12 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1060 548 0 1 {name=l45 lab=second_n}
C {lab_pin.sym} 1020 578 0 0 {name=l46 lab=first_n}
C {lab_pin.sym} 1060 608 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1060 578 0 1 {name=l48 lab=vss}
T {6 fins} 1130 568 0 0 0.2 0.2 {}
T {second cross-coupled pair} 1520 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1560 68 0 0 {name=N13 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 98 0 1 {name=l49 lab=second_n}
C {lab_pin.sym} 1540 68 0 0 {name=l50 lab=second_p}
C {lab_pin.sym} 1580 38 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 68 0 1 {name=l52 lab=vdd}
T {3 fins: half strength} 1650 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 237 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 207 0 1 {name=l53 lab=second_n}
C {lab_pin.sym} 1540 237 0 0 {name=l54 lab=second_p}
C {lab_pin.sym} 1580 267 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1580 237 0 1 {name=l56 lab=vss}
T {3 fins} 1650 227 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 408 0 0 {name=N15 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 438 0 1 {name=l57 lab=second_p}
C {lab_pin.sym} 1540 408 0 0 {name=l58 lab=second_n}
C {lab_pin.sym} 1580 378 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 408 0 1 {name=l60 lab=vdd}
T {3 fins} 1650 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 578 0 0 {name=N16 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 548 0 1 {name=l61 lab=second_p}
C {lab_pin.sym} 1540 578 0 0 {name=l62 lab=second_n}
C {lab_pin.sym} 1580 608 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 578 0 1 {name=l64 lab=vss}
T {3 fins} 1650 568 0 0 0.2 0.2 {}
T {driver} 2040 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2080 68 0 0 {name=N17 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2100 98 0 1 {name=l65 lab=drive_n}
C {lab_pin.sym} 2060 68 0 0 {name=l66 lab=second_p}
C {lab_pin.sym} 2100 38 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2100 68 0 1 {name=l68 lab=vdd}
T {12 fins: sized with the output stage so their corner shifts cancel} 2170 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 237 0 0 {name=N18 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2100 207 0 1 {name=l69 lab=drive_n}
C {lab_pin.sym} 2060 237 0 0 {name=l70 lab=second_p}
C {lab_pin.sym} 2100 267 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2100 237 0 1 {name=l72 lab=vss}
T {12 fins: fanout 3 into the output stage} 2170 227 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 408 0 0 {name=N19 model=pmos_lvt l=20n nfin=38}
C {lab_pin.sym} 2100 438 0 1 {name=l73 lab=out}
C {lab_pin.sym} 2060 408 0 0 {name=l74 lab=drive_n}
C {lab_pin.sym} 2100 378 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2100 408 0 1 {name=l76 lab=vdd}
T {38 fins: full swing into 50 fF at 4.8 GHz, ss} 2170 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 578 0 0 {name=N20 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2100 548 0 1 {name=l77 lab=out}
C {lab_pin.sym} 2060 578 0 0 {name=l78 lab=drive_n}
C {lab_pin.sym} 2100 608 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2100 578 0 1 {name=l80 lab=vss}
T {32 fins: duty within 0.6 points at every corner} 2170 568 0 0 0.2 0.2 {}
