v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gated gm pump} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} 20 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 20 900 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 200 0 0 {name=p3 lab=en}
C {ipin.sym} 0 560 0 0 {name=p4 lab=hold_p}
C {ipin.sym} 0 700 0 0 {name=p5 lab=hold_n}
C {ipin.sym} 0 380 0 0 {name=p6 lab=gate}
C {ipin.sym} 0 400 0 0 {name=p7 lab=gate_b}
C {ipin.sym} 0 320 0 0 {name=p8 lab=bias_n}
C {ipin.sym} 0 420 0 0 {name=p9 lab=trim0}
C {ipin.sym} 0 440 0 0 {name=p10 lab=trim1}
C {ipin.sym} 0 460 0 0 {name=p11 lab=trim2}
C {ipin.sym} 0 480 0 0 {name=p12 lab=trim3}
C {ipin.sym} 0 500 0 0 {name=p13 lab=trim4}
C {iopin.sym} 7260 470 0 0 {name=p14 lab=vctrl}
N 0 560 360 560 {}
N 360 560 360 600 {}
N 360 660 360 900 {}
N 0 700 160 700 {}
N 160 700 160 740 {}
N 160 800 160 900 {}
N 760 30 760 0 {}
N 760 90 760 170 {}
N 760 230 760 290 {}
N 760 350 760 900 {}
N 0 200 720 200 {}
N 0 320 720 320 {}
N 800 60 1080 60 {}
N 760 130 840 130 {}
N 840 130 840 60 {}
N 1120 30 1120 0 {}
N 1120 90 1120 170 {}
N 1080 200 1060 200 {}
N 1060 200 1060 130 {}
N 1060 130 1120 130 {}
N 1120 230 1120 270 {}
N 1120 60 1170 60 {}
N 1170 60 1170 0 {}
N 760 60 720 60 {}
N 720 60 720 0 {}
N 760 200 830 200 {}
N 760 320 830 320 {}
N 1120 200 1200 200 {}
N 2180 30 2180 0 {}
N 2180 90 2180 150 {}
N 2180 60 2240 60 {}
N 2240 60 2240 0 {}
N 2180 180 2250 180 {}
N 5060 30 5060 0 {}
N 5060 90 5060 150 {}
N 5060 60 5000 60 {}
N 5000 60 5000 0 {}
N 5060 180 4990 180 {}
N 1820 30 1820 0 {}
N 1820 90 1820 150 {}
N 1820 60 1760 60 {}
N 1760 60 1760 0 {}
N 1820 180 1750 180 {}
N 5420 30 5420 0 {}
N 5420 90 5420 150 {}
N 5420 60 5480 60 {}
N 5480 60 5480 0 {}
N 5420 180 5490 180 {}
N 2140 60 2100 60 {}
N 2100 60 2100 250 {}
N 2140 180 2100 180 {}
N 2180 250 2100 250 {}
N 1860 60 1880 60 {}
N 1880 60 1880 180 {}
N 1880 180 1860 180 {}
N 1880 120 2100 120 {}
N 5100 60 5140 60 {}
N 5140 60 5140 250 {}
N 5100 180 5140 180 {}
N 5060 250 5140 250 {}
N 5380 60 5360 60 {}
N 5360 60 5360 180 {}
N 5360 180 5380 180 {}
N 5360 120 5140 120 {}
N 2180 210 2180 290 {}
N 5060 210 5060 290 {}
N 2180 320 2250 320 {}
N 5060 320 4990 320 {}
N 2180 350 2180 400 {}
N 2180 400 3420 400 {}
N 5060 350 5060 400 {}
N 5060 400 3820 400 {}
N 2340 400 2340 450 {}
N 2340 510 2340 590 {}
N 2340 650 2340 700 {}
N 2340 480 2410 480 {}
N 4900 400 4900 450 {}
N 4900 510 4900 590 {}
N 4900 650 4900 700 {}
N 4900 480 4830 480 {}
N 2610 400 2610 450 {}
N 2610 510 2610 590 {}
N 2610 650 2610 700 {}
N 2610 480 2680 480 {}
N 4630 400 4630 450 {}
N 4630 510 4630 590 {}
N 4630 650 4630 700 {}
N 4630 480 4560 480 {}
N 2880 400 2880 450 {}
N 2880 510 2880 590 {}
N 2880 650 2880 700 {}
N 2880 480 2950 480 {}
N 4360 400 4360 450 {}
N 4360 510 4360 590 {}
N 4360 650 4360 700 {}
N 4360 480 4290 480 {}
N 3150 400 3150 450 {}
N 3150 510 3150 590 {}
N 3150 650 3150 700 {}
N 3150 480 3220 480 {}
N 4090 400 4090 450 {}
N 4090 510 4090 590 {}
N 4090 650 4090 700 {}
N 4090 480 4020 480 {}
N 3420 400 3420 450 {}
N 3420 510 3420 590 {}
N 3420 650 3420 700 {}
N 3420 480 3490 480 {}
N 3820 400 3820 450 {}
N 3820 510 3820 590 {}
N 3820 650 3820 700 {}
N 3820 480 3750 480 {}
N 2340 700 4900 700 {}
N 3620 770 3620 700 {}
N 3620 830 3620 900 {}
N 3620 800 3690 800 {}
N 1820 210 1820 630 {}
N 1820 690 1820 750 {}
N 1820 810 1820 900 {}
N 1780 660 1740 660 {}
N 1740 660 1740 780 {}
N 1740 780 1780 780 {}
N 1820 600 1740 600 {}
N 1740 600 1740 660 {}
N 5420 210 5420 630 {}
N 5420 690 5420 750 {}
N 5420 810 5420 900 {}
N 5460 660 5500 660 {}
N 5500 660 5500 780 {}
N 5500 780 5460 780 {}
N 5500 720 5540 720 {}
N 1820 660 1890 660 {}
N 1820 780 1890 780 {}
N 5420 660 5350 660 {}
N 5420 780 5350 780 {}
N 6060 30 6060 0 {}
N 6560 30 6560 0 {}
N 6060 60 6010 60 {}
N 6010 60 6010 0 {}
N 6560 60 6610 60 {}
N 6610 60 6610 0 {}
N 6100 60 6520 60 {}
N 6560 130 6500 130 {}
N 6500 130 6500 60 {}
N 6060 90 6060 170 {}
N 6560 90 6560 170 {}
N 6060 130 6000 130 {}
N 6000 130 6000 200 {}
N 6020 200 6000 200 {}
N 6060 230 6060 270 {}
N 6060 270 6560 270 {}
N 6560 270 6560 230 {}
N 6310 320 6310 270 {}
N 6310 380 6310 410 {}
N 6060 200 6130 200 {}
N 6560 200 6490 200 {}
N 6310 350 6400 350 {}
N 5880 510 5880 470 {}
N 5880 470 6140 470 {}
N 6140 470 6140 510 {}
N 5880 570 5880 610 {}
N 5880 610 6140 610 {}
N 6140 610 6140 570 {}
N 5880 540 5950 540 {}
N 6140 540 6070 540 {}
N 6480 510 6480 470 {}
N 6480 470 6740 470 {}
N 6740 470 6740 510 {}
N 6480 570 6480 610 {}
N 6480 610 6740 610 {}
N 6740 610 6740 570 {}
N 6480 540 6550 540 {}
N 6740 540 6670 540 {}
N 6000 200 6000 470 {}
N 6600 200 6620 200 {}
N 6620 200 6620 470 {}
N 6740 470 7260 470 {}
N 5420 610 5880 610 {}
N 6140 610 6480 610 {}
N 20 0 6610 0 {}
N 20 900 5420 900 {}
C {asap7/nfet.sym} 740 320 0 0 {name=N_reference_nfet model=nmos_lvt l=40n nfin=1}
C {asap7/nfet.sym} 740 200 0 0 {name=N_enable_nfet model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 780 60 0 1 {name=N_reference_pfet model=pmos_lvt l=40n nfin=2}
C {asap7/pfet.sym} 1100 60 0 0 {name=N_copy_pfet model=pmos_lvt l=40n nfin=2}
C {asap7/nfet.sym} 1100 200 0 0 {name=N_tail_diode_nfet model=nmos_lvt l=200n nfin=33}
C {asap7/nfet.sym} 3600 800 0 0 {name=N_foot_nfet model=nmos_rvt l=20n nfin=16}
C {asap7/nfet.sym} 2160 320 0 0 {name=N_input_p_nfet model=nmos_slvt l=20n nfin=32}
C {asap7/nfet.sym} 5080 320 0 1 {name=N_input_n_nfet model=nmos_slvt l=20n nfin=32}
C {asap7/nfet.sym} 2320 480 0 0 {name=N_switch0_p_nfet model=nmos_lvt l=40n nfin=1}
C {asap7/nfet.sym} 4920 480 0 1 {name=N_switch0_n_nfet model=nmos_lvt l=40n nfin=1}
C {asap7/res.sym} 2340 620 0 0 {name=R_leg0_p value="\{7.76meg*rscale\}"}
C {asap7/res.sym} 4900 620 0 1 {name=R_leg0_n value="\{7.76meg*rscale\}"}
C {asap7/nfet.sym} 2590 480 0 0 {name=N_switch1_p_nfet model=nmos_lvt l=40n nfin=2}
C {asap7/nfet.sym} 4650 480 0 1 {name=N_switch1_n_nfet model=nmos_lvt l=40n nfin=2}
C {asap7/res.sym} 2610 620 0 0 {name=R_leg1_p value="\{3.88meg*rscale\}"}
C {asap7/res.sym} 4630 620 0 1 {name=R_leg1_n value="\{3.88meg*rscale\}"}
C {asap7/nfet.sym} 2860 480 0 0 {name=N_switch2_p_nfet model=nmos_lvt l=40n nfin=4}
C {asap7/nfet.sym} 4380 480 0 1 {name=N_switch2_n_nfet model=nmos_lvt l=40n nfin=4}
C {asap7/res.sym} 2880 620 0 0 {name=R_leg2_p value="\{1.94meg*rscale\}"}
C {asap7/res.sym} 4360 620 0 1 {name=R_leg2_n value="\{1.94meg*rscale\}"}
C {asap7/nfet.sym} 3130 480 0 0 {name=N_switch3_p_nfet model=nmos_lvt l=40n nfin=8}
C {asap7/nfet.sym} 4110 480 0 1 {name=N_switch3_n_nfet model=nmos_lvt l=40n nfin=8}
C {asap7/res.sym} 3150 620 0 0 {name=R_leg3_p value="\{970k*rscale\}"}
C {asap7/res.sym} 4090 620 0 1 {name=R_leg3_n value="\{970k*rscale\}"}
C {asap7/nfet.sym} 3400 480 0 0 {name=N_switch4_p_nfet model=nmos_lvt l=40n nfin=16}
C {asap7/nfet.sym} 3840 480 0 1 {name=N_switch4_n_nfet model=nmos_lvt l=40n nfin=16}
C {asap7/res.sym} 3420 620 0 0 {name=R_leg4_p value="\{485k*rscale\}"}
C {asap7/res.sym} 3820 620 0 1 {name=R_leg4_n value="\{485k*rscale\}"}
C {asap7/pfet.sym} 2160 180 0 0 {name=N_load_a_top_pfet model=pmos_slvt l=20n nfin=32}
C {asap7/pfet.sym} 2160 60 0 0 {name=N_load_a_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {asap7/pfet.sym} 5080 180 0 1 {name=N_load_b_top_pfet model=pmos_slvt l=20n nfin=32}
C {asap7/pfet.sym} 5080 60 0 1 {name=N_load_b_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {asap7/pfet.sym} 5400 180 0 0 {name=N_source_out_top_pfet model=pmos_slvt l=20n nfin=32}
C {asap7/pfet.sym} 5400 60 0 0 {name=N_source_out_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {asap7/pfet.sym} 1840 180 0 1 {name=N_copy_a_top_pfet model=pmos_slvt l=20n nfin=32}
C {asap7/pfet.sym} 1840 60 0 1 {name=N_copy_a_bottom_pfet model=pmos_slvt l=100n nfin=16}
C {asap7/nfet.sym} 1800 660 0 0 {name=N_sink_diode_top_nfet model=nmos_slvt l=40n nfin=8}
C {asap7/nfet.sym} 1800 780 0 0 {name=N_sink_diode_bottom_nfet model=nmos_lvt l=100n nfin=4}
C {asap7/nfet.sym} 5440 660 0 1 {name=N_sink_out_top_nfet model=nmos_slvt l=40n nfin=8}
C {asap7/nfet.sym} 5440 780 0 1 {name=N_sink_out_bottom_nfet model=nmos_lvt l=100n nfin=4}
C {asap7/nfet.sym} 6460 540 2 1 {name=N_steer_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 6760 540 0 1 {name=N_steer_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 5860 540 2 1 {name=N_dump_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 6160 540 0 1 {name=N_dump_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 6580 200 0 1 {name=N_follow_in_nfet model=nmos_slvt l=20n nfin=16}
C {asap7/nfet.sym} 6040 200 0 0 {name=N_follow_out_nfet model=nmos_slvt l=20n nfin=16}
C {asap7/nfet.sym} 6290 350 0 0 {name=N_follow_tail_nfet model=nmos_lvt l=200n nfin=132}
C {asap7/pfet.sym} 6080 60 0 1 {name=N_follow_load_pfet model=pmos_slvt l=40n nfin=8}
C {asap7/pfet.sym} 6540 60 0 0 {name=N_follow_mirror_pfet model=pmos_slvt l=40n nfin=8}
C {asap7/res.sym} 360 630 0 0 {name=R_hold_p_keep value="\{10g*rscale\}"}
C {asap7/res.sym} 160 770 0 0 {name=R_hold_n_keep value="\{10g*rscale\}"}
C {lab_pin.sym} 1120 270 0 0 {name=l1 lab=foot}
C {lab_wire.sym} 760 150 0 1 {name=l2 lab=reference}
C {lab_wire.sym} 760 280 0 1 {name=l3 lab=reference_drain}
C {lab_wire.sym} 1120 150 0 1 {name=l4 lab=tail_bias}
C {lab_wire.sym} 830 200 0 0 {name=l5 lab=vss}
C {lab_wire.sym} 830 320 0 0 {name=l6 lab=vss}
C {lab_wire.sym} 1200 200 0 0 {name=l7 lab=vss}
C {lab_wire.sym} 2250 180 0 0 {name=l8 lab=vdd}
C {lab_wire.sym} 4990 180 0 1 {name=l9 lab=vdd}
C {lab_wire.sym} 1750 180 0 1 {name=l10 lab=vdd}
C {lab_wire.sym} 5490 180 0 0 {name=l11 lab=vdd}
C {lab_wire.sym} 2180 146 0 1 {name=l12 lab=load_a_middle}
C {lab_wire.sym} 5060 146 0 0 {name=l13 lab=load_b_middle}
C {lab_wire.sym} 1820 146 0 0 {name=l14 lab=copy_a_middle}
C {lab_wire.sym} 5420 146 0 1 {name=l15 lab=source_out_middle}
C {lab_wire.sym} 2180 280 0 1 {name=l16 lab=drain_a}
C {lab_wire.sym} 5060 280 0 0 {name=l17 lab=drain_b}
C {lab_pin.sym} 2140 320 0 0 {name=l18 lab=hold_p}
C {lab_pin.sym} 5100 320 0 1 {name=l19 lab=hold_n}
C {lab_wire.sym} 2250 320 0 0 {name=l20 lab=vss}
C {lab_wire.sym} 4990 320 0 1 {name=l21 lab=vss}
C {lab_wire.sym} 2280 400 0 0 {name=l22 lab=source_p}
C {lab_wire.sym} 4960 400 0 1 {name=l23 lab=source_n}
C {lab_pin.sym} 2300 480 0 0 {name=l24 lab=trim0}
C {lab_wire.sym} 2410 480 0 0 {name=l25 lab=vss}
C {lab_wire.sym} 2340 575 0 0 {name=l26 lab=leg0_p}
C {lab_pin.sym} 4940 480 0 1 {name=l27 lab=trim0}
C {lab_wire.sym} 4830 480 0 1 {name=l28 lab=vss}
C {lab_wire.sym} 4900 575 0 1 {name=l29 lab=leg0_n}
C {lab_pin.sym} 2570 480 0 0 {name=l30 lab=trim1}
C {lab_wire.sym} 2680 480 0 0 {name=l31 lab=vss}
C {lab_wire.sym} 2610 575 0 0 {name=l32 lab=leg1_p}
C {lab_pin.sym} 4670 480 0 1 {name=l33 lab=trim1}
C {lab_wire.sym} 4560 480 0 1 {name=l34 lab=vss}
C {lab_wire.sym} 4630 575 0 1 {name=l35 lab=leg1_n}
C {lab_pin.sym} 2840 480 0 0 {name=l36 lab=trim2}
C {lab_wire.sym} 2950 480 0 0 {name=l37 lab=vss}
C {lab_wire.sym} 2880 575 0 0 {name=l38 lab=leg2_p}
C {lab_pin.sym} 4400 480 0 1 {name=l39 lab=trim2}
C {lab_wire.sym} 4290 480 0 1 {name=l40 lab=vss}
C {lab_wire.sym} 4360 575 0 1 {name=l41 lab=leg2_n}
C {lab_pin.sym} 3110 480 0 0 {name=l42 lab=trim3}
C {lab_wire.sym} 3220 480 0 0 {name=l43 lab=vss}
C {lab_wire.sym} 3150 575 0 0 {name=l44 lab=leg3_p}
C {lab_pin.sym} 4130 480 0 1 {name=l45 lab=trim3}
C {lab_wire.sym} 4020 480 0 1 {name=l46 lab=vss}
C {lab_wire.sym} 4090 575 0 1 {name=l47 lab=leg3_n}
C {lab_pin.sym} 3380 480 0 0 {name=l48 lab=trim4}
C {lab_wire.sym} 3490 480 0 0 {name=l49 lab=vss}
C {lab_wire.sym} 3420 575 0 0 {name=l50 lab=leg4_p}
C {lab_pin.sym} 3860 480 0 1 {name=l51 lab=trim4}
C {lab_wire.sym} 3750 480 0 1 {name=l52 lab=vss}
C {lab_wire.sym} 3820 575 0 1 {name=l53 lab=leg4_n}
C {lab_wire.sym} 3760 700 0 0 {name=l54 lab=foot}
C {lab_pin.sym} 3580 800 0 0 {name=l55 lab=en}
C {lab_wire.sym} 3690 800 0 0 {name=l56 lab=vss}
C {lab_wire.sym} 1820 400 0 1 {name=l57 lab=sink_reference}
C {lab_wire.sym} 1820 746 0 1 {name=l58 lab=sink_diode_middle}
C {lab_pin.sym} 5540 720 0 1 {name=l59 lab=sink_reference}
C {lab_wire.sym} 5420 746 0 0 {name=l60 lab=sink_out_middle}
C {lab_wire.sym} 5420 400 0 0 {name=l61 lab=out}
C {lab_wire.sym} 1890 660 0 0 {name=l62 lab=vss}
C {lab_wire.sym} 1890 780 0 0 {name=l63 lab=vss}
C {lab_wire.sym} 5350 660 0 1 {name=l64 lab=vss}
C {lab_wire.sym} 5350 780 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 6310 410 0 0 {name=l66 lab=foot}
C {lab_pin.sym} 6270 350 0 0 {name=l67 lab=tail_bias}
C {lab_wire.sym} 6560 160 0 0 {name=l68 lab=follow_mirror}
C {lab_wire.sym} 6210 270 0 0 {name=l69 lab=follow_tail}
C {lab_wire.sym} 6130 200 0 0 {name=l70 lab=vss}
C {lab_wire.sym} 6490 200 0 1 {name=l71 lab=vss}
C {lab_wire.sym} 6400 350 0 0 {name=l72 lab=vss}
C {lab_wire.sym} 5950 540 2 1 {name=l73 lab=vss}
C {lab_wire.sym} 6070 540 0 1 {name=l74 lab=vdd}
C {lab_wire.sym} 6550 540 2 1 {name=l75 lab=vss}
C {lab_wire.sym} 6670 540 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 5840 540 0 0 {name=l77 lab=gate_b}
C {lab_pin.sym} 6180 540 0 1 {name=l78 lab=gate}
C {lab_pin.sym} 6440 540 0 0 {name=l79 lab=gate}
C {lab_pin.sym} 6780 540 0 1 {name=l80 lab=gate_b}
C {lab_wire.sym} 6000 420 0 1 {name=l81 lab=dump}
T {10 GOhm: a DC path for the held node,
under 0.1 mV of droop in a reference
period} 370 646 0 0 0.2 0.2 {}
T {matches the other half} 170 786 0 0 0.2 0.2 {}
T {2 fins, 40 nm: 5 uA diode} 720 82 0 1 0.2 0.2 {}
T {2 fins on the drain side, so it does not
degenerate the unit device} 770 222 0 0 0.2 0.2 {}
T {unit device, 1 fin, source at vss: 5 uA
from bias_n} 770 342 0 0 0.2 0.2 {}
T {2 fins, 40 nm: copies 5 uA into the tail
diode} 1130 82 0 0 0.2 0.2 {}
T {33 fins, 200 nm: moderate inversion, and
the follower tail copies it four times} 1130 222 0 0 0.2 0.2 {}
T {1 fin, 40 nm: the on-resistance stays a
fixed share of the leg's resistor, and the
long channel holds off leakage at 125 C} 2350 512 0 0 0.2 0.2 {}
T {7.76meg: 16 times the largest leg, so
conductance and current follow the code} 2350 636 0 0 0.2 0.2 {}
T {matches the other half} 4884 512 0 1 0.2 0.2 {}
T {matches the other half} 4884 636 0 1 0.2 0.2 {}
T {2 fins, 40 nm: the on-resistance stays a
fixed share of the leg's resistor, and the
long channel holds off leakage at 125 C} 2620 512 0 0 0.2 0.2 {}
T {3.88meg: 8 times the largest leg, so
conductance and current follow the code} 2620 636 0 0 0.2 0.2 {}
T {matches the other half} 4614 512 0 1 0.2 0.2 {}
T {matches the other half} 4614 636 0 1 0.2 0.2 {}
T {4 fins, 40 nm: the on-resistance stays a
fixed share of the leg's resistor, and the
long channel holds off leakage at 125 C} 2890 512 0 0 0.2 0.2 {}
T {1.94meg: 4 times the largest leg, so
conductance and current follow the code} 2890 636 0 0 0.2 0.2 {}
T {matches the other half} 4344 512 0 1 0.2 0.2 {}
T {matches the other half} 4344 636 0 1 0.2 0.2 {}
T {8 fins, 40 nm: the on-resistance stays a
fixed share of the leg's resistor, and the
long channel holds off leakage at 125 C} 3160 512 0 0 0.2 0.2 {}
T {970k: 2 times the largest leg, so
conductance and current follow the code} 3160 636 0 0 0.2 0.2 {}
T {matches the other half} 4074 512 0 1 0.2 0.2 {}
T {matches the other half} 4074 636 0 1 0.2 0.2 {}
T {16 fins, 40 nm: the on-resistance stays a
fixed share of the leg's resistor, and the
long channel holds off leakage at 125 C} 3430 512 0 0 0.2 0.2 {}
T {485k: with the input device's 1/gm of
about 50k, gm is 1.87 uA/V at code 16,
and each side carries 0.55 uA} 3430 636 0 0 0.2 0.2 {}
T {matches the other half} 3804 512 0 1 0.2 0.2 {}
T {matches the other half} 3804 636 0 1 0.2 0.2 {}
T {16 fins rvt: 15 mV under 30 uA, and with
en low it stops the legs and the follower
at 125 C} 3630 822 0 0 0.2 0.2 {}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the high-side input
device drain headroom} 2190 82 0 0 0.2 0.2 {}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 2190 202 0 0 0.2 0.2 {}
T {32 fins slvt: 0.1 uA at 30 mV of gate
voltage, so the low side still conducts
with 0.05 V at its gate} 2190 342 0 0 0.2 0.2 {}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the high-side input
device drain headroom} 5050 82 0 1 0.2 0.2 {}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 5050 202 0 1 0.2 0.2 {}
T {matches the other half} 5050 342 0 1 0.2 0.2 {}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the high-side input
device drain headroom} 1790 82 0 1 0.2 0.2 {}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 1790 202 0 1 0.2 0.2 {}
T {16 fins slvt, 100 nm: the low gate
voltage leaves the high-side input
device drain headroom} 5430 82 0 0 0.2 0.2 {}
T {32 fins slvt, 20n: holds the drain of
the 100 nm device below, so the output
current moves little with vctrl} 5430 202 0 0 0.2 0.2 {}
T {8 fins slvt, 40n: holds the drain of the
100 nm device below, so the output
current moves little with vctrl} 1830 682 0 0 0.2 0.2 {}
T {4 fins, 100 nm: stays saturated down to
vctrl = 0.19 V} 1830 802 0 0 0.2 0.2 {}
T {8 fins slvt, 40n: holds the drain of the
100 nm device below, so the output
current moves little with vctrl} 5404 682 0 1 0.2 0.2 {}
T {4 fins, 100 nm: stays saturated down to
vctrl = 0.19 V} 5404 802 0 1 0.2 0.2 {}
T {copies the input side's current, so the
pair stays balanced when the tail leaves
saturation at the bottom of the range} 6030 82 0 1 0.2 0.2 {}
T {8 fins slvt, 40 nm: the low diode
voltage leaves the input device
saturated at the top of the range} 6570 82 0 0 0.2 0.2 {}
T {matches the input device} 6070 222 0 0 0.2 0.2 {}
T {16 fins slvt: works down to vctrl = 0.2 V} 6544 222 0 1 0.2 0.2 {}
T {132 fins, 200 nm: 20 uA, so the
follower takes or gives 10 uA, over three
times the pump's output at code 31} 6320 372 0 0 0.2 0.2 {}
T {1 fin: same switch to the dump node} 5890 504 0 0 0.2 0.2 {}
T {1 fin: matches the nfet} 6124 562 0 1 0.2 0.2 {}
T {1 fin: the least charge at each gate
edge} 6490 492 0 0 0.2 0.2 {}
T {1 fin: matches the nfet} 6724 562 0 1 0.2 0.2 {}
T {Follower reference} 660 -80 0 0 0.35 0.35 {}
T {Self-cascoded mirrors} 1620 -80 0 0 0.35 0.35 {}
T {Trimmed legs} 3520 440 0 0 0.35 0.35 {}
T {Operating point} 120 470 0 0 0.35 0.35 {}
T {Steering} 5800 660 0 0 0.35 0.35 {}
T {Dump follower} 5960 -80 0 0 0.35 0.35 {}
T {Input pair} 1960 430 0 0 0.35 0.35 {}
