v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference pulser} 0 -280 0 0 0.6 0.6 {}
C {iopin.sym} 20 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 20 2080 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 195 0 0 {name=p3 lab=ref}
C {ipin.sym} 0 915 0 0 {name=p4 lab=tap}
C {opin.sym} 3640 -80 0 0 {name=p5 lab=ref_buf}
C {opin.sym} 3640 610 0 0 {name=p6 lab=sample}
C {opin.sym} 3640 195 0 0 {name=p7 lab=sample_b}
C {opin.sym} 3640 1875 0 0 {name=p8 lab=gate}
C {opin.sym} 3640 2140 0 0 {name=p9 lab=gate_b}
N 0 195 160 195 {}
N 220 30 220 0 {}
N 220 360 220 400 {}
N 220 90 220 300 {}
N 180 60 160 60 {}
N 160 60 160 330 {}
N 160 330 180 330 {}
N 220 60 270 60 {}
N 270 60 270 0 {}
N 220 330 290 330 {}
N 220 195 480 195 {}
N 540 30 540 0 {}
N 540 360 540 400 {}
N 540 90 540 300 {}
N 500 60 480 60 {}
N 480 60 480 330 {}
N 480 330 500 330 {}
N 540 60 590 60 {}
N 590 60 590 0 {}
N 540 330 610 330 {}
N 540 195 800 195 {}
N 860 30 860 0 {}
N 860 360 860 400 {}
N 860 90 860 300 {}
N 820 60 800 60 {}
N 800 60 800 330 {}
N 800 330 820 330 {}
N 860 60 910 60 {}
N 910 60 910 0 {}
N 860 330 930 330 {}
N 860 195 1120 195 {}
N 1180 30 1180 0 {}
N 1180 360 1180 400 {}
N 1180 90 1180 300 {}
N 1140 60 1120 60 {}
N 1120 60 1120 330 {}
N 1120 330 1140 330 {}
N 1180 60 1230 60 {}
N 1230 60 1230 0 {}
N 1180 330 1250 330 {}
N 1180 195 1440 195 {}
N 800 60 800 -80 {}
N 800 -80 3640 -80 {}
N 1500 30 1500 0 {}
N 1500 90 1500 150 {}
N 1500 210 1500 300 {}
N 1500 260 1800 260 {}
N 1800 260 1800 300 {}
N 1500 360 1500 400 {}
N 1800 360 1800 400 {}
N 1460 180 1440 180 {}
N 1440 180 1440 330 {}
N 1440 330 1460 330 {}
N 1500 60 1550 60 {}
N 1550 60 1550 0 {}
N 1500 180 1570 180 {}
N 1500 330 1570 330 {}
N 1800 330 1870 330 {}
N 2220 30 2220 0 {}
N 2220 360 2220 400 {}
N 2220 90 2220 300 {}
N 2180 60 2160 60 {}
N 2160 60 2160 330 {}
N 2160 330 2180 330 {}
N 2220 60 2270 60 {}
N 2270 60 2270 0 {}
N 2220 330 2290 330 {}
N 1800 260 2160 260 {}
N 2220 195 3640 195 {}
N 2100 260 2100 470 {}
N 2100 510 2100 470 {}
N 2100 470 2360 470 {}
N 2360 470 2360 510 {}
N 2100 570 2100 610 {}
N 2100 610 2360 610 {}
N 2360 610 2360 570 {}
N 2360 610 3640 610 {}
N 2100 540 2170 540 {}
N 2360 540 2290 540 {}
N 20 0 2270 0 {}
N 20 400 2220 400 {}
N 220 750 220 720 {}
N 220 1080 220 1120 {}
N 220 810 220 1020 {}
N 180 780 160 780 {}
N 160 780 160 1050 {}
N 160 1050 180 1050 {}
N 220 780 270 780 {}
N 270 780 270 720 {}
N 220 1050 290 1050 {}
N 0 915 160 915 {}
N 220 915 480 915 {}
N 620 915 780 915 {}
N 780 915 980 915 {}
N 980 915 980 935 {}
N 780 915 780 935 {}
N 780 995 780 1050 {}
N 780 1050 980 1050 {}
N 980 1050 980 995 {}
N 780 965 850 965 {}
N 1260 750 1260 720 {}
N 1260 1080 1260 1120 {}
N 1260 810 1260 1020 {}
N 1220 780 1200 780 {}
N 1200 780 1200 1050 {}
N 1200 1050 1220 1050 {}
N 1260 780 1310 780 {}
N 1310 780 1310 720 {}
N 1260 1050 1330 1050 {}
N 980 1050 1200 1050 {}
N 1260 915 1490 915 {}
N 1490 915 1690 915 {}
N 1690 915 1690 935 {}
N 1490 915 1490 935 {}
N 1490 995 1490 1050 {}
N 1490 1050 1690 1050 {}
N 1690 1050 1690 995 {}
N 1490 965 1560 965 {}
N 1970 750 1970 720 {}
N 1970 1080 1970 1120 {}
N 1970 810 1970 1020 {}
N 1930 780 1910 780 {}
N 1910 780 1910 1050 {}
N 1910 1050 1930 1050 {}
N 1970 780 2020 780 {}
N 2020 780 2020 720 {}
N 1970 1050 2040 1050 {}
N 1690 1050 1910 1050 {}
N 1970 915 2200 915 {}
N 2200 915 2400 915 {}
N 2400 915 2400 935 {}
N 2200 915 2200 935 {}
N 2200 995 2200 1050 {}
N 2200 1050 2400 1050 {}
N 2400 1050 2400 995 {}
N 2200 965 2270 965 {}
N 2680 750 2680 720 {}
N 2680 1080 2680 1120 {}
N 2680 810 2680 1020 {}
N 2640 780 2620 780 {}
N 2620 780 2620 1050 {}
N 2620 1050 2640 1050 {}
N 2680 780 2730 780 {}
N 2730 780 2730 720 {}
N 2680 1050 2750 1050 {}
N 2400 1050 2620 1050 {}
N 2680 915 2910 915 {}
N 2910 915 3110 915 {}
N 3110 915 3110 935 {}
N 2910 915 2910 935 {}
N 2910 995 2910 1050 {}
N 2910 1050 3110 1050 {}
N 3110 1050 3110 995 {}
N 2910 965 2980 965 {}
N 3390 750 3390 720 {}
N 3390 1080 3390 1120 {}
N 3390 810 3390 1020 {}
N 3350 780 3330 780 {}
N 3330 780 3330 1050 {}
N 3330 1050 3350 1050 {}
N 3390 780 3440 780 {}
N 3440 780 3440 720 {}
N 3390 1050 3460 1050 {}
N 3110 1050 3330 1050 {}
N 3390 915 3570 915 {}
N 20 720 3440 720 {}
N 20 1120 3390 1120 {}
N 620 1395 780 1395 {}
N 780 1395 980 1395 {}
N 980 1395 980 1415 {}
N 780 1395 780 1415 {}
N 780 1475 780 1530 {}
N 780 1530 980 1530 {}
N 980 1530 980 1475 {}
N 780 1445 850 1445 {}
N 1260 1230 1260 1200 {}
N 1260 1560 1260 1600 {}
N 1260 1290 1260 1500 {}
N 1220 1260 1200 1260 {}
N 1200 1260 1200 1530 {}
N 1200 1530 1220 1530 {}
N 1260 1260 1310 1260 {}
N 1310 1260 1310 1200 {}
N 1260 1530 1330 1530 {}
N 980 1530 1200 1530 {}
N 1260 1395 1490 1395 {}
N 1490 1395 1690 1395 {}
N 1690 1395 1690 1415 {}
N 1490 1395 1490 1415 {}
N 1490 1475 1490 1530 {}
N 1490 1530 1690 1530 {}
N 1690 1530 1690 1475 {}
N 1490 1445 1560 1445 {}
N 1970 1230 1970 1200 {}
N 1970 1560 1970 1600 {}
N 1970 1290 1970 1500 {}
N 1930 1260 1910 1260 {}
N 1910 1260 1910 1530 {}
N 1910 1530 1930 1530 {}
N 1970 1260 2020 1260 {}
N 2020 1260 2020 1200 {}
N 1970 1530 2040 1530 {}
N 1690 1530 1910 1530 {}
N 1970 1395 2200 1395 {}
N 2200 1395 2400 1395 {}
N 2400 1395 2400 1415 {}
N 2200 1395 2200 1415 {}
N 2200 1475 2200 1530 {}
N 2200 1530 2400 1530 {}
N 2400 1530 2400 1475 {}
N 2200 1445 2270 1445 {}
N 2680 1230 2680 1200 {}
N 2680 1560 2680 1600 {}
N 2680 1290 2680 1500 {}
N 2640 1260 2620 1260 {}
N 2620 1260 2620 1530 {}
N 2620 1530 2640 1530 {}
N 2680 1260 2730 1260 {}
N 2730 1260 2730 1200 {}
N 2680 1530 2750 1530 {}
N 2400 1530 2620 1530 {}
N 2680 1395 2910 1395 {}
N 2910 1395 3110 1395 {}
N 3110 1395 3110 1415 {}
N 2910 1395 2910 1415 {}
N 2910 1475 2910 1530 {}
N 2910 1530 3110 1530 {}
N 3110 1530 3110 1475 {}
N 2910 1445 2980 1445 {}
N 3390 1230 3390 1200 {}
N 3390 1560 3390 1600 {}
N 3390 1290 3390 1500 {}
N 3350 1260 3330 1260 {}
N 3330 1260 3330 1530 {}
N 3330 1530 3350 1530 {}
N 3390 1260 3440 1260 {}
N 3440 1260 3440 1200 {}
N 3390 1530 3460 1530 {}
N 3110 1530 3330 1530 {}
N 3390 1395 3570 1395 {}
N 20 1200 3440 1200 {}
N 20 1600 3390 1600 {}
N 620 1875 780 1875 {}
N 780 1875 980 1875 {}
N 980 1875 980 1895 {}
N 780 1875 780 1895 {}
N 780 1955 780 2010 {}
N 780 2010 980 2010 {}
N 980 2010 980 1955 {}
N 780 1925 850 1925 {}
N 1260 1710 1260 1680 {}
N 1260 2040 1260 2080 {}
N 1260 1770 1260 1980 {}
N 1220 1740 1200 1740 {}
N 1200 1740 1200 2010 {}
N 1200 2010 1220 2010 {}
N 1260 1740 1310 1740 {}
N 1310 1740 1310 1680 {}
N 1260 2010 1330 2010 {}
N 980 2010 1200 2010 {}
N 1260 1875 1490 1875 {}
N 1490 1875 1690 1875 {}
N 1690 1875 1690 1895 {}
N 1490 1875 1490 1895 {}
N 1490 1955 1490 2010 {}
N 1490 2010 1690 2010 {}
N 1690 2010 1690 1955 {}
N 1490 1925 1560 1925 {}
N 2010 1710 2010 1680 {}
N 2270 1710 2270 1680 {}
N 2010 1770 2010 1860 {}
N 2270 1770 2270 1800 {}
N 2270 1800 2010 1800 {}
N 2010 1920 2010 1980 {}
N 2010 2040 2010 2080 {}
N 1970 1740 1950 1740 {}
N 1950 1740 1950 1890 {}
N 1950 1890 1970 1890 {}
N 1950 1815 1910 1815 {}
N 1690 2010 1970 2010 {}
N 2010 1740 2060 1740 {}
N 2060 1740 2060 1680 {}
N 2270 1740 2320 1740 {}
N 2320 1740 2320 1680 {}
N 2010 1890 2080 1890 {}
N 2010 2010 2080 2010 {}
N 2510 1710 2510 1680 {}
N 2510 2040 2510 2080 {}
N 2510 1770 2510 1980 {}
N 2470 1740 2450 1740 {}
N 2450 1740 2450 2010 {}
N 2450 2010 2470 2010 {}
N 2510 1740 2560 1740 {}
N 2560 1740 2560 1680 {}
N 2510 2010 2580 2010 {}
N 2010 1830 2450 1830 {}
N 2390 1830 2390 2140 {}
N 2390 2140 3640 2140 {}
N 2510 1875 3640 1875 {}
N 20 1680 2560 1680 {}
N 20 2080 2510 2080 {}
C {asap7/pfet.sym} 200 60 0 0 {name=N_receive_pfet model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 200 330 0 0 {name=N_receive_nfet model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 520 60 0 0 {name=N_buffer_pfet model=pmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 520 330 0 0 {name=N_buffer_nfet model=nmos_lvt l=20n nfin=4}
C {asap7/pfet.sym} 840 60 0 0 {name=N_delay_pfet model=pmos_lvt l=240n nfin=4}
C {asap7/nfet.sym} 840 330 0 0 {name=N_delay_nfet model=nmos_lvt l=240n nfin=4}
C {asap7/pfet.sym} 1160 60 0 0 {name=N_late_pfet model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 1160 330 0 0 {name=N_late_nfet model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 1480 60 0 0 {name=N_pulse_a_pfet model=pmos_lvt l=20n nfin=4}
C {asap7/pfet.sym} 1480 180 0 0 {name=N_pulse_b_pfet model=pmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 1780 330 0 0 {name=N_pulse_a_nfet model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 1480 330 0 0 {name=N_pulse_b_nfet model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 2200 60 0 0 {name=N_sample_b_pfet model=pmos_lvt l=20n nfin=3}
C {asap7/nfet.sym} 2200 330 0 0 {name=N_sample_b_nfet model=nmos_lvt l=20n nfin=3}
C {asap7/nfet.sym} 2080 540 0 0 {name=N_pass_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 2380 540 2 0 {name=N_pass_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 200 780 0 0 {name=N_clock_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 200 1050 0 0 {name=N_clock_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 760 965 0 0 {name=N_count1_pass_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/res.sym} 980 965 0 0 {name=R_count1_keep value="\{100meg*rscale\}"}
C {asap7/pfet.sym} 1240 780 0 0 {name=N_count1_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1240 1050 0 0 {name=N_count1_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 1470 965 2 1 {name=N_count2_pass_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/res.sym} 1690 965 0 0 {name=R_count2_keep value="\{100meg*rscale\}"}
C {asap7/pfet.sym} 1950 780 0 0 {name=N_count2_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1950 1050 0 0 {name=N_count2_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 2180 965 0 0 {name=N_count3_pass_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/res.sym} 2400 965 0 0 {name=R_count3_keep value="\{100meg*rscale\}"}
C {asap7/pfet.sym} 2660 780 0 0 {name=N_count3_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 2660 1050 0 0 {name=N_count3_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 2890 965 2 1 {name=N_count4_pass_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/res.sym} 3110 965 0 0 {name=R_count4_keep value="\{100meg*rscale\}"}
C {asap7/pfet.sym} 3370 780 0 0 {name=N_count4_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 3370 1050 0 0 {name=N_count4_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 760 1445 0 0 {name=N_count5_pass_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/res.sym} 980 1445 0 0 {name=R_count5_keep value="\{100meg*rscale\}"}
C {asap7/pfet.sym} 1240 1260 0 0 {name=N_count5_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1240 1530 0 0 {name=N_count5_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 1470 1445 2 1 {name=N_count6_pass_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/res.sym} 1690 1445 0 0 {name=R_count6_keep value="\{100meg*rscale\}"}
C {asap7/pfet.sym} 1950 1260 0 0 {name=N_count6_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1950 1530 0 0 {name=N_count6_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 2180 1445 0 0 {name=N_count7_pass_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/res.sym} 2400 1445 0 0 {name=R_count7_keep value="\{100meg*rscale\}"}
C {asap7/pfet.sym} 2660 1260 0 0 {name=N_count7_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 2660 1530 0 0 {name=N_count7_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 2890 1445 2 1 {name=N_count8_pass_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/res.sym} 3110 1445 0 0 {name=R_count8_keep value="\{100meg*rscale\}"}
C {asap7/pfet.sym} 3370 1260 0 0 {name=N_count8_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 3370 1530 0 0 {name=N_count8_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 760 1925 0 0 {name=N_count9_pass_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/res.sym} 980 1925 0 0 {name=R_count9_keep value="\{100meg*rscale\}"}
C {asap7/pfet.sym} 1240 1740 0 0 {name=N_count9_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1240 2010 0 0 {name=N_count9_nfet model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 1470 1925 2 1 {name=N_count10_pass_pfet model=pmos_lvt l=20n nfin=1}
C {asap7/res.sym} 1690 1925 0 0 {name=R_count10_keep value="\{100meg*rscale\}"}
C {asap7/pfet.sym} 1990 1740 0 0 {name=N_window_a_pfet model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 2250 1740 0 0 {name=N_window_b_pfet model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 1990 1890 0 0 {name=N_window_a_nfet model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 1990 2010 0 0 {name=N_window_b_nfet model=nmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 2490 1740 0 0 {name=N_gate_pfet model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 2490 2010 0 0 {name=N_gate_nfet model=nmos_lvt l=20n nfin=2}
C {lab_wire.sym} 290 330 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 320 195 0 1 {name=l2 lab=ref_b}
C {lab_wire.sym} 610 330 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 640 195 0 1 {name=l4 lab=ref_buf}
C {lab_wire.sym} 930 330 0 0 {name=l5 lab=vss}
C {lab_wire.sym} 960 195 0 1 {name=l6 lab=delay}
C {lab_wire.sym} 1250 330 0 0 {name=l7 lab=vss}
C {lab_wire.sym} 1280 195 0 1 {name=l8 lab=late}
C {lab_pin.sym} 1460 60 0 0 {name=l9 lab=ref_b}
C {lab_pin.sym} 1760 330 0 0 {name=l10 lab=ref_b}
C {lab_wire.sym} 1570 180 0 0 {name=l11 lab=vdd}
C {lab_wire.sym} 1570 330 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 1870 330 0 0 {name=l13 lab=vss}
C {lab_wire.sym} 1500 146 0 1 {name=l14 lab=pulse_stack}
C {lab_wire.sym} 2290 330 0 0 {name=l15 lab=vss}
C {lab_wire.sym} 2040 260 0 0 {name=l16 lab=pulse}
C {lab_pin.sym} 2060 540 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2400 540 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 2170 540 0 0 {name=l19 lab=vss}
C {lab_wire.sym} 2290 540 2 0 {name=l20 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l21 lab=vss}
C {lab_wire.sym} 290 1050 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 480 915 0 1 {name=l23 lab=clock}
C {lab_pin.sym} 620 915 0 0 {name=l24 lab=late}
C {lab_pin.sym} 740 965 0 0 {name=l25 lab=clock}
C {lab_wire.sym} 850 965 0 0 {name=l26 lab=vss}
C {lab_wire.sym} 920 1050 0 1 {name=l27 lab=store1}
C {lab_wire.sym} 1330 1050 0 0 {name=l28 lab=vss}
C {lab_wire.sym} 1400 915 0 1 {name=l29 lab=count1}
C {lab_pin.sym} 1450 965 0 0 {name=l30 lab=clock}
C {lab_wire.sym} 1560 965 2 1 {name=l31 lab=vdd}
C {lab_wire.sym} 1630 1050 0 1 {name=l32 lab=store2}
C {lab_wire.sym} 2040 1050 0 0 {name=l33 lab=vss}
C {lab_wire.sym} 2110 915 0 1 {name=l34 lab=count2}
C {lab_pin.sym} 2160 965 0 0 {name=l35 lab=clock}
C {lab_wire.sym} 2270 965 0 0 {name=l36 lab=vss}
C {lab_wire.sym} 2340 1050 0 1 {name=l37 lab=store3}
C {lab_wire.sym} 2750 1050 0 0 {name=l38 lab=vss}
C {lab_wire.sym} 2820 915 0 1 {name=l39 lab=count3}
C {lab_pin.sym} 2870 965 0 0 {name=l40 lab=clock}
C {lab_wire.sym} 2980 965 2 1 {name=l41 lab=vdd}
C {lab_wire.sym} 3050 1050 0 1 {name=l42 lab=store4}
C {lab_wire.sym} 3460 1050 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 3570 915 0 1 {name=l44 lab=count4}
C {lab_pin.sym} 20 720 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 620 1395 0 0 {name=l47 lab=count4}
C {lab_pin.sym} 740 1445 0 0 {name=l48 lab=clock}
C {lab_wire.sym} 850 1445 0 0 {name=l49 lab=vss}
C {lab_wire.sym} 920 1530 0 1 {name=l50 lab=store5}
C {lab_wire.sym} 1330 1530 0 0 {name=l51 lab=vss}
C {lab_wire.sym} 1400 1395 0 1 {name=l52 lab=count5}
C {lab_pin.sym} 1450 1445 0 0 {name=l53 lab=clock}
C {lab_wire.sym} 1560 1445 2 1 {name=l54 lab=vdd}
C {lab_wire.sym} 1630 1530 0 1 {name=l55 lab=store6}
C {lab_wire.sym} 2040 1530 0 0 {name=l56 lab=vss}
C {lab_wire.sym} 2110 1395 0 1 {name=l57 lab=count6}
C {lab_pin.sym} 2160 1445 0 0 {name=l58 lab=clock}
C {lab_wire.sym} 2270 1445 0 0 {name=l59 lab=vss}
C {lab_wire.sym} 2340 1530 0 1 {name=l60 lab=store7}
C {lab_wire.sym} 2750 1530 0 0 {name=l61 lab=vss}
C {lab_wire.sym} 2820 1395 0 1 {name=l62 lab=count7}
C {lab_pin.sym} 2870 1445 0 0 {name=l63 lab=clock}
C {lab_wire.sym} 2980 1445 2 1 {name=l64 lab=vdd}
C {lab_wire.sym} 3050 1530 0 1 {name=l65 lab=store8}
C {lab_wire.sym} 3460 1530 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 3570 1395 0 1 {name=l67 lab=count8}
C {lab_pin.sym} 20 1200 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 620 1875 0 0 {name=l70 lab=count8}
C {lab_pin.sym} 740 1925 0 0 {name=l71 lab=clock}
C {lab_wire.sym} 850 1925 0 0 {name=l72 lab=vss}
C {lab_wire.sym} 920 2010 0 1 {name=l73 lab=store9}
C {lab_wire.sym} 1330 2010 0 0 {name=l74 lab=vss}
C {lab_wire.sym} 1400 1875 0 1 {name=l75 lab=count9}
C {lab_pin.sym} 1450 1925 0 0 {name=l76 lab=clock}
C {lab_wire.sym} 1560 1925 2 1 {name=l77 lab=vdd}
C {lab_wire.sym} 1630 2010 0 1 {name=l78 lab=store10}
C {lab_pin.sym} 1910 1815 0 0 {name=l79 lab=count2}
C {lab_pin.sym} 2230 1740 0 0 {name=l80 lab=store10}
C {lab_wire.sym} 2080 1890 0 0 {name=l81 lab=vss}
C {lab_wire.sym} 2080 2010 0 0 {name=l82 lab=vss}
C {lab_wire.sym} 2010 1970 0 1 {name=l83 lab=window_stack}
C {lab_wire.sym} 2580 2010 0 0 {name=l84 lab=vss}
C {lab_wire.sym} 2330 1830 0 0 {name=l85 lab=gate_b}
C {lab_pin.sym} 20 1680 0 0 {name=l86 lab=vdd}
T {2 fins: small load on the 200 Ohm source} 230 82 0 0 0.2 0.2 {}
T {2 fins: matches the pfet} 230 352 0 0 0.2 0.2 {}
T {4 fins: drives a kit flip-flop clock pin
and the delay stage} 550 82 0 0 0.2 0.2 {}
T {4 fins: matches the pfet} 550 352 0 0 0.2 0.2 {}
T {4 fins, 240 nm: one stage sets the 38 ps
pulse, and its gate load outweighs the
wire} 870 82 0 0 0.2 0.2 {}
T {240 nm: matches the pfet} 870 352 0 0 0.2 0.2 {}
T {2 fins: sharpens the slow delayed edge
that closes the sample} 1190 82 0 0 0.2 0.2 {}
T {2 fins: matches the pfet} 1190 352 0 0 0.2 0.2 {}
T {4 fins: stack of two opens the pulse
through the pass gate} 1510 82 0 0 0.2 0.2 {}
T {4 fins: as above} 1510 202 0 0 0.2 0.2 {}
T {2 fins: closes the sample on the sharp
edge of late} 1510 352 0 0 0.2 0.2 {}
T {2 fins: holds pulse low while ref is low} 1810 352 0 0 0.2 0.2 {}
T {3 fins: drives the sampler's pfet gates} 2230 82 0 0 0.2 0.2 {}
T {3 fins: matches the pfet} 2230 352 0 0 0.2 0.2 {}
T {always on, 1 fin: delays sample like the
inverter on sample_b, within 1.5 ps} 2110 564 0 0 0.2 0.2 {}
T {matches the nfet of the same gate} 2344 500 0 1 0.2 0.2 {}
T {1 fin: light load on the ring's tap, and
enough for the ten pass gates} 230 802 0 0 0.2 0.2 {}
T {1 fin: matches the pfet} 230 1072 0 0 0.2 0.2 {}
T {1 fin: open while tap is low} 790 987 0 0 0.2 0.2 {}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 990 981 0 0 0.2 0.2 {}
T {1 fin: minimum} 1270 802 0 0 0.2 0.2 {}
T {1 fin: minimum} 1270 1072 0 0 0.2 0.2 {}
T {1 fin: open while tap is high} 1500 987 0 0 0.2 0.2 {}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 1700 981 0 0 0.2 0.2 {}
T {1 fin: minimum} 1980 802 0 0 0.2 0.2 {}
T {1 fin: minimum} 1980 1072 0 0 0.2 0.2 {}
T {1 fin: open while tap is low} 2210 987 0 0 0.2 0.2 {}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 2410 981 0 0 0.2 0.2 {}
T {1 fin: minimum} 2690 802 0 0 0.2 0.2 {}
T {1 fin: minimum} 2690 1072 0 0 0.2 0.2 {}
T {1 fin: open while tap is high} 2920 987 0 0 0.2 0.2 {}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 3120 981 0 0 0.2 0.2 {}
T {1 fin: minimum} 3400 802 0 0 0.2 0.2 {}
T {1 fin: minimum} 3400 1072 0 0 0.2 0.2 {}
T {1 fin: open while tap is low} 790 1467 0 0 0.2 0.2 {}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 990 1461 0 0 0.2 0.2 {}
T {1 fin: minimum} 1270 1282 0 0 0.2 0.2 {}
T {1 fin: minimum} 1270 1552 0 0 0.2 0.2 {}
T {1 fin: open while tap is high} 1500 1467 0 0 0.2 0.2 {}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 1700 1461 0 0 0.2 0.2 {}
T {1 fin: minimum} 1980 1282 0 0 0.2 0.2 {}
T {1 fin: minimum} 1980 1552 0 0 0.2 0.2 {}
T {1 fin: open while tap is low} 2210 1467 0 0 0.2 0.2 {}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 2410 1461 0 0 0.2 0.2 {}
T {1 fin: minimum} 2690 1282 0 0 0.2 0.2 {}
T {1 fin: minimum} 2690 1552 0 0 0.2 0.2 {}
T {1 fin: open while tap is high} 2920 1467 0 0 0.2 0.2 {}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 3120 1461 0 0 0.2 0.2 {}
T {1 fin: minimum} 3400 1282 0 0 0.2 0.2 {}
T {1 fin: minimum} 3400 1552 0 0 0.2 0.2 {}
T {1 fin: open while tap is low} 790 1947 0 0 0.2 0.2 {}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 990 1941 0 0 0.2 0.2 {}
T {1 fin: minimum} 1270 1762 0 0 0.2 0.2 {}
T {1 fin: minimum} 1270 2032 0 0 0.2 0.2 {}
T {1 fin: open while tap is high} 1500 1947 0 0 0.2 0.2 {}
T {100 MOhm: a DC path for the stored
node, 30 ns against a 0.1 ns hold} 1700 1941 0 0 0.2 0.2 {}
T {2 fins: drives the pump's steering
switches and the gate inverter} 2020 1762 0 0 0.2 0.2 {}
T {2 fins: as above} 2280 1762 0 0 0.2 0.2 {}
T {2 fins: stack of two falls as fast as
the pfets rise} 2020 1912 0 0 0.2 0.2 {}
T {2 fins: as above} 2020 2032 0 0 0.2 0.2 {}
T {2 fins: drives the pump's steering
switches} 2520 1762 0 0 0.2 0.2 {}
T {2 fins: matches the pfet} 2520 2032 0 0 0.2 0.2 {}
T {Reference receiver and buffer} 160 -140 0 0 0.35 0.35 {}
T {Sampling pulse} 1440 -140 0 0 0.35 0.35 {}
T {Tap buffer} 160 660 0 0 0.35 0.35 {}
T {Ring period counter} 700 660 0 0 0.35 0.35 {}
T {Gate decoder and drivers} 1870 1620 0 0 0.35 0.35 {}
