* Chobrel behavioural blocks

.subckt bias_behavioural vdd vss en bias_n bias_p bias_ring params: vbn=0.369 vsg=0.41 vsg_ring=0.34
* Input loads
Cen en vss {0.3f*cscale}

* Input level from 0 to 1
* Levels are written inline as 0.5 + 0.5 tanh() with the threshold taken from
* the vdd parameter, once per input. ngspice differentiates every B-source
* expression in full, and nested functions of v(vdd) made the loop several
* times slower.
Blevel_en level_en vss v = (0.5 + 0.5*tanh({40/vdd}*v(en,vss) - 20))

* Unit mirror gate voltages
Bn source_n vss v = {vbn}*v(level_en,vss)
Rn source_n bias_n 1k
Bp source_p vss v = v(vdd,vss) - {vsg}*v(level_en,vss)
Rp source_p bias_p 1k
Bring source_ring vss v = v(vdd,vss) - {vsg_ring}*v(level_en,vss)
Rring source_ring bias_ring 1k
.ends

.subckt vco_behavioural vdd vss en settle vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap
+ params: f0=4.2g kvco=1.372g v0=0.367 gain=1.629 clip=0.97 edge=8 tap_lead=0.184 tau1=1p tau2=1p
* Input loads
Cen en vss {0.3f*cscale}
Csettle settle vss {0.3f*cscale}
Cvctrl vctrl vss {0.3f*cscale}
Cbias bias_ring vss {0.3f*cscale}
Cband0 band0 vss {0.3f*cscale}
Cband1 band1 vss {0.3f*cscale}
Cband2 band2 vss {0.3f*cscale}
Cband3 band3 vss {0.3f*cscale}
Cband4 band4 vss {0.3f*cscale}

* Input levels
Blevel_en level_en vss v = (0.5 + 0.5*tanh({40/vdd}*v(en,vss) - 20))

* Ring's two poles on vctrl
* The transistor ring follows a vctrl step through two poles measured by the
* ring step run. Each lag node holds volts on 1 F and starts at vctrl.
Clag1 lag1 vss 1
Blag1 vss lag1 i = (v(vctrl,vss) - v(lag1,vss))/{tau1}
Clag2 lag2 vss 1
Blag2 vss lag2 i = (v(lag1,vss) - v(lag2,vss))/{tau2}

* Phase in cycles
* State nodes like this one hold a count or a time on 1 F, so the voltage
* reads directly in cycles, counts or nanoseconds, and a 1 TOhm leak gives the
* operating point a DC path. The current is zero in the operating point, so
* the phase starts at exactly zero.
Cphase phase vss 1
Rphase phase vss 1e12
Bphase vss phase i = (time > 0)*v(level_en,vss)*({f0} + {kvco}*(v(lag2,vss) - {v0}))
Bwave wave vss v = sin(2*pi*v(phase,vss))

* Differential output
* gain sets the sampled slope to gain x vdd per radian, 1.14 V/rad at 0.7 V.
* The soft clip at clip x vdd follows the transistor ring, whose difference
* stays linear to 0.62 V and then flattens, so that large errors are
* compressed as much as in the ring.
Bshape shape vss v = {gain}*v(wave,vss)*pow(1 + pow({gain/clip}*v(wave,vss), 8), -0.125)
Bout_p drive_p vss v = 0.5*v(vdd,vss)*(1 + v(shape,vss))
Bout_n drive_n vss v = 0.5*v(vdd,vss)*(1 - v(shape,vss))
Rout_p drive_p out_p 100
Rout_n drive_n out_n 100

* Rail-to-rail tap ahead of out_p
* The transistor ring's tap comes from the first stage and rises 0.184 of a
* period before the third stage's crossing, and the pulser counts its edges.
Bwave_tap wave_tap vss v = sin(2*pi*(v(phase,vss) + {tap_lead}))
Btap drive_tap vss v = 0.5*v(vdd,vss)*(1 + tanh({edge}*v(wave_tap,vss)))
Rtap drive_tap tap 200
.ends

.subckt ref_pulser_behavioural vdd vss ref tap ref_buf sample sample_b gate gate_b
+ params: width=38p first=1 periods=4 delay=27p
* Input loads
Cref ref vss {1f*cscale}
Ctap tap vss {0.3f*cscale}

* Input levels
Blevel_ref level_ref vss v = (0.5 + 0.5*tanh({40/vdd}*v(ref,vss) - 20))

