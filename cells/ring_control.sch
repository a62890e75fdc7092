v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vdd}
N -400 0 -340 0 {}
C {lab_pin.sym} -340 0 0 1 {name=l1 lab=vdd}
C {iopin.sym} -400 80 0 1 {name=p2 lab=vss}
N -400 80 -340 80 {}
C {lab_pin.sym} -340 80 0 1 {name=l2 lab=vss}
C {ipin.sym} -400 160 0 0 {name=p3 lab=en}
N -400 160 -340 160 {}
C {lab_pin.sym} -340 160 0 1 {name=l3 lab=en}
C {ipin.sym} -400 240 0 0 {name=p4 lab=settle}
N -400 240 -340 240 {}
C {lab_pin.sym} -340 240 0 1 {name=l4 lab=settle}
C {ipin.sym} -400 320 0 0 {name=p5 lab=vctrl}
N -400 320 -340 320 {}
C {lab_pin.sym} -340 320 0 1 {name=l5 lab=vctrl}
C {ipin.sym} -400 400 0 0 {name=p6 lab=bias_ring}
N -400 400 -340 400 {}
C {lab_pin.sym} -340 400 0 1 {name=l6 lab=bias_ring}
C {opin.sym} 2300 0 0 0 {name=p7 lab=fix_n}
N 2240 0 2300 0 {}
C {lab_pin.sym} 2240 0 0 0 {name=l7 lab=fix_n}
C {opin.sym} 2300 80 0 0 {name=p8 lab=fix_p}
N 2240 80 2300 80 {}
C {lab_pin.sym} 2240 80 0 0 {name=l8 lab=fix_p}
C {opin.sym} 2300 160 0 0 {name=p9 lab=tune_n}
N 2240 160 2300 160 {}
C {lab_pin.sym} 2240 160 0 0 {name=l9 lab=tune_n}
C {opin.sym} 2300 240 0 0 {name=p10 lab=tune_p}
N 2240 240 2300 240 {}
C {lab_pin.sym} 2240 240 0 0 {name=l10 lab=tune_p}
C {asap7/pfet.sym} 100 100 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l12 lab=en}
C {lab_pin.sym} 120 130 0 1 {name=l13 lab=en_b}
C {lab_pin.sym} 120 100 0 1 {name=l14 lab=vdd}
T {2 fins: enable inverter, drives N20} 190 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 70 0 1 {name=l15 lab=en_b}
C {lab_pin.sym} 500 100 0 0 {name=l16 lab=en}
C {lab_pin.sym} 540 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 540 100 0 1 {name=l18 lab=vss}
T {2 fins: enable inverter} 610 60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 100 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 960 70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 920 100 0 0 {name=l20 lab=settle}
C {lab_pin.sym} 960 130 0 1 {name=l21 lab=settle_b}
C {lab_pin.sym} 960 100 0 1 {name=l22 lab=vdd}
T {2 fins: settle inverter, drives N9} 1030 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1360 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 70 0 1 {name=l23 lab=settle_b}
C {lab_pin.sym} 1340 100 0 0 {name=l24 lab=settle}
C {lab_pin.sym} 1380 130 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1380 100 0 1 {name=l26 lab=vss}
T {2 fins: settle inverter} 1450 60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1780 100 0 0 {name=N5 model=pmos_lvt l=320n nfin=512}
C {lab_pin.sym} 1800 70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1760 100 0 0 {name=l28 lab=bias_ring}
C {lab_pin.sym} 1800 130 0 1 {name=l29 lab=chain_n}
C {lab_pin.sym} 1800 100 0 1 {name=l30 lab=vdd}
T {reference share: 8 times the ring core diode, 80 uA, so the chain charges C1 within the bias step} 1870 60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 400 0 0 {name=N6 model=pmos_lvt l=600n nfin=8}
C {lab_pin.sym} 120 370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 120 430 0 1 {name=l33 lab=chain_n}
C {lab_pin.sym} 120 400 0 1 {name=l34 lab=vdd}
T {gate at vss: CTAT share, 19 uA at tt, falls with temperature} 190 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 400 0 0 {name=N7 model=nmos_slvt l=320n nfin=123}
C {lab_pin.sym} 540 370 0 1 {name=l35 lab=chain_n}
C {lab_pin.sym} 500 400 0 0 {name=l36 lab=chain_n}
C {lab_pin.sym} 540 430 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l38 lab=vss}
T {chain diode: same flavour and length as N10, 0.8 mV sigma} 610 360 0 0 0.2 0.2 {}
C {asap7/res.sym} 940 400 0 0 {name=R1 value="\{500k*rscale\}"}
C {lab_pin.sym} 940 370 0 1 {name=l39 lab=chain_n}
C {lab_pin.sym} 940 430 0 1 {name=l40 lab=filter_n}
T {filter resistor: corner near 16 kHz with C1, 50 pA across it is 25 uV} 1030 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1360 400 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1380 370 0 1 {name=l41 lab=filter_n}
C {lab_pin.sym} 1340 400 0 0 {name=l42 lab=settle}
C {lab_pin.sym} 1380 430 0 1 {name=l43 lab=chain_n}
C {lab_pin.sym} 1380 400 0 1 {name=l44 lab=vss}
T {bypass while settle is high: 8 fins leave the chain current as the only limit on charging C1} 1450 360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1780 400 0 0 {name=N9 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1800 370 0 1 {name=l45 lab=filter_n}
C {lab_pin.sym} 1760 400 0 0 {name=l46 lab=settle_b}
C {lab_pin.sym} 1800 430 0 1 {name=l47 lab=chain_n}
C {lab_pin.sym} 1800 400 0 1 {name=l48 lab=vdd}
T {bypass, pmos half; wider would leak more into filter_n} 1870 360 0 0 0.2 0.2 {}
C {asap7/cap.sym} 100 700 0 0 {name=C1 value="\{20p*cscale\}"}
C {lab_pin.sym} 100 670 0 1 {name=l49 lab=filter_n}
C {lab_pin.sym} 100 730 0 1 {name=l50 lab=vss}
T {filter capacitor: the chain charges it in about 60 ns} 190 660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 700 0 0 {name=N10 model=nmos_slvt l=320n nfin=116}
C {lab_pin.sym} 540 670 0 1 {name=l51 lab=fix_p}
C {lab_pin.sym} 500 700 0 0 {name=l52 lab=filter_n}
C {lab_pin.sym} 540 730 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 540 700 0 1 {name=l54 lab=vss}
T {filtered mirror, the only gate behind R1: super-low threshold and 116 fins keep its gate current under 50 pA at ff and 125 C} 610 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 700 0 0 {name=N11 model=pmos_lvt l=40n nfin=22}
C {lab_pin.sym} 960 670 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 920 700 0 0 {name=l56 lab=fix_p}
C {lab_pin.sym} 960 730 0 1 {name=l57 lab=fix_p}
C {lab_pin.sym} 960 700 0 1 {name=l58 lab=vdd}
T {fix_p line diode: 40 nm like the ring's fixed pmos, 1/165 of their fins, carries their gate leakage} 1030 660 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1360 700 0 0 {name=C2 value="\{20p*cscale\}"}
C {lab_pin.sym} 1360 670 0 1 {name=l59 lab=fix_p}
C {lab_pin.sym} 1360 730 0 1 {name=l60 lab=vdd}
T {holds fix_p against the ring's kickback} 1450 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1780 700 0 0 {name=N12 model=pmos_lvt l=40n nfin=44}
C {lab_pin.sym} 1800 670 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1760 700 0 0 {name=l62 lab=fix_p}
C {lab_pin.sym} 1800 730 0 1 {name=l63 lab=fix_n}
C {lab_pin.sym} 1800 700 0 1 {name=l64 lab=vdd}
T {copies the line current to the nmos side at 40 nm, so it follows fix_p as the ring's pmos do; twice N11 for matching} 1870 660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 1000 0 0 {name=N13 model=nmos_lvt l=40n nfin=44}
C {lab_pin.sym} 120 970 0 1 {name=l65 lab=fix_n}
C {lab_pin.sym} 80 1000 0 0 {name=l66 lab=fix_n}
C {lab_pin.sym} 120 1030 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 1000 0 1 {name=l68 lab=vss}
T {fix_n line diode: 40 nm like the ring's fixed nmos, 1/83 of their fins} 190 960 0 0 0.2 0.2 {}
C {asap7/cap.sym} 520 1000 0 0 {name=C3 value="\{20p*cscale\}"}
C {lab_pin.sym} 520 970 0 1 {name=l69 lab=fix_n}
C {lab_pin.sym} 520 1030 0 1 {name=l70 lab=vss}
T {holds fix_n against the ring's kickback} 610 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 940 1000 0 0 {name=N14 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 960 970 0 1 {name=l71 lab=tune_p}
C {lab_pin.sym} 920 1000 0 0 {name=l72 lab=en}
C {lab_pin.sym} 960 1030 0 1 {name=l73 lab=tune_drain}
C {lab_pin.sym} 960 1000 0 1 {name=l74 lab=vss}
T {tuning enable: as wide as N15} 1030 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1360 1000 0 0 {name=N15 model=nmos_slvt l=40n nfin=48}
C {lab_pin.sym} 1380 970 0 1 {name=l75 lab=tune_drain}
C {lab_pin.sym} 1340 1000 0 0 {name=l76 lab=vctrl}
C {lab_pin.sym} 1380 1030 0 1 {name=l77 lab=tune_source}
C {lab_pin.sym} 1380 1000 0 1 {name=l78 lab=vss}
T {vctrl input: super-low threshold keeps it on at 2/7 of vdd} 1450 960 0 0 0.2 0.2 {}
C {asap7/res.sym} 1780 1000 0 0 {name=R2 value="\{467*rscale\}"}
C {lab_pin.sym} 1780 970 0 1 {name=l79 lab=tune_source}
C {lab_pin.sym} 1780 1030 0 1 {name=l80 lab=vss}
T {degeneration: sets the gain from vctrl to the tuning lines} 1870 960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 1300 0 0 {name=N16 model=pmos_lvt l=40n nfin=60}
C {lab_pin.sym} 120 1270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 80 1300 0 0 {name=l82 lab=tune_p}
C {lab_pin.sym} 120 1330 0 1 {name=l83 lab=tune_p}
C {lab_pin.sym} 120 1300 0 1 {name=l84 lab=vdd}
T {tune_p line diode: 40 nm like the ring's tuning pmos, 180 uA at tt for its white noise} 190 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 1300 0 0 {name=N17 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 1270 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 500 1300 0 0 {name=l86 lab=en}
C {lab_pin.sym} 540 1330 0 1 {name=l87 lab=tune_p}
C {lab_pin.sym} 540 1300 0 1 {name=l88 lab=vdd}
T {turns the tuning pmos off while disabled} 610 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 1300 0 0 {name=N18 model=pmos_lvt l=40n nfin=60}
C {lab_pin.sym} 960 1270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 920 1300 0 0 {name=l90 lab=tune_p}
C {lab_pin.sym} 960 1330 0 1 {name=l91 lab=tune_n}
C {lab_pin.sym} 960 1300 0 1 {name=l92 lab=vdd}
T {copies the tuning current to the nmos side} 1030 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1360 1300 0 0 {name=N19 model=nmos_lvt l=40n nfin=60}
C {lab_pin.sym} 1380 1270 0 1 {name=l93 lab=tune_n}
C {lab_pin.sym} 1340 1300 0 0 {name=l94 lab=tune_n}
C {lab_pin.sym} 1380 1330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1380 1300 0 1 {name=l96 lab=vss}
T {tune_n line diode: 40 nm like the ring's tuning nmos, sized with N16} 1450 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1780 1300 0 0 {name=N20 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1800 1270 0 1 {name=l97 lab=tune_n}
C {lab_pin.sym} 1760 1300 0 0 {name=l98 lab=en_b}
C {lab_pin.sym} 1800 1330 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1800 1300 0 1 {name=l100 lab=vss}
T {turns the tuning nmos off while disabled} 1870 1260 0 0 0.2 0.2 {}
