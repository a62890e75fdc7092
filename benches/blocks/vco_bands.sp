Oscillator band ends at the control range ends
.include build/netlist/vco.spice

* Power the bias and the ring
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}

* Run the bias from the start, enable the ring at 0.2 ns
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 1k
ven en_source 0 pwl(0 0 0.2n 0 0.22n {vdd})
ren en_source en 1k

* Step through band 0 low, band 0 high, band 31 high, band 31 low
vvc vctrl_source 0 pwl(0 {2*vdd/7} 11.6n {2*vdd/7} 11.65n {5*vdd/7} 24.5n {5*vdd/7} 24.55n {2*vdd/7})
rvc vctrl_source vctrl 6.4k
vband band_source 0 pwl(0 0 18.7n 0 18.72n {vdd})
rb0 band_source band0 500
rb1 band_source band1 500
rb2 band_source band2 500
rb3 band_source band3 500
rb4 band_source band4 500

* Place the bias and the oscillator
Xbias vdd 0 bias_en bias_n bias_p bias_ring bias
Xvco vdd_ring 0 en 0 vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap vco

* Load the outputs like the sampler and buffer
Nbuffer_p1 buffer_p out_p vdd vdd pmos_lvt l=20n nfin=4
Nbuffer_n1 buffer_p out_p 0 0 nmos_lvt l=20n nfin=4
Nbuffer_p2 buffer_n out_n vdd vdd pmos_lvt l=20n nfin=4
Nbuffer_n2 buffer_n out_n 0 0 nmos_lvt l=20n nfin=4
Csample_p out_p 0 1f
Csample_n out_n 0 1f

* Load tap with three clock inputs
Nclock_p1 clock1 tap vdd vdd pmos_lvt l=20n nfin=2
Nclock_n1 clock1 tap 0 0 nmos_lvt l=20n nfin=2
Nclock_p2 clock2 tap vdd vdd pmos_lvt l=20n nfin=2
Nclock_n2 clock2 tap 0 0 nmos_lvt l=20n nfin=2
Nclock_p3 clock3 tap vdd vdd pmos_lvt l=20n nfin=2
Nclock_n3 clock3 tap 0 0 nmos_lvt l=20n nfin=2

* Shunt every node with 10 GOhm, because the disabled ring's leakage-defined
* nodes make its operating point diverge at ff, and at ss and -40 C even 1 TOhm is too weak
.options method=trap rshunt=1e10
.tran 1p 30.2n 0 1p

* Measure four periods near the end of each segment
.meas tran band0_low_start when v(out_p)=v(out_n) rise=1 td=9n
.meas tran band0_low_end when v(out_p)=v(out_n) rise=5 td=9n
.meas tran band0_high_start when v(out_p)=v(out_n) rise=1 td=16.1n
.meas tran band0_high_end when v(out_p)=v(out_n) rise=5 td=16.1n
.meas tran band31_high_start when v(out_p)=v(out_n) rise=1 td=23.2n
.meas tran band31_high_end when v(out_p)=v(out_n) rise=5 td=23.2n
.meas tran band31_low_start when v(out_p)=v(out_n) rise=1 td=29n
.meas tran band31_low_end when v(out_p)=v(out_n) rise=5 td=29n
.meas tran f_band0_low_ghz param='4e-9/(band0_low_end-band0_low_start)'
.meas tran f_band0_high_ghz param='4e-9/(band0_high_end-band0_high_start)'
.meas tran f_band31_high_ghz param='4e-9/(band31_high_end-band31_high_start)'
.meas tran f_band31_low_ghz param='4e-9/(band31_low_end-band31_low_start)'
.meas tran tune_band0_pct param='100*(f_band0_high_ghz/f_band0_low_ghz-1)'
.meas tran tune_band31_pct param='100*(f_band31_high_ghz/f_band31_low_ghz-1)'
.meas tran ring_current avg i(vring) from=23.2n to=24.2n
.meas tran ring_power_mw param='-1e3*ring_current*vdd'
.end