* Master and slave enables at 0.65 and 0.35 of vdd, never open together
Btap_high tap_high vss v = (0.5 + 0.5*tanh({40/vdd}*v(tap,vss) - 26))
Btap_low tap_low vss v = (0.5 + 0.5*tanh(14 - {40/vdd}*v(tap,vss)))

* Reference receiver
Breceive received vss v = v(vdd,vss)*v(level_ref,vss)
Rbuf received ref_buf 300

* Sample pulse from the receiver and its RC-delayed copy
Rdelay received delayed 1k
Cdelay delayed vss {width/(1k*ln(2))}
Bpulse pulse vss v = v(level_ref,vss)*(0.5 + 0.5*tanh(20 - {40/vdd}*v(delayed,vss)))

* Sample outputs with the transistor pulser's 15 ps closing edge
* A faster edge rings under trapezoidal integration at a 4.8 ps step and moves
* the measured sampling instant by up to a picosecond from cycle to cycle.
Bsample drive_sample vss v = v(vdd,vss)*v(pulse,vss)
Rsample drive_sample sample 300
Csample_drive sample vss {20f*cscale}
Bsample_b drive_sample_b vss v = v(vdd,vss)*(1 - v(pulse,vss))
Rsample_b drive_sample_b sample_b 300
Csample_b_drive sample_b vss {20f*cscale}

* Count rising tap edges after the sample
* Master follows slave plus one while tap is low, slave follows master while
* tap is high, and the sample pulse clears both. The count stops one past the
* end of the gate.
Cmaster master vss 1
Rmaster master vss 1e12
Cslave slave vss 1
Rslave slave vss 1e12
Bmaster vss master i = 2e11*((1 - v(pulse,vss))*v(tap_low,vss)
+ * (min(max(floor(v(slave,vss) + 0.5), 0) + 1, {first + periods + 1}) - v(master,vss))
+ - v(pulse,vss)*v(master,vss))
Bslave vss slave i = 2e11*((1 - v(pulse,vss))*v(tap_high,vss)*(v(master,vss) - v(slave,vss))
+ - v(pulse,vss)*v(slave,vss))

* Gate from rising edge first to rising edge first + periods
* The window is blanked during the sample, because the count passes through
* the gate's range while it is cleared.
Bwindow window vss v = (1 - v(pulse,vss))*(0.5 + 0.5*tanh(20*(v(slave,vss) - {first} + 0.5)))
+ * (0.5 + 0.5*tanh(20*({first} + {periods} - 0.5 - v(slave,vss))))

* Gate delayed behind the counted edges
Rwindow window window_delayed 1k
Cwindow window_delayed vss {delay/(1k*ln(2))}
Bopen open vss v = (0.5 + 0.5*tanh(20*(v(window_delayed,vss) - 0.5)))
Bgate drive_gate vss v = v(vdd,vss)*v(open,vss)
Rgate drive_gate gate 300
Bgate_b drive_gate_b vss v = v(vdd,vss)*(1 - v(open,vss))
Rgate_b drive_gate_b gate_b 300
.ends

.subckt sampler_behavioural vdd vss in_p in_n sample sample_b hold_p hold_n
+ params: ron=2.8k hold=3f
* Input loads
Cin_p in_p vss {0.3f*cscale}
Cin_n in_n vss {0.3f*cscale}
Csample sample vss {0.3f*cscale}
Csample_b sample_b vss {0.3f*cscale}

* Input levels
Blevel_sample level_sample vss v = (0.5 + 0.5*tanh({16/vdd}*v(sample,vss) - 8))

* Track and hold
* The switch turns off over a quarter of the supply, as a transmission gate
* does, so that its closing spans several time steps. The off state keeps
* 1e-7 of the on conductance, a droop time constant of about 75 us.
Chold_p hold_p vss {hold*cscale}
Chold_n hold_n vss {hold*cscale}
Bswitch_p in_p hold_p i = (v(level_sample,vss) + 1e-9)*v(in_p,hold_p)/{ron}
Bswitch_n in_n hold_n i = (v(level_sample,vss) + 1e-9)*v(in_n,hold_n)/{ron}
.ends

