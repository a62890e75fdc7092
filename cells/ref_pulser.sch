v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference pulser} -300 -400 0 0 0.6 0.6 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=tap}
C {opin.sym} -300 -220 0 0 {name=p5 lab=ref_buf}
C {opin.sym} -300 -200 0 0 {name=p6 lab=sample}
C {opin.sym} -300 -180 0 0 {name=p7 lab=sample_b}
C {opin.sym} -300 -160 0 0 {name=p8 lab=gate}
C {opin.sym} -300 -140 0 0 {name=p9 lab=gate_b}
T {Reference receiver and buffer} 140 5 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 100 0 0 {name=N_receive_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=ref_b}
C {lab_pin.sym} 220 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=ref}
T {2 fins: small load on the 200 Ohm source} 140 148 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 100 0 0 {name=N_receive_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 70 0 1 {name=l5 lab=ref_b}
C {lab_pin.sym} 680 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 680 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=ref}
T {2 fins: matches the pfet} 600 148 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 100 0 0 {name=N_buffer_pfet model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1140 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1140 130 0 1 {name=l10 lab=ref_buf}
C {lab_pin.sym} 1140 100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1100 100 0 0 {name=l12 lab=ref_b}
T {4 fins: drives a kit flip-flop clock pin
and the delay stage} 1060 148 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 100 0 0 {name=N_buffer_nfet model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1600 70 0 1 {name=l13 lab=ref_buf}
C {lab_pin.sym} 1600 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1600 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1560 100 0 0 {name=l16 lab=ref_b}
T {4 fins: matches the pfet} 1520 148 0 0 0.2 0.2 {}
T {Sampling pulse} 140 235 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 330 0 0 {name=N_delay_pfet model=pmos_lvt l=240n nfin=4}
C {lab_pin.sym} 220 300 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 220 360 0 1 {name=l18 lab=delay}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 180 330 0 0 {name=l20 lab=ref_buf}
T {4 fins, 240 nm: one stage sets the 38 ps
pulse, and its gate load outweighs the
wire} 140 378 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 330 0 0 {name=N_delay_nfet model=nmos_lvt l=240n nfin=4}
C {lab_pin.sym} 680 300 0 1 {name=l21 lab=delay}
C {lab_pin.sym} 680 360 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 680 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 330 0 0 {name=l24 lab=ref_buf}
T {240 nm: matches the pfet} 600 378 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 330 0 0 {name=N_late_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 300 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1140 360 0 1 {name=l26 lab=late}
C {lab_pin.sym} 1140 330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1100 330 0 0 {name=l28 lab=delay}
T {2 fins: sharpens the slow delayed edge
that closes the sample} 1060 378 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 330 0 0 {name=N_late_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1600 300 0 1 {name=l29 lab=late}
C {lab_pin.sym} 1600 360 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1600 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1560 330 0 0 {name=l32 lab=delay}
T {2 fins: matches the pfet} 1520 378 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 330 0 0 {name=N_pulse_a_pfet model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2060 300 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2060 360 0 1 {name=l34 lab=pulse_stack}
C {lab_pin.sym} 2060 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2020 330 0 0 {name=l36 lab=ref_b}
T {4 fins: stack of two opens the pulse
through the pass gate} 1980 378 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 560 0 0 {name=N_pulse_b_pfet model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 530 0 1 {name=l37 lab=pulse_stack}
C {lab_pin.sym} 220 590 0 1 {name=l38 lab=pulse}
C {lab_pin.sym} 220 560 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 180 560 0 0 {name=l40 lab=late}
T {4 fins: as above} 140 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 560 0 0 {name=N_pulse_a_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 530 0 1 {name=l41 lab=pulse}
C {lab_pin.sym} 680 590 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 680 560 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 640 560 0 0 {name=l44 lab=ref_b}
T {2 fins: holds pulse low while ref is low} 600 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 560 0 0 {name=N_pulse_b_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 530 0 1 {name=l45 lab=pulse}
C {lab_pin.sym} 1140 590 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1140 560 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1100 560 0 0 {name=l48 lab=late}
T {2 fins: closes the sample on the sharp
edge of late} 1060 608 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 560 0 0 {name=N_sample_b_pfet model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1600 530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1600 590 0 1 {name=l50 lab=sample_b}
C {lab_pin.sym} 1600 560 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1560 560 0 0 {name=l52 lab=pulse}
T {3 fins: drives the sampler's pfet gates} 1520 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 560 0 0 {name=N_sample_b_nfet model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2060 530 0 1 {name=l53 lab=sample_b}
C {lab_pin.sym} 2060 590 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2060 560 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 560 0 0 {name=l56 lab=pulse}
T {3 fins: matches the pfet} 1980 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 790 0 0 {name=N_pass_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 760 0 1 {name=l57 lab=pulse}
C {lab_pin.sym} 220 820 0 1 {name=l58 lab=sample}
C {lab_pin.sym} 220 790 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 180 790 0 0 {name=l60 lab=vdd}
T {always on, 1 fin: delays sample like the
inverter on sample_b, within 1.5 ps} 140 838 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 790 0 0 {name=N_pass_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 760 0 1 {name=l61 lab=sample}
C {lab_pin.sym} 680 820 0 1 {name=l62 lab=pulse}
C {lab_pin.sym} 680 790 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 640 790 0 0 {name=l64 lab=vss}
T {matches the nfet of the same gate} 600 838 0 0 0.2 0.2 {}
T {Tap buffer} 140 925 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 1020 0 0 {name=N_clock_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 990 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 220 1050 0 1 {name=l66 lab=clock}
C {lab_pin.sym} 220 1020 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 180 1020 0 0 {name=l68 lab=tap}
T {1 fin: light load on the ring's tap, and
enough for the ten pass gates} 140 1068 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1020 0 0 {name=N_clock_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 990 0 1 {name=l69 lab=clock}
C {lab_pin.sym} 680 1050 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 680 1020 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 640 1020 0 0 {name=l72 lab=tap}
T {1 fin: matches the pfet} 600 1068 0 0 0.2 0.2 {}
T {Ring period counter} 140 1155 0 0 0.35 0.35 {}
C {asap7/nfet.sym} 200 1250 0 0 {name=N_count1_pass_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1220 0 1 {name=l73 lab=late}
C {lab_pin.sym} 220 1280 0 1 {name=l74 lab=store1}
C {lab_pin.sym} 220 1250 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 180 1250 0 0 {name=l76 lab=clock}
T {1 fin: open while tap is low} 140 1298 0 0 0.2 0.2 {}
C {asap7/res.sym} 660 1250 0 0 {name=R_count1_keep value="\{100meg*rscale\}"}
C {lab_pin.sym} 660 1220 0 1 {name=l77 lab=late}
C {lab_pin.sym} 660 1280 0 1 {name=l78 lab=store1}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 600 1298 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 1250 0 0 {name=N_count1_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 1220 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1140 1280 0 1 {name=l80 lab=count1}
C {lab_pin.sym} 1140 1250 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1100 1250 0 0 {name=l82 lab=store1}
T {1 fin: minimum} 1060 1298 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 1250 0 0 {name=N_count1_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 1220 0 1 {name=l83 lab=count1}
C {lab_pin.sym} 1600 1280 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1600 1250 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1560 1250 0 0 {name=l86 lab=store1}
T {1 fin: minimum} 1520 1298 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 1250 0 0 {name=N_count2_pass_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 1220 0 1 {name=l87 lab=store2}
C {lab_pin.sym} 2060 1280 0 1 {name=l88 lab=count1}
C {lab_pin.sym} 2060 1250 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2020 1250 0 0 {name=l90 lab=clock}
T {1 fin: open while tap is high} 1980 1298 0 0 0.2 0.2 {}
C {asap7/res.sym} 200 1480 0 0 {name=R_count2_keep value="\{100meg*rscale\}"}
C {lab_pin.sym} 200 1450 0 1 {name=l91 lab=count1}
C {lab_pin.sym} 200 1510 0 1 {name=l92 lab=store2}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 140 1528 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 1480 0 0 {name=N_count2_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 1450 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 680 1510 0 1 {name=l94 lab=count2}
C {lab_pin.sym} 680 1480 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 640 1480 0 0 {name=l96 lab=store2}
T {1 fin: minimum} 600 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 1480 0 0 {name=N_count2_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 1450 0 1 {name=l97 lab=count2}
C {lab_pin.sym} 1140 1510 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1140 1480 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1100 1480 0 0 {name=l100 lab=store2}
T {1 fin: minimum} 1060 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 1480 0 0 {name=N_count3_pass_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 1450 0 1 {name=l101 lab=count2}
C {lab_pin.sym} 1600 1510 0 1 {name=l102 lab=store3}
C {lab_pin.sym} 1600 1480 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1560 1480 0 0 {name=l104 lab=clock}
T {1 fin: open while tap is low} 1520 1528 0 0 0.2 0.2 {}
C {asap7/res.sym} 2040 1480 0 0 {name=R_count3_keep value="\{100meg*rscale\}"}
C {lab_pin.sym} 2040 1450 0 1 {name=l105 lab=count2}
C {lab_pin.sym} 2040 1510 0 1 {name=l106 lab=store3}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 1980 1528 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1710 0 0 {name=N_count3_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1680 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 220 1740 0 1 {name=l108 lab=count3}
C {lab_pin.sym} 220 1710 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 180 1710 0 0 {name=l110 lab=store3}
T {1 fin: minimum} 140 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1710 0 0 {name=N_count3_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 1680 0 1 {name=l111 lab=count3}
C {lab_pin.sym} 680 1740 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 680 1710 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 640 1710 0 0 {name=l114 lab=store3}
T {1 fin: minimum} 600 1758 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 1710 0 0 {name=N_count4_pass_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 1680 0 1 {name=l115 lab=store4}
C {lab_pin.sym} 1140 1740 0 1 {name=l116 lab=count3}
C {lab_pin.sym} 1140 1710 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1100 1710 0 0 {name=l118 lab=clock}
T {1 fin: open while tap is high} 1060 1758 0 0 0.2 0.2 {}
C {asap7/res.sym} 1580 1710 0 0 {name=R_count4_keep value="\{100meg*rscale\}"}
C {lab_pin.sym} 1580 1680 0 1 {name=l119 lab=count3}
C {lab_pin.sym} 1580 1740 0 1 {name=l120 lab=store4}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 1520 1758 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 1710 0 0 {name=N_count4_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 1680 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2060 1740 0 1 {name=l122 lab=count4}
C {lab_pin.sym} 2060 1710 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2020 1710 0 0 {name=l124 lab=store4}
T {1 fin: minimum} 1980 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1940 0 0 {name=N_count4_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1910 0 1 {name=l125 lab=count4}
C {lab_pin.sym} 220 1970 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 220 1940 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 180 1940 0 0 {name=l128 lab=store4}
T {1 fin: minimum} 140 1988 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1940 0 0 {name=N_count5_pass_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 1910 0 1 {name=l129 lab=count4}
C {lab_pin.sym} 680 1970 0 1 {name=l130 lab=store5}
C {lab_pin.sym} 680 1940 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 640 1940 0 0 {name=l132 lab=clock}
T {1 fin: open while tap is low} 600 1988 0 0 0.2 0.2 {}
C {asap7/res.sym} 1120 1940 0 0 {name=R_count5_keep value="\{100meg*rscale\}"}
C {lab_pin.sym} 1120 1910 0 1 {name=l133 lab=count4}
C {lab_pin.sym} 1120 1970 0 1 {name=l134 lab=store5}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 1060 1988 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 1940 0 0 {name=N_count5_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 1910 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1600 1970 0 1 {name=l136 lab=count5}
C {lab_pin.sym} 1600 1940 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1560 1940 0 0 {name=l138 lab=store5}
T {1 fin: minimum} 1520 1988 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 1940 0 0 {name=N_count5_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 1910 0 1 {name=l139 lab=count5}
C {lab_pin.sym} 2060 1970 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2060 1940 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2020 1940 0 0 {name=l142 lab=store5}
T {1 fin: minimum} 1980 1988 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 2170 0 0 {name=N_count6_pass_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 2140 0 1 {name=l143 lab=store6}
C {lab_pin.sym} 220 2200 0 1 {name=l144 lab=count5}
C {lab_pin.sym} 220 2170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 180 2170 0 0 {name=l146 lab=clock}
T {1 fin: open while tap is high} 140 2218 0 0 0.2 0.2 {}
C {asap7/res.sym} 660 2170 0 0 {name=R_count6_keep value="\{100meg*rscale\}"}
C {lab_pin.sym} 660 2140 0 1 {name=l147 lab=count5}
C {lab_pin.sym} 660 2200 0 1 {name=l148 lab=store6}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 600 2218 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 2170 0 0 {name=N_count6_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 2140 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1140 2200 0 1 {name=l150 lab=count6}
C {lab_pin.sym} 1140 2170 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1100 2170 0 0 {name=l152 lab=store6}
T {1 fin: minimum} 1060 2218 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 2170 0 0 {name=N_count6_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 2140 0 1 {name=l153 lab=count6}
C {lab_pin.sym} 1600 2200 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1600 2170 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1560 2170 0 0 {name=l156 lab=store6}
T {1 fin: minimum} 1520 2218 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 2170 0 0 {name=N_count7_pass_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 2140 0 1 {name=l157 lab=count6}
C {lab_pin.sym} 2060 2200 0 1 {name=l158 lab=store7}
C {lab_pin.sym} 2060 2170 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2020 2170 0 0 {name=l160 lab=clock}
T {1 fin: open while tap is low} 1980 2218 0 0 0.2 0.2 {}
C {asap7/res.sym} 200 2400 0 0 {name=R_count7_keep value="\{100meg*rscale\}"}
C {lab_pin.sym} 200 2370 0 1 {name=l161 lab=count6}
C {lab_pin.sym} 200 2430 0 1 {name=l162 lab=store7}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 140 2448 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 2400 0 0 {name=N_count7_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 2370 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 680 2430 0 1 {name=l164 lab=count7}
C {lab_pin.sym} 680 2400 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 640 2400 0 0 {name=l166 lab=store7}
T {1 fin: minimum} 600 2448 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 2400 0 0 {name=N_count7_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 2370 0 1 {name=l167 lab=count7}
C {lab_pin.sym} 1140 2430 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1140 2400 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1100 2400 0 0 {name=l170 lab=store7}
T {1 fin: minimum} 1060 2448 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 2400 0 0 {name=N_count8_pass_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 2370 0 1 {name=l171 lab=store8}
C {lab_pin.sym} 1600 2430 0 1 {name=l172 lab=count7}
C {lab_pin.sym} 1600 2400 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1560 2400 0 0 {name=l174 lab=clock}
T {1 fin: open while tap is high} 1520 2448 0 0 0.2 0.2 {}
C {asap7/res.sym} 2040 2400 0 0 {name=R_count8_keep value="\{100meg*rscale\}"}
C {lab_pin.sym} 2040 2370 0 1 {name=l175 lab=count7}
C {lab_pin.sym} 2040 2430 0 1 {name=l176 lab=store8}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 1980 2448 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 2630 0 0 {name=N_count8_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 2600 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 220 2660 0 1 {name=l178 lab=count8}
C {lab_pin.sym} 220 2630 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 180 2630 0 0 {name=l180 lab=store8}
T {1 fin: minimum} 140 2678 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 2630 0 0 {name=N_count8_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 2600 0 1 {name=l181 lab=count8}
C {lab_pin.sym} 680 2660 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 680 2630 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 640 2630 0 0 {name=l184 lab=store8}
T {1 fin: minimum} 600 2678 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 2630 0 0 {name=N_count9_pass_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 2600 0 1 {name=l185 lab=count8}
C {lab_pin.sym} 1140 2660 0 1 {name=l186 lab=store9}
C {lab_pin.sym} 1140 2630 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1100 2630 0 0 {name=l188 lab=clock}
T {1 fin: open while tap is low} 1060 2678 0 0 0.2 0.2 {}
C {asap7/res.sym} 1580 2630 0 0 {name=R_count9_keep value="\{100meg*rscale\}"}
C {lab_pin.sym} 1580 2600 0 1 {name=l189 lab=count8}
C {lab_pin.sym} 1580 2660 0 1 {name=l190 lab=store9}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 1520 2678 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 2630 0 0 {name=N_count9_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 2600 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2060 2660 0 1 {name=l192 lab=count9}
C {lab_pin.sym} 2060 2630 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2020 2630 0 0 {name=l194 lab=store9}
T {1 fin: minimum} 1980 2678 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 2860 0 0 {name=N_count9_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 2830 0 1 {name=l195 lab=count9}
C {lab_pin.sym} 220 2890 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 220 2860 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 180 2860 0 0 {name=l198 lab=store9}
T {1 fin: minimum} 140 2908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 2860 0 0 {name=N_count10_pass_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 2830 0 1 {name=l199 lab=store10}
C {lab_pin.sym} 680 2890 0 1 {name=l200 lab=count9}
C {lab_pin.sym} 680 2860 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 640 2860 0 0 {name=l202 lab=clock}
T {1 fin: open while tap is high} 600 2908 0 0 0.2 0.2 {}
C {asap7/res.sym} 1120 2860 0 0 {name=R_count10_keep value="\{100meg*rscale\}"}
C {lab_pin.sym} 1120 2830 0 1 {name=l203 lab=count9}
C {lab_pin.sym} 1120 2890 0 1 {name=l204 lab=store10}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 1060 2908 0 0 0.2 0.2 {}
T {Gate decoder and drivers} 140 2995 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 3090 0 0 {name=N_window_a_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 3060 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 220 3120 0 1 {name=l206 lab=gate_b}
C {lab_pin.sym} 220 3090 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 180 3090 0 0 {name=l208 lab=count2}
T {2 fins: drives the pump's steering
switches and the gate inverter} 140 3138 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 3090 0 0 {name=N_window_b_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 3060 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 680 3120 0 1 {name=l210 lab=gate_b}
C {lab_pin.sym} 680 3090 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 640 3090 0 0 {name=l212 lab=store10}
T {2 fins: as above} 600 3138 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 3090 0 0 {name=N_window_a_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 3060 0 1 {name=l213 lab=gate_b}
C {lab_pin.sym} 1140 3120 0 1 {name=l214 lab=window_stack}
C {lab_pin.sym} 1140 3090 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1100 3090 0 0 {name=l216 lab=count2}
T {2 fins: stack of two falls as fast as
the pfets rise} 1060 3138 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 3090 0 0 {name=N_window_b_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1600 3060 0 1 {name=l217 lab=window_stack}
C {lab_pin.sym} 1600 3120 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1600 3090 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1560 3090 0 0 {name=l220 lab=store10}
T {2 fins: as above} 1520 3138 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 3090 0 0 {name=N_gate_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2060 3060 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 2060 3120 0 1 {name=l222 lab=gate}
C {lab_pin.sym} 2060 3090 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2020 3090 0 0 {name=l224 lab=gate_b}
T {2 fins: drives the pump's steering
switches} 1980 3138 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 3320 0 0 {name=N_gate_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 3290 0 1 {name=l225 lab=gate}
C {lab_pin.sym} 220 3350 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 220 3320 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 180 3320 0 0 {name=l228 lab=gate_b}
T {2 fins: matches the pfet} 140 3368 0 0 0.2 0.2 {}
