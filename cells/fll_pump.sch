v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=up}
C {ipin.sym} -200 -140 0 0 {name=p5 lab=dn}
C {ipin.sym} -200 -120 0 0 {name=p6 lab=bias_n}
C {ipin.sym} -200 -100 0 0 {name=p7 lab=bias_p}
C {iopin.sym} -200 -80 0 0 {name=p8 lab=vctrl}
T {The dumps follow the switches alone, so both sources stay parked while en is low.
Swinging them at enable couples into bias_n and bias_p, which kicks the ring.} 480 -160 0 0 0.25 0.25 {}
T {up steering} 480 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 520 68 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 98 0 1 {name=l9 lab=up_steer_n}
C {lab_pin.sym} 500 68 0 0 {name=l10 lab=up}
C {lab_pin.sym} 540 38 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 68 0 1 {name=l12 lab=vdd}
T {1 fin: drives one 4-fin switch gate} 610 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 237 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 267 0 1 {name=l13 lab=up_steer_n}
C {lab_pin.sym} 500 237 0 0 {name=l14 lab=en}
C {lab_pin.sym} 540 207 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 540 237 0 1 {name=l16 lab=vdd}
T {1 fin: the kit's minimum} 610 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 408 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 378 0 1 {name=l17 lab=up_steer_n}
C {lab_pin.sym} 500 408 0 0 {name=l18 lab=up}
C {lab_pin.sym} 540 438 0 1 {name=l19 lab=enable_foot}
C {lab_pin.sym} 540 408 0 1 {name=l20 lab=vss}
T {1 fin: the kit's minimum} 610 398 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 578 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 548 0 1 {name=l21 lab=enable_foot}
C {lab_pin.sym} 500 578 0 0 {name=l22 lab=en}
C {lab_pin.sym} 540 608 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 578 0 1 {name=l24 lab=vss}
T {2 fins: shared foot of both steering gates} 610 568 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 748 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 778 0 1 {name=l25 lab=up_dump_n}
C {lab_pin.sym} 500 748 0 0 {name=l26 lab=up_steer_n}
C {lab_pin.sym} 540 718 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 540 748 0 1 {name=l28 lab=vdd}
T {1 fin: dump opens one gate after the switch} 610 738 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 1088 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1058 0 1 {name=l33 lab=up_dump_n}
C {lab_pin.sym} 500 1088 0 0 {name=l34 lab=up_steer_n}
C {lab_pin.sym} 540 1118 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 1088 0 1 {name=l36 lab=vss}
T {1 fin: the kit's minimum} 610 1078 0 0 0.2 0.2 {}
T {down steering} 1000 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1040 68 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 98 0 1 {name=l37 lab=down_steer_n}
C {lab_pin.sym} 1020 68 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 1060 38 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1060 68 0 1 {name=l40 lab=vdd}
T {1 fin: the kit's minimum} 1130 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 237 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 267 0 1 {name=l41 lab=down_steer_n}
C {lab_pin.sym} 1020 237 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1060 207 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 237 0 1 {name=l44 lab=vdd}
T {1 fin: the kit's minimum} 1130 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 408 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 378 0 1 {name=l45 lab=down_steer_n}
C {lab_pin.sym} 1020 408 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 1060 438 0 1 {name=l47 lab=enable_foot}
C {lab_pin.sym} 1060 408 0 1 {name=l48 lab=vss}
T {1 fin: the kit's minimum} 1130 398 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 578 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 608 0 1 {name=l49 lab=down_steer}
C {lab_pin.sym} 1020 578 0 0 {name=l50 lab=down_steer_n}
C {lab_pin.sym} 1060 548 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 578 0 1 {name=l52 lab=vdd}
T {1 fin: drives one 4-fin switch gate} 1130 568 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 748 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 718 0 1 {name=l53 lab=down_steer}
C {lab_pin.sym} 1020 748 0 0 {name=l54 lab=down_steer_n}
C {lab_pin.sym} 1060 778 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1060 748 0 1 {name=l56 lab=vss}
T {1 fin: the kit's minimum} 1130 738 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 918 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 948 0 1 {name=l57 lab=down_dump}
C {lab_pin.sym} 1020 918 0 0 {name=l58 lab=down_steer}
C {lab_pin.sym} 1060 888 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 918 0 1 {name=l60 lab=vdd}
T {1 fin: dump opens one gate after the switch} 1130 908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 1258 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1228 0 1 {name=l65 lab=down_dump}
C {lab_pin.sym} 1020 1258 0 0 {name=l66 lab=down_steer}
C {lab_pin.sym} 1060 1288 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 1258 0 1 {name=l68 lab=vss}
T {1 fin: the kit's minimum} 1130 1248 0 0 0.2 0.2 {}
T {source, two bias units} 1520 -60 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1560 68 0 0 {name=N21 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1580 98 0 1 {name=l73 lab=source_p}
C {lab_pin.sym} 1540 68 0 0 {name=l74 lab=bias_p}
C {lab_pin.sym} 1580 38 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1580 68 0 1 {name=l76 lab=vdd}
T {4 fins at 40 nm: twice the 10 uA unit} 1650 58 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 237 0 0 {name=N22 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1580 267 0 1 {name=l77 lab=vctrl}
C {lab_pin.sym} 1540 237 0 0 {name=l78 lab=up_steer_n}
C {lab_pin.sym} 1580 207 0 1 {name=l79 lab=source_p}
C {lab_pin.sym} 1580 237 0 1 {name=l80 lab=vdd}
T {4 fins rvt: small drop when on, 18 pA idle leakage at ss} 1650 227 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 408 0 0 {name=N23 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 438 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1540 408 0 0 {name=l82 lab=up_dump_n}
C {lab_pin.sym} 1580 378 0 1 {name=l83 lab=source_p}
C {lab_pin.sym} 1580 408 0 1 {name=l84 lab=vdd}
T {4 fins: parks source_p near 0.35 V when idle or disabled} 1650 398 0 0 0.2 0.2 {}
T {sink, two bias units} 2040 -60 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 2080 68 0 0 {name=N24 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2100 38 0 1 {name=l85 lab=source_n}
C {lab_pin.sym} 2060 68 0 0 {name=l86 lab=bias_n}
C {lab_pin.sym} 2100 98 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2100 68 0 1 {name=l88 lab=vss}
T {4 fins at 40 nm: twice the 10 uA unit} 2170 58 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 237 0 0 {name=N25 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2100 207 0 1 {name=l89 lab=vctrl}
C {lab_pin.sym} 2060 237 0 0 {name=l90 lab=down_steer}
C {lab_pin.sym} 2100 267 0 1 {name=l91 lab=source_n}
C {lab_pin.sym} 2100 237 0 1 {name=l92 lab=vss}
T {4 fins rvt: held off with negative gate drive} 2170 227 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 408 0 0 {name=N26 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2100 378 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2060 408 0 0 {name=l94 lab=down_dump}
C {lab_pin.sym} 2100 438 0 1 {name=l95 lab=source_n}
C {lab_pin.sym} 2100 408 0 1 {name=l96 lab=vss}
T {4 fins: parks source_n near 0.35 V when idle or disabled} 2170 398 0 0 0.2 0.2 {}
