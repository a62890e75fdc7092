v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -140 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -140 520 0 1 {name=p2 lab=vss}
C {ipin.sym} -140 210 0 0 {name=p3 lab=en}
C {opin.sym} 1930 260 0 0 {name=p4 lab=bias_n}
C {opin.sym} 1930 200 0 0 {name=p5 lab=bias_p}
C {opin.sym} 1930 320 0 0 {name=p6 lab=bias_ring}
C {asap7/pfet.sym} 40 80 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 40 340 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1330 340 0 1 {name=N3 model=nmos_lvt l=40n nfin=2}
C {asap7/nfet.sym} 1490 340 0 0 {name=N4 model=nmos_lvt l=40n nfin=8}
C {asap7/res.sym} 1510 450 0 1 {name=R1 value="\{7.3k*rscale\}"}
C {asap7/pfet.sym} 1330 80 0 1 {name=N5 model=pmos_lvt l=40n nfin=2}
C {asap7/pfet.sym} 1490 80 0 0 {name=N6 model=pmos_lvt l=40n nfin=2}
C {asap7/nfet.sym} 920 340 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 1730 80 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {asap7/pfet.sym} 340 80 0 0 {name=N9 model=pmos_lvt l=100n nfin=1}
C {asap7/pfet.sym} 340 200 0 0 {name=N10 model=pmos_lvt l=100n nfin=1}
C {asap7/nfet.sym} 340 340 0 0 {name=N11 model=nmos_lvt l=40n nfin=2}
C {asap7/nfet.sym} 620 340 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {asap7/nfet.sym} 1730 340 0 0 {name=N13 model=nmos_lvt l=40n nfin=1}
C {asap7/cap.sym} 800 430 0 0 {name=C1 value="\{50f*cscale\}"}
N -140 0 1810 0 {}
N -140 520 1810 520 {}
N 60 50 60 0 {}
N 60 370 60 520 {}
N 60 80 120 80 {}
N 120 80 120 0 {}
N 60 340 120 340 {}
N 120 340 120 520 {}
N 20 80 20 340 {}
N -140 210 20 210 {}
N 60 110 60 310 {}
N 360 50 360 0 {}
N 360 370 360 520 {}
N 360 110 360 170 {}
N 360 230 360 310 {}
N 360 80 420 80 {}
N 360 200 420 200 {}
N 420 200 420 0 {}
N 360 340 420 340 {}
N 420 340 420 520 {}
N 320 200 320 340 {}
N 320 270 280 270 {}
N 60 210 260 210 {}
N 260 210 260 80 {}
N 260 80 320 80 {}
N 640 370 640 520 {}
N 640 340 700 340 {}
N 700 340 700 520 {}
N 360 260 640 260 {}
N 640 260 640 310 {}
N 600 340 580 340 {}
N 800 460 800 520 {}
N 940 370 940 520 {}
N 940 340 1000 340 {}
N 1000 340 1000 520 {}
N 900 340 880 340 {}
N 800 230 1310 230 {}
N 800 230 800 400 {}
N 940 230 940 310 {}
N 1310 50 1310 0 {}
N 1510 50 1510 0 {}
N 1310 370 1310 520 {}
N 1310 110 1310 310 {}
N 1510 110 1510 310 {}
N 1510 370 1510 420 {}
N 1510 480 1510 520 {}
N 1310 80 1250 80 {}
N 1250 80 1250 0 {}
N 1310 340 1250 340 {}
N 1250 340 1250 520 {}
N 1510 80 1570 80 {}
N 1570 80 1570 0 {}
N 1510 340 1570 340 {}
N 1570 340 1570 520 {}
N 1350 80 1470 80 {}
N 1350 340 1470 340 {}
N 1450 80 1450 140 {}
N 1450 140 1510 140 {}
N 1370 340 1370 280 {}
N 1370 280 1310 280 {}
N 1750 50 1750 0 {}
N 1750 370 1750 520 {}
N 1750 80 1810 80 {}
N 1810 80 1810 0 {}
N 1750 340 1810 340 {}
N 1810 340 1810 520 {}
N 1510 200 1930 200 {}
N 1750 110 1750 200 {}
N 1750 310 1750 200 {}
N 1710 80 1690 80 {}
N 1710 340 1690 340 {}
N 1870 260 1930 260 {}
C {lab_wire.sym} 360 150 0 0 {name=l1 lab=start_top}
C {lab_pin.sym} 280 270 0 0 {name=l2 lab=bias_n}
C {lab_wire.sym} 160 210 0 0 {name=l3 lab=en_b}
C {lab_wire.sym} 480 260 0 0 {name=l4 lab=start}
C {lab_pin.sym} 580 340 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 880 340 0 0 {name=l6 lab=en_b}
C {lab_wire.sym} 1070 230 0 0 {name=l7 lab=bias_n}
C {lab_wire.sym} 1510 390 0 1 {name=l8 lab=degen}
C {lab_pin.sym} 1690 80 0 0 {name=l9 lab=en}
C {lab_pin.sym} 1690 340 0 0 {name=l10 lab=start}
C {lab_pin.sym} 1870 260 0 0 {name=l11 lab=bias_n}
T {1 fin: enable inverter} 130 40 0 0 0.2 0.2 {}
T {1 fin: enable inverter} 130 360 0 0 0.2 0.2 {}
T {long: weak start-up
pull-up, off while
disabled} 430 40 0 0 0.2 0.2 {}
T {long: pull-up fades as
bias_n rises} 430 190 0 0 0.2 0.2 {}
T {unit size: pulls start
low once the core runs} 430 360 0 0 0.2 0.2 {}
T {holds start low
while disabled} 710 360 0 0 0.2 0.2 {}
T {filters core noise
on bias_n} 820 460 0 0 0.2 0.2 {}
T {holds bias_n at
vss while disabled} 1010 360 0 0 0.2 0.2 {}
T {unit pmos: copies
the right branch} 1240 40 0 1 0.2 0.2 {}
T {unit nmos: 10 uA
defines bias_n} 1240 360 0 1 0.2 0.2 {}
T {unit pmos: 10 uA
defines bias_p} 1580 40 0 0 0.2 0.2 {}
T {4 units: beta
multiplier ratio K = 4} 1580 360 0 0 0.2 0.2 {}
T {sets 10 uA in the
unit devices at tt} 1580 450 0 0 0.2 0.2 {}
T {holds bias_p at
vdd while disabled} 1820 40 0 0 0.2 0.2 {}
T {1 fin: kicks the
core out of zero
current} 1820 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1870 320 0 0 {name=l113 lab=bias_ring}
N 1870 320 1930 320 {}
C {asap7/nfet.sym} 2200 700 0 0 {name=N14 model=nmos_lvt l=320n nfin=32}
C {lab_pin.sym} 2220 670 0 1 {name=l201 lab=ring_n}
C {lab_pin.sym} 2180 700 0 0 {name=l202 lab=ring_n}
C {lab_pin.sym} 2220 730 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2220 700 0 1 {name=l204 lab=vss}
T {ring core diode: 32 fins at 320 nm, 1.4 mV sigma} 2290 660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2620 700 0 0 {name=N15 model=nmos_lvt l=320n nfin=512}
C {lab_pin.sym} 2640 670 0 1 {name=l205 lab=bias_ring}
C {lab_pin.sym} 2600 700 0 0 {name=l206 lab=ring_n}
C {lab_pin.sym} 2640 730 0 1 {name=l207 lab=ring_degen}
C {lab_pin.sym} 2640 700 0 1 {name=l208 lab=vss}
T {K = 16 against N14, so I R is near 100 mV} 2710 660 0 0 0.2 0.2 {}
C {asap7/res.sym} 3040 700 0 0 {name=R2 value="\{10k*rscale\}"}
C {lab_pin.sym} 3040 670 0 1 {name=l209 lab=ring_degen}
C {lab_pin.sym} 3040 730 0 1 {name=l210 lab=vss}
T {sets 10 uA in the ring core} 3130 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3460 700 0 0 {name=N16 model=pmos_lvt l=320n nfin=64}
C {lab_pin.sym} 3480 670 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 3440 700 0 0 {name=l212 lab=bias_ring}
C {lab_pin.sym} 3480 730 0 1 {name=l213 lab=bias_ring}
C {lab_pin.sym} 3480 700 0 1 {name=l214 lab=vdd}
T {ring core pmos diode: long and wide, ring_control mirrors it} 3550 660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 1000 0 0 {name=N17 model=pmos_lvt l=320n nfin=64}
C {lab_pin.sym} 2220 970 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2180 1000 0 0 {name=l216 lab=bias_ring}
C {lab_pin.sym} 2220 1030 0 1 {name=l217 lab=ring_n}
C {lab_pin.sym} 2220 1000 0 1 {name=l218 lab=vdd}
T {ring core pmos mirror, matched to N16} 2290 960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2620 1000 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2640 970 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2600 1000 0 0 {name=l220 lab=en}
C {lab_pin.sym} 2640 1030 0 1 {name=l221 lab=bias_ring}
C {lab_pin.sym} 2640 1000 0 1 {name=l222 lab=vdd}
T {holds bias_ring at vdd while disabled} 2710 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3040 1000 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3060 970 0 1 {name=l223 lab=ring_n}
C {lab_pin.sym} 3020 1000 0 0 {name=l224 lab=en_b}
C {lab_pin.sym} 3060 1030 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 3060 1000 0 1 {name=l226 lab=vss}
T {holds ring_n low while disabled} 3130 960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3460 1000 0 0 {name=N20 model=pmos_lvt l=100n nfin=1}
C {lab_pin.sym} 3480 970 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 3440 1000 0 0 {name=l228 lab=en_b}
C {lab_pin.sym} 3480 1030 0 1 {name=l229 lab=ring_start_top}
C {lab_pin.sym} 3480 1000 0 1 {name=l230 lab=vdd}
T {long: weak start-up pull-up for the ring core} 3550 960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 1300 0 0 {name=N21 model=pmos_lvt l=100n nfin=1}
C {lab_pin.sym} 2220 1270 0 1 {name=l231 lab=ring_start_top}
C {lab_pin.sym} 2180 1300 0 0 {name=l232 lab=ring_n}
C {lab_pin.sym} 2220 1330 0 1 {name=l233 lab=ring_start}
C {lab_pin.sym} 2220 1300 0 1 {name=l234 lab=vdd}
T {long: pull-up fades as ring_n rises} 2290 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2620 1300 0 0 {name=N22 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2640 1270 0 1 {name=l235 lab=ring_start}
C {lab_pin.sym} 2600 1300 0 0 {name=l236 lab=ring_n}
C {lab_pin.sym} 2640 1330 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 2640 1300 0 1 {name=l238 lab=vss}
T {pulls ring_start low once the ring core runs} 2710 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3040 1300 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3060 1270 0 1 {name=l239 lab=ring_start}
C {lab_pin.sym} 3020 1300 0 0 {name=l240 lab=en_b}
C {lab_pin.sym} 3060 1330 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 3060 1300 0 1 {name=l242 lab=vss}
T {holds ring_start low while disabled} 3130 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3460 1300 0 0 {name=N24 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3480 1270 0 1 {name=l243 lab=bias_ring}
C {lab_pin.sym} 3440 1300 0 0 {name=l244 lab=ring_start}
C {lab_pin.sym} 3480 1330 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 3480 1300 0 1 {name=l246 lab=vss}
T {1 fin: kicks the ring core out of its zero state} 3550 1260 0 0 0.2 0.2 {}