.subckt gm_pump_behavioural vdd vss en hold_p hold_n gate gate_b bias_n
+ trim0 trim1 trim2 trim3 trim4 vctrl params: gm_unit={1.87u/16}
* Input loads
Cen en vss {0.3f*cscale}
Chold_p hold_p vss {0.3f*cscale}
Chold_n hold_n vss {0.3f*cscale}
Cgate gate vss {0.3f*cscale}
Cgate_b gate_b vss {0.3f*cscale}
Cbias bias_n vss {0.3f*cscale}

* Transconductance from the trim code
Bgm gm vss v = {gm_unit}*1e6*(0.5 + 0.5*tanh({40/vdd}*v(en,vss) - 20))
+ * ((0.5 + 0.5*tanh({40/vdd}*v(trim0,vss) - 20))
+ + 2*(0.5 + 0.5*tanh({40/vdd}*v(trim1,vss) - 20))
+ + 4*(0.5 + 0.5*tanh({40/vdd}*v(trim2,vss) - 20))
+ + 8*(0.5 + 0.5*tanh({40/vdd}*v(trim3,vss) - 20))
+ + 16*(0.5 + 0.5*tanh({40/vdd}*v(trim4,vss) - 20)))
Blevel_gate level_gate vss v = (0.5 + 0.5*tanh({40/vdd}*v(gate,vss) - 20))

* Gated output, with gm held in uA/V on its node
Bpump vss vctrl i = 1e-6*v(gm,vss)*v(level_gate,vss)*v(hold_n,hold_p)
.ends

.subckt loop_filter_behavioural vdd vss vctrl preset_low preset_mid preset_high params: rswitch=1k
R1 vctrl c1_top {6.4k*rscale}
C1 c1_top vss {18.6p*cscale}
C2 vctrl vss {1.44p*cscale}

* Preset switches to 5/14, 1/2 and 9/14 of vdd on both capacitor nodes
Blevel_low level_low vss v = (0.5 + 0.5*tanh({40/vdd}*v(preset_low,vss) - 20))
Blevel_mid level_mid vss v = (0.5 + 0.5*tanh({40/vdd}*v(preset_mid,vss) - 20))
Blevel_high level_high vss v = (0.5 + 0.5*tanh({40/vdd}*v(preset_high,vss) - 20))
Bpreset_vctrl vctrl vss i = (v(level_low,vss)*(v(vctrl,vss) - 5/14*v(vdd,vss))
+ + v(level_mid,vss)*(v(vctrl,vss) - 0.5*v(vdd,vss))
+ + v(level_high,vss)*(v(vctrl,vss) - 9/14*v(vdd,vss)))/{rswitch}
Bpreset_c1 c1_top vss i = (v(level_low,vss)*(v(c1_top,vss) - 5/14*v(vdd,vss))
+ + v(level_mid,vss)*(v(c1_top,vss) - 0.5*v(vdd,vss))
+ + v(level_high,vss)*(v(c1_top,vss) - 9/14*v(vdd,vss)))/{rswitch}
.ends

.subckt divider_behavioural vdd vss en clk ratio0 ratio1 ratio2 div params: edge_time=13p
* Input loads
Cen en vss {0.3f*cscale}
Cclk clk vss {0.3f*cscale}
Cratio0 ratio0 vss {0.3f*cscale}
Cratio1 ratio1 vss {0.3f*cscale}
Cratio2 ratio2 vss {0.3f*cscale}

* Input levels
Blevel_en level_en vss v = (0.5 + 0.5*tanh({40/vdd}*v(en,vss) - 20))

* Master and slave enables at 0.35 and 0.65 of vdd
* The two halves must never be open together, or the master sees the slave
* move during the clock edge and the count skips.
Bclk_low clk_low vss v = (0.5 + 0.5*tanh(14 - {40/vdd}*v(clk,vss)))
Bclk_high clk_high vss v = (0.5 + 0.5*tanh({40/vdd}*v(clk,vss) - 26))

* Ratio from the code
Bratio ratio vss v = 12 + floor((0.5 + 0.5*tanh({40/vdd}*v(ratio0,vss) - 20))
+ + 2*(0.5 + 0.5*tanh({40/vdd}*v(ratio1,vss) - 20))
+ + 4*(0.5 + 0.5*tanh({40/vdd}*v(ratio2,vss) - 20)) + 0.5)

