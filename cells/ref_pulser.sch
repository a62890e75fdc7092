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
C {lab_pin.sym} 220 130 0 1 {name=l1 lab=ref_b}
C {lab_pin.sym} 220 70 0 1 {name=l2 lab=vdd}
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
C {lab_pin.sym} 1140 130 0 1 {name=l9 lab=ref_buf}
C {lab_pin.sym} 1140 70 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1140 100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1100 100 0 0 {name=l12 lab=ref_b}
T {4 fins: drives a kit flip-flop clock pin
and the logic} 1060 148 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 100 0 0 {name=N_buffer_nfet model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1600 70 0 1 {name=l13 lab=ref_buf}
C {lab_pin.sym} 1600 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1600 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1560 100 0 0 {name=l16 lab=ref_b}
T {4 fins: matches the pfet} 1520 148 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 100 0 0 {name=N_core_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2060 130 0 1 {name=l17 lab=ref_core}
C {lab_pin.sym} 2060 70 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 2060 100 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 100 0 0 {name=l20 lab=ref_b}
T {2 fins: drives the delay line and the
nand} 1980 148 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 100 0 0 {name=N_core_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 70 0 1 {name=l21 lab=ref_core}
C {lab_pin.sym} 2520 130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2480 100 0 0 {name=l24 lab=ref_b}
T {2 fins: matches the pfet} 2440 148 0 0 0.2 0.2 {}
T {Pulse delay line} 140 235 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 330 0 0 {name=N_delay1_pfet model=pmos_lvt l=95n nfin=4}
C {lab_pin.sym} 220 360 0 1 {name=l25 lab=delay1}
C {lab_pin.sym} 220 300 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 180 330 0 0 {name=l28 lab=ref_core}
T {4 fins, l = 95n: three stages set a 38
ps pulse at tt, and the gate load
outweighs the wire} 140 378 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 330 0 0 {name=N_delay1_nfet model=nmos_lvt l=95n nfin=4}
C {lab_pin.sym} 680 300 0 1 {name=l29 lab=delay1}
C {lab_pin.sym} 680 360 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 680 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 640 330 0 0 {name=l32 lab=ref_core}
T {l = 95n: matches the pfet} 600 378 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 330 0 0 {name=N_delay2_pfet model=pmos_lvt l=95n nfin=4}
C {lab_pin.sym} 1140 360 0 1 {name=l33 lab=delay2}
C {lab_pin.sym} 1140 300 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1140 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1100 330 0 0 {name=l36 lab=delay1}
T {4 fins, l = 95n: three stages set a 38
ps pulse at tt, and the gate load
outweighs the wire} 1060 378 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 330 0 0 {name=N_delay2_nfet model=nmos_lvt l=95n nfin=4}
C {lab_pin.sym} 1600 300 0 1 {name=l37 lab=delay2}
C {lab_pin.sym} 1600 360 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1600 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1560 330 0 0 {name=l40 lab=delay1}
T {l = 95n: matches the pfet} 1520 378 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 330 0 0 {name=N_delay3_pfet model=pmos_lvt l=95n nfin=4}
C {lab_pin.sym} 2060 360 0 1 {name=l41 lab=delay3}
C {lab_pin.sym} 2060 300 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2060 330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2020 330 0 0 {name=l44 lab=delay2}
T {4 fins, l = 95n: three stages set a 38
ps pulse at tt, and the gate load
outweighs the wire} 1980 378 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 330 0 0 {name=N_delay3_nfet model=nmos_lvt l=95n nfin=4}
C {lab_pin.sym} 2520 300 0 1 {name=l45 lab=delay3}
C {lab_pin.sym} 2520 360 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2520 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2480 330 0 0 {name=l48 lab=delay2}
T {l = 95n: matches the pfet} 2440 378 0 0 0.2 0.2 {}
T {Pulse nand} 140 465 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 560 0 0 {name=N_pulse_a_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 590 0 1 {name=l49 lab=pulse_b}
C {lab_pin.sym} 220 530 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 220 560 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 180 560 0 0 {name=l52 lab=ref_core}
T {2 fins: sharp pulse edges into the
drivers} 140 608 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 560 0 0 {name=N_pulse_b_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 590 0 1 {name=l53 lab=pulse_b}
C {lab_pin.sym} 680 530 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 680 560 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 640 560 0 0 {name=l56 lab=delay3}
T {2 fins: as above} 600 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 560 0 0 {name=N_pulse_a_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 530 0 1 {name=l57 lab=pulse_b}
C {lab_pin.sym} 1140 590 0 1 {name=l58 lab=pulse_stack}
C {lab_pin.sym} 1140 560 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1100 560 0 0 {name=l60 lab=ref_core}
T {2 fins: stack of two pulls down as fast
as one pfet} 1060 608 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 560 0 0 {name=N_pulse_b_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1600 530 0 1 {name=l61 lab=pulse_stack}
C {lab_pin.sym} 1600 590 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1600 560 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1560 560 0 0 {name=l64 lab=delay3}
T {2 fins: as above} 1520 608 0 0 0.2 0.2 {}
T {Sample drivers} 140 695 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 790 0 0 {name=N_pulse_invert_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 820 0 1 {name=l65 lab=pulse}
C {lab_pin.sym} 220 760 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 220 790 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 180 790 0 0 {name=l68 lab=pulse_b}
T {2 fins: same delay as the pass gate
beside it} 140 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 790 0 0 {name=N_pulse_invert_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 760 0 1 {name=l69 lab=pulse}
C {lab_pin.sym} 680 820 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 680 790 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 640 790 0 0 {name=l72 lab=pulse_b}
T {2 fins: matches the pfet} 600 838 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 790 0 0 {name=N_sample_b_drive_pfet model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1140 820 0 1 {name=l73 lab=sample_b}
C {lab_pin.sym} 1140 760 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1140 790 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1100 790 0 0 {name=l76 lab=pulse}
T {3 fins: drives the sampler pfet gates
and nfet dummies} 1060 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 790 0 0 {name=N_sample_b_drive_nfet model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1600 760 0 1 {name=l77 lab=sample_b}
C {lab_pin.sym} 1600 820 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1600 790 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1560 790 0 0 {name=l80 lab=pulse}
T {3 fins: matches the pfet} 1520 838 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 790 0 0 {name=N_pulse_pass_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2060 760 0 1 {name=l81 lab=pulse_b}
C {lab_pin.sym} 2060 820 0 1 {name=l82 lab=pulse_pass}
C {lab_pin.sym} 2060 790 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2020 790 0 0 {name=l84 lab=vdd}
T {always on: delays pulse_b like one
inverter, so sample and sample_b cross
together} 1980 838 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2500 790 0 0 {name=N_pulse_pass_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 820 0 1 {name=l85 lab=pulse_b}
C {lab_pin.sym} 2520 760 0 1 {name=l86 lab=pulse_pass}
C {lab_pin.sym} 2520 790 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2480 790 0 0 {name=l88 lab=vss}
T {matches the nfet of the same gate} 2440 838 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1020 0 0 {name=N_sample_drive_pfet model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 1050 0 1 {name=l89 lab=sample}
C {lab_pin.sym} 220 990 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 220 1020 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 180 1020 0 0 {name=l92 lab=pulse_pass}
T {3 fins: drives the sampler nfet gates
and pfet dummies} 140 1068 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1020 0 0 {name=N_sample_drive_nfet model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 680 990 0 1 {name=l93 lab=sample}
C {lab_pin.sym} 680 1050 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 680 1020 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 640 1020 0 0 {name=l96 lab=pulse_pass}
T {3 fins: matches the pfet} 600 1068 0 0 0.2 0.2 {}
T {Arming delay} 140 1155 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 1250 0 0 {name=N_arm1_pfet model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 220 1280 0 1 {name=l97 lab=arm_delay1}
C {lab_pin.sym} 220 1220 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 220 1250 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 180 1250 0 0 {name=l100 lab=delay3}
T {l = 160n: arm rises 90 ps after the
sample closes, at least 30 ps from a
clock edge at the vco's tap phase} 140 1298 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1250 0 0 {name=N_arm1_nfet model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 680 1220 0 1 {name=l101 lab=arm_delay1}
C {lab_pin.sym} 680 1280 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 680 1250 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 640 1250 0 0 {name=l104 lab=delay3}
T {l = 160n: matches the pfet} 600 1298 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 1250 0 0 {name=N_arm2_pfet model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1140 1280 0 1 {name=l105 lab=arm_delay2}
C {lab_pin.sym} 1140 1220 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1140 1250 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1100 1250 0 0 {name=l108 lab=arm_delay1}
T {l = 160n: arm rises 90 ps after the
sample closes, at least 30 ps from a
clock edge at the vco's tap phase} 1060 1298 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 1250 0 0 {name=N_arm2_nfet model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1600 1220 0 1 {name=l109 lab=arm_delay2}
C {lab_pin.sym} 1600 1280 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1600 1250 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1560 1250 0 0 {name=l112 lab=arm_delay1}
T {l = 160n: matches the pfet} 1520 1298 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 1250 0 0 {name=N_arm3_pfet model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 2060 1280 0 1 {name=l113 lab=arm}
C {lab_pin.sym} 2060 1220 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 2060 1250 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 1250 0 0 {name=l116 lab=arm_delay2}
T {l = 160n: arm rises 90 ps after the
sample closes, at least 30 ps from a
clock edge at the vco's tap phase} 1980 1298 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 1250 0 0 {name=N_arm3_nfet model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 2520 1220 0 1 {name=l117 lab=arm}
C {lab_pin.sym} 2520 1280 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2520 1250 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2480 1250 0 0 {name=l120 lab=arm_delay2}
T {l = 160n: matches the pfet} 2440 1298 0 0 0.2 0.2 {}
T {Tap buffer} 140 1385 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 1480 0 0 {name=N_tap_invert_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1510 0 1 {name=l121 lab=tap_b}
C {lab_pin.sym} 220 1450 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 220 1480 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 180 1480 0 0 {name=l124 lab=tap}
T {1 fin: light load on the ring's tap} 140 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1480 0 0 {name=N_tap_invert_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 1450 0 1 {name=l125 lab=tap_b}
C {lab_pin.sym} 680 1510 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 680 1480 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 640 1480 0 0 {name=l128 lab=tap}
T {1 fin: matches the pfet} 600 1528 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 1480 0 0 {name=N_clock_drive_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 1510 0 1 {name=l129 lab=clock}
C {lab_pin.sym} 1140 1450 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1140 1480 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1100 1480 0 0 {name=l132 lab=tap_b}
T {2 fins: clocks the five flops} 1060 1528 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 1480 0 0 {name=N_clock_drive_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1600 1450 0 1 {name=l133 lab=clock}
C {lab_pin.sym} 1600 1510 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1600 1480 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1560 1480 0 0 {name=l136 lab=tap_b}
T {2 fins: matches the pfet} 1520 1528 0 0 0.2 0.2 {}
T {Ring period counter} 140 1615 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 1710 0 0 {name=N_count1_input_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1740 0 1 {name=l137 lab=count1_stack}
C {lab_pin.sym} 220 1680 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 220 1710 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 180 1710 0 0 {name=l140 lab=arm}
T {1 fin: minimum, the flop counts 5.76 GHz
at ss} 140 1758 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 1710 0 0 {name=N_count1_clock_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 1740 0 1 {name=l141 lab=count1_x}
C {lab_pin.sym} 680 1680 0 1 {name=l142 lab=count1_stack}
C {lab_pin.sym} 680 1710 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 640 1710 0 0 {name=l144 lab=clock}
T {1 fin: minimum} 600 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 1710 0 0 {name=N_count1_input_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 1680 0 1 {name=l145 lab=count1_x}
C {lab_pin.sym} 1140 1740 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1140 1710 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1100 1710 0 0 {name=l148 lab=arm}
T {1 fin: minimum} 1060 1758 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 1710 0 0 {name=N_count1_precharge_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 1740 0 1 {name=l149 lab=count1_y}
C {lab_pin.sym} 1600 1680 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1600 1710 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1560 1710 0 0 {name=l152 lab=clock}
T {1 fin: minimum} 1520 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 1710 0 0 {name=N_count1_evaluate_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2060 1680 0 1 {name=l153 lab=count1_y}
C {lab_pin.sym} 2060 1740 0 1 {name=l154 lab=count1_foot}
C {lab_pin.sym} 2060 1710 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2020 1710 0 0 {name=l156 lab=count1_x}
T {2 fins: y falls fast, so a high output
dips no lower than 0.62 of vdd} 1980 1758 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 1710 0 0 {name=N_count1_foot_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 1680 0 1 {name=l157 lab=count1_foot}
C {lab_pin.sym} 2520 1740 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2520 1710 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2480 1710 0 0 {name=l160 lab=clock}
T {2 fins: y falls fast, so a high output
dips no lower than 0.62 of vdd} 2440 1758 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1940 0 0 {name=N_count1_output_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1970 0 1 {name=l161 lab=count1}
C {lab_pin.sym} 220 1910 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 220 1940 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 180 1940 0 0 {name=l164 lab=count1_y}
T {1 fin: minimum} 140 1988 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 1940 0 0 {name=N_count1_output_clock_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 1910 0 1 {name=l165 lab=count1}
C {lab_pin.sym} 680 1970 0 1 {name=l166 lab=count1_output_foot}
C {lab_pin.sym} 680 1940 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 640 1940 0 0 {name=l168 lab=clock}
T {1 fin: minimum} 600 1988 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 1940 0 0 {name=N_count1_output_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 1910 0 1 {name=l169 lab=count1_output_foot}
C {lab_pin.sym} 1140 1970 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1140 1940 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1100 1940 0 0 {name=l172 lab=count1_y}
T {1 fin: minimum} 1060 1988 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 1940 0 0 {name=N_count2_input_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 1970 0 1 {name=l173 lab=count2_stack}
C {lab_pin.sym} 1600 1910 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1600 1940 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1560 1940 0 0 {name=l176 lab=count1}
T {1 fin: minimum, the flop counts 5.76 GHz
at ss} 1520 1988 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 1940 0 0 {name=N_count2_clock_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 1970 0 1 {name=l177 lab=count2_x}
C {lab_pin.sym} 2060 1910 0 1 {name=l178 lab=count2_stack}
C {lab_pin.sym} 2060 1940 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2020 1940 0 0 {name=l180 lab=clock}
T {1 fin: minimum} 1980 1988 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 1940 0 0 {name=N_count2_input_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 1910 0 1 {name=l181 lab=count2_x}
C {lab_pin.sym} 2520 1970 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 2520 1940 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2480 1940 0 0 {name=l184 lab=count1}
T {1 fin: minimum} 2440 1988 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 2170 0 0 {name=N_count2_precharge_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 2200 0 1 {name=l185 lab=count2_y}
C {lab_pin.sym} 220 2140 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 220 2170 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 180 2170 0 0 {name=l188 lab=clock}
T {1 fin: minimum} 140 2218 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 2170 0 0 {name=N_count2_evaluate_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 2140 0 1 {name=l189 lab=count2_y}
C {lab_pin.sym} 680 2200 0 1 {name=l190 lab=count2_foot}
C {lab_pin.sym} 680 2170 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 640 2170 0 0 {name=l192 lab=count2_x}
T {2 fins: y falls fast, so a high output
dips no lower than 0.62 of vdd} 600 2218 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 2170 0 0 {name=N_count2_foot_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 2140 0 1 {name=l193 lab=count2_foot}
C {lab_pin.sym} 1140 2200 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1140 2170 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1100 2170 0 0 {name=l196 lab=clock}
T {2 fins: y falls fast, so a high output
dips no lower than 0.62 of vdd} 1060 2218 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 2170 0 0 {name=N_count2_output_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 2200 0 1 {name=l197 lab=count2}
C {lab_pin.sym} 1600 2140 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 1600 2170 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1560 2170 0 0 {name=l200 lab=count2_y}
T {1 fin: minimum} 1520 2218 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 2170 0 0 {name=N_count2_output_clock_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 2140 0 1 {name=l201 lab=count2}
C {lab_pin.sym} 2060 2200 0 1 {name=l202 lab=count2_output_foot}
C {lab_pin.sym} 2060 2170 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2020 2170 0 0 {name=l204 lab=clock}
T {1 fin: minimum} 1980 2218 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 2170 0 0 {name=N_count2_output_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 2140 0 1 {name=l205 lab=count2_output_foot}
C {lab_pin.sym} 2520 2200 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 2520 2170 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2480 2170 0 0 {name=l208 lab=count2_y}
T {1 fin: minimum} 2440 2218 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 2400 0 0 {name=N_count3_input_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 2430 0 1 {name=l209 lab=count3_stack}
C {lab_pin.sym} 220 2370 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 220 2400 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 180 2400 0 0 {name=l212 lab=count2}
T {1 fin: minimum, the flop counts 5.76 GHz
at ss} 140 2448 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 2400 0 0 {name=N_count3_clock_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 2430 0 1 {name=l213 lab=count3_x}
C {lab_pin.sym} 680 2370 0 1 {name=l214 lab=count3_stack}
C {lab_pin.sym} 680 2400 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 640 2400 0 0 {name=l216 lab=clock}
T {1 fin: minimum} 600 2448 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 2400 0 0 {name=N_count3_input_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 2370 0 1 {name=l217 lab=count3_x}
C {lab_pin.sym} 1140 2430 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1140 2400 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1100 2400 0 0 {name=l220 lab=count2}
T {1 fin: minimum} 1060 2448 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 2400 0 0 {name=N_count3_precharge_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 2430 0 1 {name=l221 lab=count3_y}
C {lab_pin.sym} 1600 2370 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1600 2400 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1560 2400 0 0 {name=l224 lab=clock}
T {1 fin: minimum} 1520 2448 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 2400 0 0 {name=N_count3_evaluate_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2060 2370 0 1 {name=l225 lab=count3_y}
C {lab_pin.sym} 2060 2430 0 1 {name=l226 lab=count3_foot}
C {lab_pin.sym} 2060 2400 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l228 lab=count3_x}
T {2 fins: y falls fast, so a high output
dips no lower than 0.62 of vdd} 1980 2448 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 2400 0 0 {name=N_count3_foot_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 2370 0 1 {name=l229 lab=count3_foot}
C {lab_pin.sym} 2520 2430 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2520 2400 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2480 2400 0 0 {name=l232 lab=clock}
T {2 fins: y falls fast, so a high output
dips no lower than 0.62 of vdd} 2440 2448 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 2630 0 0 {name=N_count3_output_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 2660 0 1 {name=l233 lab=count3}
C {lab_pin.sym} 220 2600 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 220 2630 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 180 2630 0 0 {name=l236 lab=count3_y}
T {1 fin: minimum} 140 2678 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 2630 0 0 {name=N_count3_output_clock_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 2600 0 1 {name=l237 lab=count3}
C {lab_pin.sym} 680 2660 0 1 {name=l238 lab=count3_output_foot}
C {lab_pin.sym} 680 2630 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 640 2630 0 0 {name=l240 lab=clock}
T {1 fin: minimum} 600 2678 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 2630 0 0 {name=N_count3_output_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 2600 0 1 {name=l241 lab=count3_output_foot}
C {lab_pin.sym} 1140 2660 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1140 2630 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1100 2630 0 0 {name=l244 lab=count3_y}
T {1 fin: minimum} 1060 2678 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 2630 0 0 {name=N_count4_input_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 2660 0 1 {name=l245 lab=count4_stack}
C {lab_pin.sym} 1600 2600 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 1600 2630 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1560 2630 0 0 {name=l248 lab=count3}
T {1 fin: minimum, the flop counts 5.76 GHz
at ss} 1520 2678 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 2630 0 0 {name=N_count4_clock_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 2660 0 1 {name=l249 lab=count4_x}
C {lab_pin.sym} 2060 2600 0 1 {name=l250 lab=count4_stack}
C {lab_pin.sym} 2060 2630 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 2020 2630 0 0 {name=l252 lab=clock}
T {1 fin: minimum} 1980 2678 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 2630 0 0 {name=N_count4_input_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 2600 0 1 {name=l253 lab=count4_x}
C {lab_pin.sym} 2520 2660 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 2520 2630 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2480 2630 0 0 {name=l256 lab=count3}
T {1 fin: minimum} 2440 2678 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 2860 0 0 {name=N_count4_precharge_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 2890 0 1 {name=l257 lab=count4_y}
C {lab_pin.sym} 220 2830 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 220 2860 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 180 2860 0 0 {name=l260 lab=clock}
T {1 fin: minimum} 140 2908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 2860 0 0 {name=N_count4_evaluate_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 2830 0 1 {name=l261 lab=count4_y}
C {lab_pin.sym} 680 2890 0 1 {name=l262 lab=count4_foot}
C {lab_pin.sym} 680 2860 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 640 2860 0 0 {name=l264 lab=count4_x}
T {2 fins: y falls fast, so a high output
dips no lower than 0.62 of vdd} 600 2908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 2860 0 0 {name=N_count4_foot_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 2830 0 1 {name=l265 lab=count4_foot}
C {lab_pin.sym} 1140 2890 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 1140 2860 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1100 2860 0 0 {name=l268 lab=clock}
T {2 fins: y falls fast, so a high output
dips no lower than 0.62 of vdd} 1060 2908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 2860 0 0 {name=N_count4_output_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 2890 0 1 {name=l269 lab=count4}
C {lab_pin.sym} 1600 2830 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 1600 2860 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1560 2860 0 0 {name=l272 lab=count4_y}
T {1 fin: minimum} 1520 2908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 2860 0 0 {name=N_count4_output_clock_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 2830 0 1 {name=l273 lab=count4}
C {lab_pin.sym} 2060 2890 0 1 {name=l274 lab=count4_output_foot}
C {lab_pin.sym} 2060 2860 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2020 2860 0 0 {name=l276 lab=clock}
T {1 fin: minimum} 1980 2908 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2500 2860 0 0 {name=N_count4_output_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 2830 0 1 {name=l277 lab=count4_output_foot}
C {lab_pin.sym} 2520 2890 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 2520 2860 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2480 2860 0 0 {name=l280 lab=count4_y}
T {1 fin: minimum} 2440 2908 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 3090 0 0 {name=N_count4_invert_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 3120 0 1 {name=l281 lab=count4_b}
C {lab_pin.sym} 220 3060 0 1 {name=l282 lab=vdd}
C {lab_pin.sym} 220 3090 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 180 3090 0 0 {name=l284 lab=count4}
T {1 fin: gives the last flop the polarity
that ends the window} 140 3138 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 3090 0 0 {name=N_count4_invert_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 3060 0 1 {name=l285 lab=count4_b}
C {lab_pin.sym} 680 3120 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 680 3090 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 640 3090 0 0 {name=l288 lab=count4}
T {1 fin: matches the pfet} 600 3138 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 3090 0 0 {name=N_count5_input_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 3120 0 1 {name=l289 lab=count5_stack}
C {lab_pin.sym} 1140 3060 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 1140 3090 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1100 3090 0 0 {name=l292 lab=count4_b}
T {1 fin: minimum, the flop counts 5.76 GHz
at ss} 1060 3138 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1580 3090 0 0 {name=N_count5_clock_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 3120 0 1 {name=l293 lab=count5_x}
C {lab_pin.sym} 1600 3060 0 1 {name=l294 lab=count5_stack}
C {lab_pin.sym} 1600 3090 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 1560 3090 0 0 {name=l296 lab=clock}
T {1 fin: minimum} 1520 3138 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 3090 0 0 {name=N_count5_input_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 3060 0 1 {name=l297 lab=count5_x}
C {lab_pin.sym} 2060 3120 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 2060 3090 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2020 3090 0 0 {name=l300 lab=count4_b}
T {1 fin: minimum} 1980 3138 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2500 3090 0 0 {name=N_count5_precharge_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 3120 0 1 {name=l301 lab=count5_y}
C {lab_pin.sym} 2520 3060 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 2520 3090 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 2480 3090 0 0 {name=l304 lab=clock}
T {1 fin: minimum} 2440 3138 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 3320 0 0 {name=N_count5_evaluate_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 3290 0 1 {name=l305 lab=count5_y}
C {lab_pin.sym} 220 3350 0 1 {name=l306 lab=count5_foot}
C {lab_pin.sym} 220 3320 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 180 3320 0 0 {name=l308 lab=count5_x}
T {2 fins: y falls fast, so a high output
dips no lower than 0.62 of vdd} 140 3368 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 3320 0 0 {name=N_count5_foot_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 3290 0 1 {name=l309 lab=count5_foot}
C {lab_pin.sym} 680 3350 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 680 3320 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 640 3320 0 0 {name=l312 lab=clock}
T {2 fins: y falls fast, so a high output
dips no lower than 0.62 of vdd} 600 3368 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 3320 0 0 {name=N_count5_output_pfet model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 3350 0 1 {name=l313 lab=count5}
C {lab_pin.sym} 1140 3290 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 1140 3320 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1100 3320 0 0 {name=l316 lab=count5_y}
T {1 fin: minimum} 1060 3368 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 3320 0 0 {name=N_count5_output_clock_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 3290 0 1 {name=l317 lab=count5}
C {lab_pin.sym} 1600 3350 0 1 {name=l318 lab=count5_output_foot}
C {lab_pin.sym} 1600 3320 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1560 3320 0 0 {name=l320 lab=clock}
T {1 fin: minimum} 1520 3368 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 3320 0 0 {name=N_count5_output_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 3290 0 1 {name=l321 lab=count5_output_foot}
C {lab_pin.sym} 2060 3350 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 2060 3320 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2020 3320 0 0 {name=l324 lab=count5_y}
T {1 fin: minimum} 1980 3368 0 0 0.2 0.2 {}
T {Window nor} 140 3455 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 3550 0 0 {name=N_window_a_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 3580 0 1 {name=l325 lab=window}
C {lab_pin.sym} 220 3520 0 1 {name=l326 lab=window_stack}
C {lab_pin.sym} 220 3550 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 180 3550 0 0 {name=l328 lab=count1}
T {2 fins: stack of two rises as fast as
one nfet} 140 3598 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 660 3550 0 0 {name=N_window_b_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 3580 0 1 {name=l329 lab=window_stack}
C {lab_pin.sym} 680 3520 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 680 3550 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 640 3550 0 0 {name=l332 lab=count5}
T {2 fins: as above} 600 3598 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 3550 0 0 {name=N_window_a_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 3520 0 1 {name=l333 lab=window}
C {lab_pin.sym} 1140 3580 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 1140 3550 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1100 3550 0 0 {name=l336 lab=count1}
T {1 fin: minimum} 1060 3598 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 3550 0 0 {name=N_window_b_nfet model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1600 3520 0 1 {name=l337 lab=window}
C {lab_pin.sym} 1600 3580 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 1600 3550 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1560 3550 0 0 {name=l340 lab=count5}
T {1 fin: minimum} 1520 3598 0 0 0.2 0.2 {}
T {Gate drivers} 140 3685 0 0 0.35 0.35 {}
C {asap7/pfet.sym} 200 3780 0 0 {name=N_window_invert_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 3810 0 1 {name=l341 lab=window_b}
C {lab_pin.sym} 220 3750 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 220 3780 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 180 3780 0 0 {name=l344 lab=window}
T {2 fins: same delay as the pass gate
beside it} 140 3828 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 3780 0 0 {name=N_window_invert_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 3750 0 1 {name=l345 lab=window_b}
C {lab_pin.sym} 680 3810 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 680 3780 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 640 3780 0 0 {name=l348 lab=window}
T {2 fins: matches the pfet} 600 3828 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 3780 0 0 {name=N_gate_drive_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 3810 0 1 {name=l349 lab=gate}
C {lab_pin.sym} 1140 3750 0 1 {name=l350 lab=vdd}
C {lab_pin.sym} 1140 3780 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 1100 3780 0 0 {name=l352 lab=window_b}
T {2 fins: drives the pump's steering
switches} 1060 3828 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1580 3780 0 0 {name=N_gate_drive_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1600 3750 0 1 {name=l353 lab=gate}
C {lab_pin.sym} 1600 3810 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 1600 3780 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 1560 3780 0 0 {name=l356 lab=window_b}
T {2 fins: matches the pfet} 1520 3828 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 3780 0 0 {name=N_window_pass_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2060 3750 0 1 {name=l357 lab=window}
C {lab_pin.sym} 2060 3810 0 1 {name=l358 lab=window_pass}
C {lab_pin.sym} 2060 3780 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 2020 3780 0 0 {name=l360 lab=vdd}
T {always on: delays the window like one
inverter, so gate and gate_b cross
together} 1980 3828 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2500 3780 0 0 {name=N_window_pass_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 3810 0 1 {name=l361 lab=window}
C {lab_pin.sym} 2520 3750 0 1 {name=l362 lab=window_pass}
C {lab_pin.sym} 2520 3780 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 2480 3780 0 0 {name=l364 lab=vss}
T {matches the nfet of the same gate} 2440 3828 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 4010 0 0 {name=N_gate_b_drive_pfet model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 4040 0 1 {name=l365 lab=gate_b}
C {lab_pin.sym} 220 3980 0 1 {name=l366 lab=vdd}
C {lab_pin.sym} 220 4010 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 180 4010 0 0 {name=l368 lab=window_pass}
T {2 fins: drives the pump's steering
switches} 140 4058 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 4010 0 0 {name=N_gate_b_drive_nfet model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 3980 0 1 {name=l369 lab=gate_b}
C {lab_pin.sym} 680 4040 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 680 4010 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 640 4010 0 0 {name=l372 lab=window_pass}
T {2 fins: matches the pfet} 600 4058 0 0 0.2 0.2 {}
