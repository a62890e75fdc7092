v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gated gm pump} -300 -400 0 0 0.6 0.6 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=hold_p}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=hold_n}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=gate}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=gate_b}
C {ipin.sym} -300 -160 0 0 {name=p8 lab=bias_n}
C {ipin.sym} -300 -140 0 0 {name=p9 lab=trim0}
C {ipin.sym} -300 -120 0 0 {name=p10 lab=trim1}
C {ipin.sym} -300 -100 0 0 {name=p11 lab=trim2}
C {ipin.sym} -300 -80 0 0 {name=p12 lab=trim3}
C {ipin.sym} -300 -60 0 0 {name=p13 lab=trim4}
C {iopin.sym} -300 -40 0 0 {name=p14 lab=vctrl}
T {Tail reference} 140 5 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 100 0 0 {name=N_reference_nfet model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=reference_drain}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=bias_n}
T {unit device, 1 fin, source at vss: 5 uA
from bias_n} 140 148 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 100 0 0 {name=N_enable_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 70 0 1 {name=l5 lab=reference}
C {lab_pin.sym} 680 130 0 1 {name=l6 lab=reference_drain}
C {lab_pin.sym} 680 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=en}
T {2 fins on the drain side, so it does not
degenerate the unit device} 600 148 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 100 0 0 {name=N_reference_pfet model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1140 130 0 1 {name=l9 lab=reference}
C {lab_pin.sym} 1140 70 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1140 100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1100 100 0 0 {name=l12 lab=reference}
T {2 fins, 40 nm: 5 uA diode} 1060 148 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 100 0 0 {name=N_copy_pfet model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1600 130 0 1 {name=l13 lab=tail_bias}
C {lab_pin.sym} 1600 70 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1600 100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1560 100 0 0 {name=l16 lab=reference}
T {2 fins, 40 nm: copies 5 uA into the tail
diode} 1520 148 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 100 0 0 {name=N_disable_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 130 0 1 {name=l17 lab=reference}
C {lab_pin.sym} 2060 70 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 2060 100 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 100 0 0 {name=l20 lab=en}
T {1 fin: pulls the diode to vdd with en
low, so every current stops} 1980 148 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 330 0 0 {name=N_enable_invert_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 360 0 1 {name=l21 lab=en_b}
C {lab_pin.sym} 220 300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 220 330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 180 330 0 0 {name=l24 lab=en}
T {1 fin: static} 140 378 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 330 0 0 {name=N_enable_invert_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 300 0 1 {name=l25 lab=en_b}
C {lab_pin.sym} 680 360 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 680 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 640 330 0 0 {name=l28 lab=en}
T {1 fin: static} 600 378 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 330 0 0 {name=N_tail_off_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 300 0 1 {name=l29 lab=tail_bias}
C {lab_pin.sym} 1140 360 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1140 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1100 330 0 0 {name=l32 lab=en_b}
T {1 fin: grounds tail_bias with en low, so
the tails leak nothing at 125 C} 1060 378 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 330 0 0 {name=N_tail_diode_nfet model=nmos_lvt l=200n nfin=25}
C {lab_pin.sym} 1600 300 0 1 {name=l33 lab=tail_bias}
C {lab_pin.sym} 1600 360 0 1 {name=l34 lab=replica_foot}
C {lab_pin.sym} 1600 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1560 330 0 0 {name=l36 lab=tail_bias}
T {25 fins, 200n: 0.2 uA a fin, moderate
inversion for matching} 1520 378 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 330 0 0 {name=N_replica_nfet model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 2060 300 0 1 {name=l37 lab=replica_foot}
C {lab_pin.sym} 2060 360 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2060 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2020 330 0 0 {name=l40 lab=vdd}
T {12 fins rvt: same drop a fin as the trim
switches} 1980 378 0 0 0.2 0.2 {}
T {Trimmed degenerated pairs} 140 465 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 560 0 0 {name=N_pair0_p_nfet model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 530 0 1 {name=l41 lab=drain_a}
C {lab_pin.sym} 220 590 0 1 {name=l42 lab=source0_p}
C {lab_pin.sym} 220 560 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 180 560 0 0 {name=l44 lab=hold_p}
T {1 fin slvt: weak inversion at 0.2 uA a
fin, 0.19 V tail headroom} 140 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 560 0 0 {name=N_pair0_n_nfet model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 680 530 0 1 {name=l45 lab=drain_b}
C {lab_pin.sym} 680 590 0 1 {name=l46 lab=source0_n}
C {lab_pin.sym} 680 560 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 640 560 0 0 {name=l48 lab=hold_n}
T {matches the other half} 600 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 560 0 0 {name=N_tail0_p_nfet model=nmos_lvt l=200n nfin=1}
C {lab_pin.sym} 1140 530 0 1 {name=l49 lab=source0_p}
C {lab_pin.sym} 1140 590 0 1 {name=l50 lab=trim_foot0}
C {lab_pin.sym} 1140 560 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1100 560 0 0 {name=l52 lab=tail_bias}
T {1 fin: 0.2 uA, binary weight 1} 1060 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 560 0 0 {name=N_tail0_n_nfet model=nmos_lvt l=200n nfin=1}
C {lab_pin.sym} 1600 530 0 1 {name=l53 lab=source0_n}
C {lab_pin.sym} 1600 590 0 1 {name=l54 lab=trim_foot0}
C {lab_pin.sym} 1600 560 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1560 560 0 0 {name=l56 lab=tail_bias}
T {matches the other half} 1520 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 560 0 0 {name=N_trim0_nfet model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2060 530 0 1 {name=l57 lab=trim_foot0}
C {lab_pin.sym} 2060 590 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2060 560 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2020 560 0 0 {name=l60 lab=trim0}
T {1 fin rvt: 0.4 uA a fin like the
replica, low leakage at 125 C} 1980 608 0 0 0.2 0.2 {}
C {asap7/res.sym} 200 790 0 0 {name=R_degenerate0 value="\{4.1meg*rscale\}"}
C {lab_pin.sym} 200 760 0 1 {name=l61 lab=source0_p}
C {lab_pin.sym} 200 820 0 1 {name=l62 lab=source0_n}
T {4.1meg: weight 1 gives close to 2/R, and
stays linear to 0.8 V of input} 140 838 0 0 0.2 0.2 {}
C {asap7/res.sym} 660 790 0 0 {name=R_keep0 value="\{1g*rscale\}"}
C {lab_pin.sym} 660 760 0 1 {name=l63 lab=trim_foot0}
C {lab_pin.sym} 660 820 0 1 {name=l64 lab=vss}
T {1 GOhm: a DC path for a disabled
weight's floating nodes, under 0.3 nA
through it} 600 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 790 0 0 {name=N_pair1_p_nfet model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1140 760 0 1 {name=l65 lab=drain_a}
C {lab_pin.sym} 1140 820 0 1 {name=l66 lab=source1_p}
C {lab_pin.sym} 1140 790 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1100 790 0 0 {name=l68 lab=hold_p}
T {2 fins slvt: weak inversion at 0.2 uA a
fin, 0.19 V tail headroom} 1060 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 790 0 0 {name=N_pair1_n_nfet model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1600 760 0 1 {name=l69 lab=drain_b}
C {lab_pin.sym} 1600 820 0 1 {name=l70 lab=source1_n}
C {lab_pin.sym} 1600 790 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1560 790 0 0 {name=l72 lab=hold_n}
T {matches the other half} 1520 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 790 0 0 {name=N_tail1_p_nfet model=nmos_lvt l=200n nfin=2}
C {lab_pin.sym} 2060 760 0 1 {name=l73 lab=source1_p}
C {lab_pin.sym} 2060 820 0 1 {name=l74 lab=trim_foot1}
C {lab_pin.sym} 2060 790 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2020 790 0 0 {name=l76 lab=tail_bias}
T {2 fins: 0.4 uA, binary weight 2} 1980 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1020 0 0 {name=N_tail1_n_nfet model=nmos_lvt l=200n nfin=2}
C {lab_pin.sym} 220 990 0 1 {name=l77 lab=source1_n}
C {lab_pin.sym} 220 1050 0 1 {name=l78 lab=trim_foot1}
C {lab_pin.sym} 220 1020 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 180 1020 0 0 {name=l80 lab=tail_bias}
T {matches the other half} 140 1068 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1020 0 0 {name=N_trim1_nfet model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 680 990 0 1 {name=l81 lab=trim_foot1}
C {lab_pin.sym} 680 1050 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 680 1020 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 640 1020 0 0 {name=l84 lab=trim1}
T {2 fins rvt: 0.4 uA a fin like the
replica, low leakage at 125 C} 600 1068 0 0 0.2 0.2 {}
C {asap7/res.sym} 1120 1020 0 0 {name=R_degenerate1 value="\{2.05meg*rscale\}"}
C {lab_pin.sym} 1120 990 0 1 {name=l85 lab=source1_p}
C {lab_pin.sym} 1120 1050 0 1 {name=l86 lab=source1_n}
T {2.05meg: weight 2 gives close to 2/R,
and stays linear to 0.8 V of input} 1060 1068 0 0 0.2 0.2 {}
C {asap7/res.sym} 1580 1020 0 0 {name=R_keep1 value="\{1g*rscale\}"}
C {lab_pin.sym} 1580 990 0 1 {name=l87 lab=trim_foot1}
C {lab_pin.sym} 1580 1050 0 1 {name=l88 lab=vss}
T {1 GOhm: a DC path for a disabled
weight's floating nodes, under 0.3 nA
through it} 1520 1068 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 1020 0 0 {name=N_pair2_p_nfet model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2060 990 0 1 {name=l89 lab=drain_a}
C {lab_pin.sym} 2060 1050 0 1 {name=l90 lab=source2_p}
C {lab_pin.sym} 2060 1020 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2020 1020 0 0 {name=l92 lab=hold_p}
T {4 fins slvt: weak inversion at 0.2 uA a
fin, 0.19 V tail headroom} 1980 1068 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1250 0 0 {name=N_pair2_n_nfet model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 220 1220 0 1 {name=l93 lab=drain_b}
C {lab_pin.sym} 220 1280 0 1 {name=l94 lab=source2_n}
C {lab_pin.sym} 220 1250 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 180 1250 0 0 {name=l96 lab=hold_n}
T {matches the other half} 140 1298 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1250 0 0 {name=N_tail2_p_nfet model=nmos_lvt l=200n nfin=4}
C {lab_pin.sym} 680 1220 0 1 {name=l97 lab=source2_p}
C {lab_pin.sym} 680 1280 0 1 {name=l98 lab=trim_foot2}
C {lab_pin.sym} 680 1250 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 640 1250 0 0 {name=l100 lab=tail_bias}
T {4 fins: 0.8 uA, binary weight 4} 600 1298 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 1250 0 0 {name=N_tail2_n_nfet model=nmos_lvt l=200n nfin=4}
C {lab_pin.sym} 1140 1220 0 1 {name=l101 lab=source2_n}
C {lab_pin.sym} 1140 1280 0 1 {name=l102 lab=trim_foot2}
C {lab_pin.sym} 1140 1250 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1100 1250 0 0 {name=l104 lab=tail_bias}
T {matches the other half} 1060 1298 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 1250 0 0 {name=N_trim2_nfet model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1600 1220 0 1 {name=l105 lab=trim_foot2}
C {lab_pin.sym} 1600 1280 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1600 1250 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1560 1250 0 0 {name=l108 lab=trim2}
T {4 fins rvt: 0.4 uA a fin like the
replica, low leakage at 125 C} 1520 1298 0 0 0.2 0.2 {}
C {asap7/res.sym} 2040 1250 0 0 {name=R_degenerate2 value="\{1.025meg*rscale\}"}
C {lab_pin.sym} 2040 1220 0 1 {name=l109 lab=source2_p}
C {lab_pin.sym} 2040 1280 0 1 {name=l110 lab=source2_n}
T {1.025meg: weight 4 gives close to 2/R,
and stays linear to 0.8 V of input} 1980 1298 0 0 0.2 0.2 {}
C {asap7/res.sym} 200 1480 0 0 {name=R_keep2 value="\{1g*rscale\}"}
C {lab_pin.sym} 200 1450 0 1 {name=l111 lab=trim_foot2}
C {lab_pin.sym} 200 1510 0 1 {name=l112 lab=vss}
T {1 GOhm: a DC path for a disabled
weight's floating nodes, under 0.3 nA
through it} 140 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1480 0 0 {name=N_pair3_p_nfet model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 680 1450 0 1 {name=l113 lab=drain_a}
C {lab_pin.sym} 680 1510 0 1 {name=l114 lab=source3_p}
C {lab_pin.sym} 680 1480 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 640 1480 0 0 {name=l116 lab=hold_p}
T {8 fins slvt: weak inversion at 0.2 uA a
fin, 0.19 V tail headroom} 600 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 1480 0 0 {name=N_pair3_n_nfet model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1140 1450 0 1 {name=l117 lab=drain_b}
C {lab_pin.sym} 1140 1510 0 1 {name=l118 lab=source3_n}
C {lab_pin.sym} 1140 1480 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1100 1480 0 0 {name=l120 lab=hold_n}
T {matches the other half} 1060 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 1480 0 0 {name=N_tail3_p_nfet model=nmos_lvt l=200n nfin=8}
C {lab_pin.sym} 1600 1450 0 1 {name=l121 lab=source3_p}
C {lab_pin.sym} 1600 1510 0 1 {name=l122 lab=trim_foot3}
C {lab_pin.sym} 1600 1480 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1560 1480 0 0 {name=l124 lab=tail_bias}
T {8 fins: 1.6 uA, binary weight 8} 1520 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 1480 0 0 {name=N_tail3_n_nfet model=nmos_lvt l=200n nfin=8}
C {lab_pin.sym} 2060 1450 0 1 {name=l125 lab=source3_n}
C {lab_pin.sym} 2060 1510 0 1 {name=l126 lab=trim_foot3}
C {lab_pin.sym} 2060 1480 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2020 1480 0 0 {name=l128 lab=tail_bias}
T {matches the other half} 1980 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1710 0 0 {name=N_trim3_nfet model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 220 1680 0 1 {name=l129 lab=trim_foot3}
C {lab_pin.sym} 220 1740 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 220 1710 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 180 1710 0 0 {name=l132 lab=trim3}
T {8 fins rvt: 0.4 uA a fin like the
replica, low leakage at 125 C} 140 1758 0 0 0.2 0.2 {}
C {asap7/res.sym} 660 1710 0 0 {name=R_degenerate3 value="\{512.5k*rscale\}"}
C {lab_pin.sym} 660 1680 0 1 {name=l133 lab=source3_p}
C {lab_pin.sym} 660 1740 0 1 {name=l134 lab=source3_n}
T {512.5k: weight 8 gives close to 2/R, and
stays linear to 0.8 V of input} 600 1758 0 0 0.2 0.2 {}
C {asap7/res.sym} 1120 1710 0 0 {name=R_keep3 value="\{1g*rscale\}"}
C {lab_pin.sym} 1120 1680 0 1 {name=l135 lab=trim_foot3}
C {lab_pin.sym} 1120 1740 0 1 {name=l136 lab=vss}
T {1 GOhm: a DC path for a disabled
weight's floating nodes, under 0.3 nA
through it} 1060 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 1710 0 0 {name=N_pair4_p_nfet model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1600 1680 0 1 {name=l137 lab=drain_a}
C {lab_pin.sym} 1600 1740 0 1 {name=l138 lab=source4_p}
C {lab_pin.sym} 1600 1710 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1560 1710 0 0 {name=l140 lab=hold_p}
T {16 fins slvt: weak inversion at 0.2 uA a
fin, 0.19 V tail headroom} 1520 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 1710 0 0 {name=N_pair4_n_nfet model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2060 1680 0 1 {name=l141 lab=drain_b}
C {lab_pin.sym} 2060 1740 0 1 {name=l142 lab=source4_n}
C {lab_pin.sym} 2060 1710 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1710 0 0 {name=l144 lab=hold_n}
T {matches the other half} 1980 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1940 0 0 {name=N_tail4_p_nfet model=nmos_lvt l=200n nfin=16}
C {lab_pin.sym} 220 1910 0 1 {name=l145 lab=source4_p}
C {lab_pin.sym} 220 1970 0 1 {name=l146 lab=trim_foot4}
C {lab_pin.sym} 220 1940 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 180 1940 0 0 {name=l148 lab=tail_bias}
T {16 fins: 3.2 uA, binary weight 16} 140 1988 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1940 0 0 {name=N_tail4_n_nfet model=nmos_lvt l=200n nfin=16}
C {lab_pin.sym} 680 1910 0 1 {name=l149 lab=source4_n}
C {lab_pin.sym} 680 1970 0 1 {name=l150 lab=trim_foot4}
C {lab_pin.sym} 680 1940 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 640 1940 0 0 {name=l152 lab=tail_bias}
T {matches the other half} 600 1988 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 1940 0 0 {name=N_trim4_nfet model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1140 1910 0 1 {name=l153 lab=trim_foot4}
C {lab_pin.sym} 1140 1970 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1140 1940 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1100 1940 0 0 {name=l156 lab=trim4}
T {16 fins rvt: 0.4 uA a fin like the
replica, low leakage at 125 C} 1060 1988 0 0 0.2 0.2 {}
C {asap7/res.sym} 1580 1940 0 0 {name=R_degenerate4 value="\{256.25k*rscale\}"}
C {lab_pin.sym} 1580 1910 0 1 {name=l157 lab=source4_p}
C {lab_pin.sym} 1580 1970 0 1 {name=l158 lab=source4_n}
T {256.25k: weight 16 gives close to 2/R,
and stays linear to 0.8 V of input} 1520 1988 0 0 0.2 0.2 {}
C {asap7/res.sym} 2040 1940 0 0 {name=R_keep4 value="\{1g*rscale\}"}
C {lab_pin.sym} 2040 1910 0 1 {name=l159 lab=trim_foot4}
C {lab_pin.sym} 2040 1970 0 1 {name=l160 lab=vss}
T {1 GOhm: a DC path for a disabled
weight's floating nodes, under 0.3 nA
through it} 1980 1988 0 0 0.2 0.2 {}
T {Self-cascoded mirrors} 140 2075 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 2170 0 0 {name=N_load_a_top_pfet model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 220 2200 0 1 {name=l161 lab=drain_a}
C {lab_pin.sym} 220 2140 0 1 {name=l162 lab=load_a_middle}
C {lab_pin.sym} 220 2170 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 180 2170 0 0 {name=l164 lab=drain_a}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 140 2218 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 2170 0 0 {name=N_load_a_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {lab_pin.sym} 680 2200 0 1 {name=l165 lab=load_a_middle}
C {lab_pin.sym} 680 2140 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 680 2170 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 640 2170 0 0 {name=l168 lab=drain_a}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the input pair drain
headroom at code 31} 600 2218 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 2170 0 0 {name=N_load_b_top_pfet model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1140 2200 0 1 {name=l169 lab=drain_b}
C {lab_pin.sym} 1140 2140 0 1 {name=l170 lab=load_b_middle}
C {lab_pin.sym} 1140 2170 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1100 2170 0 0 {name=l172 lab=drain_b}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 1060 2218 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 2170 0 0 {name=N_load_b_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {lab_pin.sym} 1600 2200 0 1 {name=l173 lab=load_b_middle}
C {lab_pin.sym} 1600 2140 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1600 2170 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1560 2170 0 0 {name=l176 lab=drain_b}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the input pair drain
headroom at code 31} 1520 2218 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 2170 0 0 {name=N_source_out_top_pfet model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 2060 2200 0 1 {name=l177 lab=out}
C {lab_pin.sym} 2060 2140 0 1 {name=l178 lab=source_out_middle}
C {lab_pin.sym} 2060 2170 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2020 2170 0 0 {name=l180 lab=drain_b}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 1980 2218 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 2400 0 0 {name=N_source_out_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {lab_pin.sym} 220 2430 0 1 {name=l181 lab=source_out_middle}
C {lab_pin.sym} 220 2370 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 220 2400 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 180 2400 0 0 {name=l184 lab=drain_b}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the input pair drain
headroom at code 31} 140 2448 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 2400 0 0 {name=N_copy_a_top_pfet model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 680 2430 0 1 {name=l185 lab=sink_reference}
C {lab_pin.sym} 680 2370 0 1 {name=l186 lab=copy_a_middle}
C {lab_pin.sym} 680 2400 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 640 2400 0 0 {name=l188 lab=drain_a}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 600 2448 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 2400 0 0 {name=N_copy_a_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {lab_pin.sym} 1140 2430 0 1 {name=l189 lab=copy_a_middle}
C {lab_pin.sym} 1140 2370 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1140 2400 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1100 2400 0 0 {name=l192 lab=drain_a}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the input pair drain
headroom at code 31} 1060 2448 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 2400 0 0 {name=N_sink_diode_top_nfet model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1600 2370 0 1 {name=l193 lab=sink_reference}
C {lab_pin.sym} 1600 2430 0 1 {name=l194 lab=sink_diode_middle}
C {lab_pin.sym} 1600 2400 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1560 2400 0 0 {name=l196 lab=sink_reference}
T {8 fins slvt, 40n: holds the drain of the
100 nm device below, so the output
current moves little with vctrl} 1520 2448 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 2400 0 0 {name=N_sink_diode_bottom_nfet model=nmos_lvt l=100n nfin=4}
C {lab_pin.sym} 2060 2370 0 1 {name=l197 lab=sink_diode_middle}
C {lab_pin.sym} 2060 2430 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 2060 2400 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l200 lab=sink_reference}
T {4 fins, 100 nm: stays saturated down to
vctrl = 0.19 V} 1980 2448 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 2630 0 0 {name=N_sink_out_top_nfet model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 220 2600 0 1 {name=l201 lab=out}
C {lab_pin.sym} 220 2660 0 1 {name=l202 lab=sink_out_middle}
C {lab_pin.sym} 220 2630 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 180 2630 0 0 {name=l204 lab=sink_reference}
T {8 fins slvt, 40n: holds the drain of the
100 nm device below, so the output
current moves little with vctrl} 140 2678 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 2630 0 0 {name=N_sink_out_bottom_nfet model=nmos_lvt l=100n nfin=4}
C {lab_pin.sym} 680 2600 0 1 {name=l205 lab=sink_out_middle}
C {lab_pin.sym} 680 2660 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 680 2630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 640 2630 0 0 {name=l208 lab=sink_reference}
T {4 fins, 100 nm: stays saturated down to
vctrl = 0.19 V} 600 2678 0 0 0.2 0.2 {}
T {Steering} 140 2765 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 2860 0 0 {name=N_steer_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 2830 0 1 {name=l209 lab=out}
C {lab_pin.sym} 220 2890 0 1 {name=l210 lab=vctrl}
C {lab_pin.sym} 220 2860 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 180 2860 0 0 {name=l212 lab=gate}
T {1 fin: 8 kOhm is enough for 3 uA and
keeps the charge small} 140 2908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 2860 0 0 {name=N_steer_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 2890 0 1 {name=l213 lab=out}
C {lab_pin.sym} 680 2830 0 1 {name=l214 lab=vctrl}
C {lab_pin.sym} 680 2860 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 640 2860 0 0 {name=l216 lab=gate_b}
T {1 fin: matches the nfet} 600 2908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 2860 0 0 {name=N_dump_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 2830 0 1 {name=l217 lab=out}
C {lab_pin.sym} 1140 2890 0 1 {name=l218 lab=dump}
C {lab_pin.sym} 1140 2860 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1100 2860 0 0 {name=l220 lab=gate_b}
T {1 fin: same switch to the dump node} 1060 2908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 2860 0 0 {name=N_dump_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 2890 0 1 {name=l221 lab=out}
C {lab_pin.sym} 1600 2830 0 1 {name=l222 lab=dump}
C {lab_pin.sym} 1600 2860 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1560 2860 0 0 {name=l224 lab=gate}
T {1 fin: matches the nfet} 1520 2908 0 0 0.2 0.2 {}
T {Dump follower} 140 2995 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 3090 0 0 {name=N_follow_in_nfet model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 220 3060 0 1 {name=l225 lab=follow_mirror}
C {lab_pin.sym} 220 3120 0 1 {name=l226 lab=follow_tail}
C {lab_pin.sym} 220 3090 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 180 3090 0 0 {name=l228 lab=vctrl}
T {4 fins slvt: works down to vctrl = 0.2 V} 140 3138 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 3090 0 0 {name=N_follow_out_nfet model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 680 3060 0 1 {name=l229 lab=dump}
C {lab_pin.sym} 680 3120 0 1 {name=l230 lab=follow_tail}
C {lab_pin.sym} 680 3090 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 640 3090 0 0 {name=l232 lab=dump}
T {matches the input device} 600 3138 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 3090 0 0 {name=N_follow_mirror_pfet model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1140 3120 0 1 {name=l233 lab=follow_mirror}
C {lab_pin.sym} 1140 3060 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 1140 3090 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1100 3090 0 0 {name=l236 lab=follow_mirror}
T {2 fins, 40 nm: mirror load} 1060 3138 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 3090 0 0 {name=N_follow_load_pfet model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1600 3120 0 1 {name=l237 lab=dump}
C {lab_pin.sym} 1600 3060 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 1600 3090 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1560 3090 0 0 {name=l240 lab=follow_mirror}
T {matches the diode} 1520 3138 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 3090 0 0 {name=N_follow_tail_nfet model=nmos_lvt l=200n nfin=32}
C {lab_pin.sym} 2060 3060 0 1 {name=l241 lab=follow_tail}
C {lab_pin.sym} 2060 3120 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 2060 3090 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2020 3090 0 0 {name=l244 lab=tail_bias}
T {32 fins: 6.4 uA, so dump stays near
vctrl while it takes the full pump
current} 1980 3138 0 0 0.2 0.2 {}