* Count rising clock edges modulo the ratio
* en low clears the count, and the first divided edge then comes on the
* ratio-th rising clock edge after en rises.
Cmaster master vss 1
Rmaster master vss 1e12
Cslave slave vss 1
Rslave slave vss 1e12
Bmaster vss master i = 2e11*(v(level_en,vss)*v(clk_low,vss)
+ * ((floor(v(slave,vss) + 0.5) > v(ratio,vss) - 1.5 ? 0 : max(floor(v(slave,vss) + 0.5), 0) + 1) - v(master,vss))
+ - (1 - v(level_en,vss))*v(master,vss))
Bslave vss slave i = 2e11*(v(level_en,vss)*v(clk_high,vss)*(v(master,vss) - v(slave,vss))
+ - (1 - v(level_en,vss))*v(slave,vss))

* High for the first half of the count
Bhalf half vss v = 0.5 + 0.5*tanh(20*(floor(v(ratio,vss)/2) - 0.5 - v(slave,vss)))

* Output edge of the transistor divider
* The count steps in under a picosecond, shorter than the 3 ps step at
* -40 C, and the pfd's kit flip-flops must see the transistor divider's
* slew. Two RC stages, the second a hundredth of the first's load, give an
* S-shaped edge of 2.17 RC from 20 to 80 %.
Rshape1 half shape1 1k
Cshape1 shape1 vss {edge_time/2.17/1k}
Rshape2 shape1 shape2 100k
Cshape2 shape2 vss {edge_time/2.17/100k}
Bdiv drive_div vss v = v(vdd,vss)*v(shape2,vss)
Rdiv drive_div div 300
.ends

.subckt prescaler_behavioural vdd vss en clk count_clk
* Input loads
Cen en vss {0.3f*cscale}
Cclk clk vss {0.3f*cscale}

* Input levels
Blevel_en level_en vss v = (0.5 + 0.5*tanh({40/vdd}*v(en,vss) - 20))

* Master and slave enables at 0.35 and 0.65 of vdd
* The two halves must never be open together, or the master sees the slave
* move during the clock edge and the count skips.
Bclk_low clk_low vss v = (0.5 + 0.5*tanh(14 - {40/vdd}*v(clk,vss)))
Bclk_high clk_high vss v = (0.5 + 0.5*tanh({40/vdd}*v(clk,vss) - 26))

* Count rising clock edges modulo 4
Cmaster master vss 1
Rmaster master vss 1e12
Cslave slave vss 1
Rslave slave vss 1e12
Bmaster vss master i = 2e11*(v(level_en,vss)*v(clk_low,vss)
+ * ((floor(v(slave,vss) + 0.5) > 2.5 ? 0 : max(floor(v(slave,vss) + 0.5), 0) + 1) - v(master,vss))
+ - (1 - v(level_en,vss))*v(master,vss))
Bslave vss slave i = 2e11*(v(level_en,vss)*v(clk_high,vss)*(v(master,vss) - v(slave,vss))
+ - (1 - v(level_en,vss))*v(slave,vss))

* Output held low while disabled
Bcount drive_count vss v = v(vdd,vss)*v(level_en,vss)*(0.5 + 0.5*tanh(20*(1.5 - v(slave,vss))))
Rcount drive_count count_clk 300
.ends

.subckt pfd_behavioural vdd vss ref div wide fired_clear up dn fired
+ params: narrow_zone=0.063 wide_zone=0.508 reset_delay=30p
* Input loads
Cref ref vss {0.3f*cscale}
Cdiv div vss {0.3f*cscale}
Cwide wide vss {0.3f*cscale}
Cclear fired_clear vss {0.3f*cscale}

* Input levels
Blevel_ref level_ref vss v = (0.5 + 0.5*tanh({40/vdd}*v(ref,vss) - 20))
Blevel_div level_div vss v = (0.5 + 0.5*tanh({40/vdd}*v(div,vss) - 20))
Blevel_clear level_clear vss v = (0.5 + 0.5*tanh({40/vdd}*v(fired_clear,vss) - 20))

