Chobrel bring-up loop at N = 14

* Corner and step settings
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.include select.spice
.include placement.spice
.include blocks.spice
* Options of the project's loop bench
* rshunt gives the transistor cells' floating stack and flop nodes a DC path in
* the operating point, and abstol lets the kit flop's branch currents settle.
.options method=trap acct rshunt=1e10 abstol=1e-11

* Supply
vdd vdd 0 {vdd}

* Reference at 300 MHz through 200 Ohm with 30 ps edges
Vref ref_source 0 pulse(0 {vdd} {ref_delay} 30p 30p {0.5/300meg - 30p} {1/300meg})
Rref ref_source ref 200

* Enables
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Rlow low 0 1k
Vvco_en vco_en_source 0 pwl(0 0 50p 0 80p {vdd})
Rvco_en vco_en_source vco_en 1k
Vdivider_en divider_en_source 0 pwl(0 0 {divider_start} 0 {divider_start + 30p} {vdd})
Rdivider_en divider_en_source divider_en 1k
Vclear clear_source 0 pwl(0 {vdd} {ref_delay/2} {vdd} {ref_delay/2 + 30p} 0)
Rclear clear_source fired_clear 1k

* Static codes: band from band_code, trim 16, ratio code 2
Vband0 band0_source 0 {vdd*(floor(band_code) - 2*floor(band_code/2))}
Vband1 band1_source 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Vband2 band2_source 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
Vband3 band3_source 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}
Vband4 band4_source 0 {vdd*(floor(band_code/16) - 2*floor(band_code/32))}
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rband3 band3_source band3 1k
Rband4 band4_source band4 1k

* Blocks
xbias vdd 0 high bias_n bias_p bias_ring bias_selected
xvco vdd 0 vco_en 0 vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap vco_selected
xpulser vdd 0 ref tap ref_buf sample sample_b gate gate_b ref_pulser_selected
xsampler vdd 0 out_p out_n sample sample_b hold_p hold_n sampler_selected
xpump vdd 0 high hold_p hold_n gate gate_b bias_n low low low low high vctrl gm_pump_selected
xfilter vdd 0 vctrl low low low loop_filter_selected
xdivider vdd 0 divider_en tap low high low div divider_selected
xprescaler vdd 0 low tap count_clk prescaler_selected
xpfd vdd 0 ref_buf div high fired_clear up dn fired pfd_selected
xfll vdd 0 high up dn bias_n bias_p vctrl fll_pump_selected
xbuffer vdd 0 out_p out_n clk_out out_buffer_selected

* Wire loads of the top level
* The top level's netlist carries one wire load on each net between blocks,
* and the transistor ring runs 280 ppm fast without the ones on its outputs.
Cwire_bias_n bias_n 0 {cwire*cscale}
Cwire_bias_p bias_p 0 {cwire*cscale}
Cwire_vctrl vctrl 0 {cwire*cscale}
Cwire_out_p out_p 0 {cwire*cscale}
Cwire_out_n out_n 0 {cwire*cscale}
Cwire_tap tap 0 {cwire*cscale}
Cwire_sample sample 0 {cwire*cscale}
Cwire_sample_b sample_b 0 {cwire*cscale}
Cwire_gate gate 0 {cwire*cscale}
Cwire_gate_b gate_b 0 {cwire*cscale}
Cwire_hold_p hold_p 0 {cwire*cscale}
Cwire_hold_n hold_n 0 {cwire*cscale}
Cwire_up up 0 {cwire*cscale}
Cwire_dn dn 0 {cwire*cscale}

* Loads outside the loop
Cstrobe clk_out 0 {50f*cscale}
Cref_buf ref_buf 0 {1f*cscale}
Cdiv div 0 {1f*cscale}
Ccount count_clk 0 {1f*cscale}
Cfired fired 0 {1f*cscale}

* Filter preset to the lock voltage
* The operating point holds vctrl here, and C1's node follows it through R,
* so no name inside the filter is needed.
.ic v(vctrl)={vlock}

.save v(out_p) v(out_n) v(tap) v(ref) v(ref_buf) v(sample) v(gate) v(vctrl) v(div) v(up) v(dn) v(fired)
.tran 1p {stop_time} 0 {max_step}
.end
