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
T {Follower reference} 140 5 0 0 0.35 0.35 {}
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
C {lab_pin.sym} 1140 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1140 130 0 1 {name=l10 lab=reference}
C {lab_pin.sym} 1140 100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1100 100 0 0 {name=l12 lab=reference}
T {2 fins, 40 nm: 5 uA diode} 1060 148 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 100 0 0 {name=N_copy_pfet model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1600 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1600 130 0 1 {name=l14 lab=tail_bias}
C {lab_pin.sym} 1600 100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1560 100 0 0 {name=l16 lab=reference}
T {2 fins, 40 nm: copies 5 uA into the tail
diode} 1520 148 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 100 0 0 {name=N_tail_diode_nfet model=nmos_lvt l=200n nfin=33}
C {lab_pin.sym} 2060 70 0 1 {name=l17 lab=tail_bias}
C {lab_pin.sym} 2060 130 0 1 {name=l18 lab=foot}
C {lab_pin.sym} 2060 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l20 lab=tail_bias}
T {33 fins, 200 nm: moderate inversion, and
the follower tail copies it four times} 1980 148 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 330 0 0 {name=N_foot_nfet model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 220 300 0 1 {name=l21 lab=foot}
C {lab_pin.sym} 220 360 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 220 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 180 330 0 0 {name=l24 lab=en}
T {16 fins rvt: 15 mV under 30 uA, and with
en low it stops the legs and the follower
at 125 C} 140 378 0 0 0.2 0.2 {}
T {Input pair} 140 465 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 560 0 0 {name=N_input_p_nfet model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 220 530 0 1 {name=l25 lab=drain_a}
C {lab_pin.sym} 220 590 0 1 {name=l26 lab=source_p}
C {lab_pin.sym} 220 560 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 180 560 0 0 {name=l28 lab=hold_p}
T {32 fins slvt: 0.1 uA at 30 mV of gate
voltage, so the low side still conducts
with 0.05 V at its gate} 140 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 560 0 0 {name=N_input_n_nfet model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 680 530 0 1 {name=l29 lab=drain_b}
C {lab_pin.sym} 680 590 0 1 {name=l30 lab=source_n}
C {lab_pin.sym} 680 560 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 640 560 0 0 {name=l32 lab=hold_n}
T {matches the other half} 600 608 0 0 0.2 0.2 {}
T {Trimmed legs} 140 695 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 790 0 0 {name=N_switch0_p_nfet model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 220 760 0 1 {name=l33 lab=source_p}
C {lab_pin.sym} 220 820 0 1 {name=l34 lab=leg0_p}
C {lab_pin.sym} 220 790 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 180 790 0 0 {name=l36 lab=trim0}
T {1 fin, 40 nm: the on-resistance stays a
fixed share of the leg's resistor, and the
long channel holds off leakage at 125 C} 140 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 790 0 0 {name=N_switch0_n_nfet model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 680 760 0 1 {name=l37 lab=source_n}
C {lab_pin.sym} 680 820 0 1 {name=l38 lab=leg0_n}
C {lab_pin.sym} 680 790 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 640 790 0 0 {name=l40 lab=trim0}
T {matches the other half} 600 838 0 0 0.2 0.2 {}
C {asap7/res.sym} 1120 790 0 0 {name=R_leg0_p value="\{7.76meg*rscale\}"}
C {lab_pin.sym} 1120 760 0 1 {name=l41 lab=leg0_p}
C {lab_pin.sym} 1120 820 0 1 {name=l42 lab=foot}
T {7.76meg: 16 times the largest leg, so
conductance and current follow the code} 1060 838 0 0 0.2 0.2 {}
C {asap7/res.sym} 1580 790 0 0 {name=R_leg0_n value="\{7.76meg*rscale\}"}
C {lab_pin.sym} 1580 760 0 1 {name=l43 lab=leg0_n}
C {lab_pin.sym} 1580 820 0 1 {name=l44 lab=foot}
T {matches the other half} 1520 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1020 0 0 {name=N_switch1_p_nfet model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 990 0 1 {name=l45 lab=source_p}
C {lab_pin.sym} 220 1050 0 1 {name=l46 lab=leg1_p}
C {lab_pin.sym} 220 1020 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 180 1020 0 0 {name=l48 lab=trim1}
T {2 fins, 40 nm: the on-resistance stays a
fixed share of the leg's resistor, and the
long channel holds off leakage at 125 C} 140 1068 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1020 0 0 {name=N_switch1_n_nfet model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 680 990 0 1 {name=l49 lab=source_n}
C {lab_pin.sym} 680 1050 0 1 {name=l50 lab=leg1_n}
C {lab_pin.sym} 680 1020 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 640 1020 0 0 {name=l52 lab=trim1}
T {matches the other half} 600 1068 0 0 0.2 0.2 {}
C {asap7/res.sym} 1120 1020 0 0 {name=R_leg1_p value="\{3.88meg*rscale\}"}
C {lab_pin.sym} 1120 990 0 1 {name=l53 lab=leg1_p}
C {lab_pin.sym} 1120 1050 0 1 {name=l54 lab=foot}
T {3.88meg: 8 times the largest leg, so
conductance and current follow the code} 1060 1068 0 0 0.2 0.2 {}
C {asap7/res.sym} 1580 1020 0 0 {name=R_leg1_n value="\{3.88meg*rscale\}"}
C {lab_pin.sym} 1580 990 0 1 {name=l55 lab=leg1_n}
C {lab_pin.sym} 1580 1050 0 1 {name=l56 lab=foot}
T {matches the other half} 1520 1068 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1250 0 0 {name=N_switch2_p_nfet model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 220 1220 0 1 {name=l57 lab=source_p}
C {lab_pin.sym} 220 1280 0 1 {name=l58 lab=leg2_p}
C {lab_pin.sym} 220 1250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 180 1250 0 0 {name=l60 lab=trim2}
T {4 fins, 40 nm: the on-resistance stays a
fixed share of the leg's resistor, and the
long channel holds off leakage at 125 C} 140 1298 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1250 0 0 {name=N_switch2_n_nfet model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 680 1220 0 1 {name=l61 lab=source_n}
C {lab_pin.sym} 680 1280 0 1 {name=l62 lab=leg2_n}
C {lab_pin.sym} 680 1250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 640 1250 0 0 {name=l64 lab=trim2}
T {matches the other half} 600 1298 0 0 0.2 0.2 {}
C {asap7/res.sym} 1120 1250 0 0 {name=R_leg2_p value="\{1.94meg*rscale\}"}
C {lab_pin.sym} 1120 1220 0 1 {name=l65 lab=leg2_p}
C {lab_pin.sym} 1120 1280 0 1 {name=l66 lab=foot}
T {1.94meg: 4 times the largest leg, so
conductance and current follow the code} 1060 1298 0 0 0.2 0.2 {}
C {asap7/res.sym} 1580 1250 0 0 {name=R_leg2_n value="\{1.94meg*rscale\}"}
C {lab_pin.sym} 1580 1220 0 1 {name=l67 lab=leg2_n}
C {lab_pin.sym} 1580 1280 0 1 {name=l68 lab=foot}
T {matches the other half} 1520 1298 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1480 0 0 {name=N_switch3_p_nfet model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 220 1450 0 1 {name=l69 lab=source_p}
C {lab_pin.sym} 220 1510 0 1 {name=l70 lab=leg3_p}
C {lab_pin.sym} 220 1480 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 180 1480 0 0 {name=l72 lab=trim3}
T {8 fins, 40 nm: the on-resistance stays a
fixed share of the leg's resistor, and the
long channel holds off leakage at 125 C} 140 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1480 0 0 {name=N_switch3_n_nfet model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 680 1450 0 1 {name=l73 lab=source_n}
C {lab_pin.sym} 680 1510 0 1 {name=l74 lab=leg3_n}
C {lab_pin.sym} 680 1480 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 640 1480 0 0 {name=l76 lab=trim3}
T {matches the other half} 600 1528 0 0 0.2 0.2 {}
C {asap7/res.sym} 1120 1480 0 0 {name=R_leg3_p value="\{970k*rscale\}"}
C {lab_pin.sym} 1120 1450 0 1 {name=l77 lab=leg3_p}
C {lab_pin.sym} 1120 1510 0 1 {name=l78 lab=foot}
T {970k: 2 times the largest leg, so
conductance and current follow the code} 1060 1528 0 0 0.2 0.2 {}
C {asap7/res.sym} 1580 1480 0 0 {name=R_leg3_n value="\{970k*rscale\}"}
C {lab_pin.sym} 1580 1450 0 1 {name=l79 lab=leg3_n}
C {lab_pin.sym} 1580 1510 0 1 {name=l80 lab=foot}
T {matches the other half} 1520 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1710 0 0 {name=N_switch4_p_nfet model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 220 1680 0 1 {name=l81 lab=source_p}
C {lab_pin.sym} 220 1740 0 1 {name=l82 lab=leg4_p}
C {lab_pin.sym} 220 1710 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 180 1710 0 0 {name=l84 lab=trim4}
T {16 fins, 40 nm: the on-resistance stays a
fixed share of the leg's resistor, and the
long channel holds off leakage at 125 C} 140 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1710 0 0 {name=N_switch4_n_nfet model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 680 1680 0 1 {name=l85 lab=source_n}
C {lab_pin.sym} 680 1740 0 1 {name=l86 lab=leg4_n}
C {lab_pin.sym} 680 1710 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 640 1710 0 0 {name=l88 lab=trim4}
T {matches the other half} 600 1758 0 0 0.2 0.2 {}
C {asap7/res.sym} 1120 1710 0 0 {name=R_leg4_p value="\{485k*rscale\}"}
C {lab_pin.sym} 1120 1680 0 1 {name=l89 lab=leg4_p}
C {lab_pin.sym} 1120 1740 0 1 {name=l90 lab=foot}
T {485k: with the input device's 1/gm of
about 50k, gm is 1.87 uA/V at code 16,
and each side carries 0.55 uA} 1060 1758 0 0 0.2 0.2 {}
C {asap7/res.sym} 1580 1710 0 0 {name=R_leg4_n value="\{485k*rscale\}"}
C {lab_pin.sym} 1580 1680 0 1 {name=l91 lab=leg4_n}
C {lab_pin.sym} 1580 1740 0 1 {name=l92 lab=foot}
T {matches the other half} 1520 1758 0 0 0.2 0.2 {}
T {Self-cascoded mirrors} 140 1845 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 1940 0 0 {name=N_load_a_top_pfet model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 220 1910 0 1 {name=l93 lab=load_a_middle}
C {lab_pin.sym} 220 1970 0 1 {name=l94 lab=drain_a}
C {lab_pin.sym} 220 1940 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 180 1940 0 0 {name=l96 lab=drain_a}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 140 1988 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 1940 0 0 {name=N_load_a_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {lab_pin.sym} 680 1910 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 680 1970 0 1 {name=l98 lab=load_a_middle}
C {lab_pin.sym} 680 1940 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 640 1940 0 0 {name=l100 lab=drain_a}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the high-side input
device drain headroom} 600 1988 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 1940 0 0 {name=N_load_b_top_pfet model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1140 1910 0 1 {name=l101 lab=load_b_middle}
C {lab_pin.sym} 1140 1970 0 1 {name=l102 lab=drain_b}
C {lab_pin.sym} 1140 1940 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1100 1940 0 0 {name=l104 lab=drain_b}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 1060 1988 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 1940 0 0 {name=N_load_b_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {lab_pin.sym} 1600 1910 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1600 1970 0 1 {name=l106 lab=load_b_middle}
C {lab_pin.sym} 1600 1940 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1560 1940 0 0 {name=l108 lab=drain_b}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the high-side input
device drain headroom} 1520 1988 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 1940 0 0 {name=N_source_out_top_pfet model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 2060 1910 0 1 {name=l109 lab=source_out_middle}
C {lab_pin.sym} 2060 1970 0 1 {name=l110 lab=out}
C {lab_pin.sym} 2060 1940 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2020 1940 0 0 {name=l112 lab=drain_b}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 1980 1988 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 2170 0 0 {name=N_source_out_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {lab_pin.sym} 220 2140 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 220 2200 0 1 {name=l114 lab=source_out_middle}
C {lab_pin.sym} 220 2170 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 180 2170 0 0 {name=l116 lab=drain_b}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the high-side input
device drain headroom} 140 2218 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 2170 0 0 {name=N_copy_a_top_pfet model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 680 2140 0 1 {name=l117 lab=copy_a_middle}
C {lab_pin.sym} 680 2200 0 1 {name=l118 lab=sink_reference}
C {lab_pin.sym} 680 2170 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 640 2170 0 0 {name=l120 lab=drain_a}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 600 2218 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 2170 0 0 {name=N_copy_a_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {lab_pin.sym} 1140 2140 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1140 2200 0 1 {name=l122 lab=copy_a_middle}
C {lab_pin.sym} 1140 2170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1100 2170 0 0 {name=l124 lab=drain_a}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the high-side input
device drain headroom} 1060 2218 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 2170 0 0 {name=N_sink_diode_top_nfet model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1600 2140 0 1 {name=l125 lab=sink_reference}
C {lab_pin.sym} 1600 2200 0 1 {name=l126 lab=sink_diode_middle}
C {lab_pin.sym} 1600 2170 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1560 2170 0 0 {name=l128 lab=sink_reference}
T {8 fins slvt, 40n: holds the drain of the
100 nm device below, so the output
current moves little with vctrl} 1520 2218 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 2170 0 0 {name=N_sink_diode_bottom_nfet model=nmos_lvt l=100n nfin=4}
C {lab_pin.sym} 2060 2140 0 1 {name=l129 lab=sink_diode_middle}
C {lab_pin.sym} 2060 2200 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2060 2170 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2020 2170 0 0 {name=l132 lab=sink_reference}
T {4 fins, 100 nm: stays saturated down to
vctrl = 0.19 V} 1980 2218 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 2400 0 0 {name=N_sink_out_top_nfet model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 220 2370 0 1 {name=l133 lab=out}
C {lab_pin.sym} 220 2430 0 1 {name=l134 lab=sink_out_middle}
C {lab_pin.sym} 220 2400 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 180 2400 0 0 {name=l136 lab=sink_reference}
T {8 fins slvt, 40n: holds the drain of the
100 nm device below, so the output
current moves little with vctrl} 140 2448 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 2400 0 0 {name=N_sink_out_bottom_nfet model=nmos_lvt l=100n nfin=4}
C {lab_pin.sym} 680 2370 0 1 {name=l137 lab=sink_out_middle}
C {lab_pin.sym} 680 2430 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 680 2400 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 640 2400 0 0 {name=l140 lab=sink_reference}
T {4 fins, 100 nm: stays saturated down to
vctrl = 0.19 V} 600 2448 0 0 0.2 0.2 {}
T {Steering} 140 2535 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 2630 0 0 {name=N_steer_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 2600 0 1 {name=l141 lab=out}
C {lab_pin.sym} 220 2660 0 1 {name=l142 lab=vctrl}
C {lab_pin.sym} 220 2630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 180 2630 0 0 {name=l144 lab=gate}
T {1 fin: the least charge at each gate
edge} 140 2678 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 2630 0 0 {name=N_steer_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 2600 0 1 {name=l145 lab=vctrl}
C {lab_pin.sym} 680 2660 0 1 {name=l146 lab=out}
C {lab_pin.sym} 680 2630 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 640 2630 0 0 {name=l148 lab=gate_b}
T {1 fin: matches the nfet} 600 2678 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 2630 0 0 {name=N_dump_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 2600 0 1 {name=l149 lab=out}
C {lab_pin.sym} 1140 2660 0 1 {name=l150 lab=dump}
C {lab_pin.sym} 1140 2630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1100 2630 0 0 {name=l152 lab=gate_b}
T {1 fin: same switch to the dump node} 1060 2678 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 2630 0 0 {name=N_dump_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 2600 0 1 {name=l153 lab=dump}
C {lab_pin.sym} 1600 2660 0 1 {name=l154 lab=out}
C {lab_pin.sym} 1600 2630 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1560 2630 0 0 {name=l156 lab=gate}
T {1 fin: matches the nfet} 1520 2678 0 0 0.2 0.2 {}
T {Dump follower} 140 2765 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 2860 0 0 {name=N_follow_in_nfet model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 220 2830 0 1 {name=l157 lab=follow_mirror}
C {lab_pin.sym} 220 2890 0 1 {name=l158 lab=follow_tail}
C {lab_pin.sym} 220 2860 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 180 2860 0 0 {name=l160 lab=vctrl}
T {16 fins slvt: works down to vctrl = 0.2 V} 140 2908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 2860 0 0 {name=N_follow_out_nfet model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 680 2830 0 1 {name=l161 lab=dump}
C {lab_pin.sym} 680 2890 0 1 {name=l162 lab=follow_tail}
C {lab_pin.sym} 680 2860 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 640 2860 0 0 {name=l164 lab=dump}
T {matches the input device} 600 2908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 2860 0 0 {name=N_follow_tail_nfet model=nmos_lvt l=200n nfin=132}
C {lab_pin.sym} 1140 2830 0 1 {name=l165 lab=follow_tail}
C {lab_pin.sym} 1140 2890 0 1 {name=l166 lab=foot}
C {lab_pin.sym} 1140 2860 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1100 2860 0 0 {name=l168 lab=tail_bias}
T {132 fins, 200 nm: 20 uA, so the
follower takes or gives 10 uA, over three
times the pump's output at code 31} 1060 2908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 2860 0 0 {name=N_follow_load_pfet model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1600 2830 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1600 2890 0 1 {name=l170 lab=dump}
C {lab_pin.sym} 1600 2860 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1560 2860 0 0 {name=l172 lab=follow_mirror}
T {copies the input side's current, so the
pair stays balanced when the tail leaves
saturation at the bottom of the range} 1520 2908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 2860 0 0 {name=N_follow_mirror_pfet model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2060 2830 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2060 2890 0 1 {name=l178 lab=follow_mirror}
C {lab_pin.sym} 2060 2860 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2020 2860 0 0 {name=l180 lab=follow_mirror}
T {8 fins slvt, 40 nm: the low diode
voltage leaves the input device
saturated at the top of the range} 1980 2908 0 0 0.2 0.2 {}
T {Operating point} 140 2995 0 0 0.35 0.35 {}
C {asap7/res.sym} 200 3090 0 0 {name=R_hold_p_keep value="\{10g*rscale\}"}
C {lab_pin.sym} 200 3060 0 1 {name=l173 lab=hold_p}
C {lab_pin.sym} 200 3120 0 1 {name=l174 lab=vss}
T {10 GOhm: a DC path for the held node,
under 0.1 mV of droop in a reference
period} 140 3138 0 0 0.2 0.2 {}
C {asap7/res.sym} 660 3090 0 0 {name=R_hold_n_keep value="\{10g*rscale\}"}
C {lab_pin.sym} 660 3060 0 1 {name=l175 lab=hold_n}
C {lab_pin.sym} 660 3120 0 1 {name=l176 lab=vss}
T {matches the other half} 600 3138 0 0 0.2 0.2 {}