* Edge-set flip-flops
* Each is a master and slave pair with its data input tied high. The reset
* clears both halves once up and dn have both been set for reset_delay.
Cmaster_up master_up vss 1
Rmaster_up master_up vss 1e12
Cslave_up slave_up vss 1
Rslave_up slave_up vss 1e12
Bmaster_up vss master_up i = 2e11*((1 - v(clear,vss))*(1 - v(level_ref,vss))*(1 - v(master_up,vss))
+ - v(clear,vss)*v(master_up,vss))
Bslave_up vss slave_up i = 2e11*((1 - v(clear,vss))*v(level_ref,vss)*(v(master_up,vss) - v(slave_up,vss))
+ - v(clear,vss)*v(slave_up,vss))
Cmaster_dn master_dn vss 1
Rmaster_dn master_dn vss 1e12
Cslave_dn slave_dn vss 1
Rslave_dn slave_dn vss 1e12
Bmaster_dn vss master_dn i = 2e11*((1 - v(clear,vss))*(1 - v(level_div,vss))*(1 - v(master_dn,vss))
+ - v(clear,vss)*v(master_dn,vss))
Bslave_dn vss slave_dn i = 2e11*((1 - v(clear,vss))*v(level_div,vss)*(v(master_dn,vss) - v(slave_dn,vss))
+ - v(clear,vss)*v(slave_dn,vss))
Bset_up set_up vss v = (0.5 + 0.5*tanh(20*(v(slave_up,vss) - 0.5)))
Bset_dn set_dn vss v = (0.5 + 0.5*tanh(20*(v(slave_dn,vss) - 0.5)))

* Delayed reset
Creset reset vss 1
Breset vss reset i = (v(set_up,vss)*v(set_dn,vss) - v(reset,vss))/{reset_delay/ln(2)}
Bclear clear vss v = (0.5 + 0.5*tanh(20*(v(reset,vss) - 0.5)))

* Dead-zone timers in nanoseconds
* A timer runs while its flip-flop is set and clears in a few picoseconds
* otherwise. Only the part of a pulse beyond the zone reaches the output.
Ctimer_up timer_up vss 1
Rtimer_up timer_up vss 1e12
Btimer_up vss timer_up i = 1e9*v(set_up,vss) - 2e11*(1 - v(set_up,vss))*v(timer_up,vss)
Ctimer_dn timer_dn vss 1
Rtimer_dn timer_dn vss 1e12
Btimer_dn vss timer_dn i = 1e9*v(set_dn,vss) - 2e11*(1 - v(set_dn,vss))*v(timer_dn,vss)
Bzone zone vss v = {narrow_zone} + ({wide_zone} - {narrow_zone})*(0.5 + 0.5*tanh({40/vdd}*v(wide,vss) - 20))
Bqualified_up qualified_up vss v = (0.5 + 0.5*tanh(200*(v(timer_up,vss) - v(zone,vss))))
Bqualified_dn qualified_dn vss v = (0.5 + 0.5*tanh(200*(v(timer_dn,vss) - v(zone,vss))))
Bup drive_up vss v = v(vdd,vss)*v(qualified_up,vss)
Rup drive_up up 300
Bdn drive_dn vss v = v(vdd,vss)*v(qualified_dn,vss)
Rdn drive_dn dn 300

* Sticky flag set by any qualified pulse
Cflag flag vss 1
Rflag flag vss 1e12
Bflag vss flag i = 1e11*(max(v(qualified_up,vss), v(qualified_dn,vss))*(1 - v(flag,vss))
+ - v(level_clear,vss)*v(flag,vss))
Bfired drive_fired vss v = v(vdd,vss)*(0.5 + 0.5*tanh(20*(v(flag,vss) - 0.5)))
Rfired drive_fired fired 300
.ends

.subckt fll_pump_behavioural vdd vss en up dn bias_n bias_p vctrl params: current=18u
* Input loads
Cen en vss {0.3f*cscale}
Cup up vss {0.3f*cscale}
Cdn dn vss {0.3f*cscale}
Cbias_n bias_n vss {0.3f*cscale}
Cbias_p bias_p vss {0.3f*cscale}

* Input levels
Blevel_en level_en vss v = (0.5 + 0.5*tanh({40/vdd}*v(en,vss) - 20))
Blevel_up level_up vss v = (0.5 + 0.5*tanh({40/vdd}*v(up,vss) - 20))
Blevel_dn level_dn vss v = (0.5 + 0.5*tanh({40/vdd}*v(dn,vss) - 20))

* Source on up, sink on dn
Bpump vss vctrl i = {current}*v(level_en,vss)*(v(level_up,vss) - v(level_dn,vss))
.ends

.subckt out_buffer_behavioural vdd vss in_p in_n out
* Input loads
Cin_p in_p vss {0.3f*cscale}
Cin_n in_n vss {0.3f*cscale}

* Differential comparator into the strobe load
Bout drive vss v = v(vdd,vss)*(0.5 + 0.5*tanh({20/vdd}*v(in_p,in_n)))
Rout drive out 200
.ends
