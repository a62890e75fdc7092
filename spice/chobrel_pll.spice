* Chobrel PLL top level
.subckt chobrel_pll vdd vss ref en_bias en_ring en_divider en_prescaler en_fll en_pump settle
+ band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 ratio0 ratio1 ratio2
+ wide fired_clear preset_low preset_mid preset_high
+ clk_out ref_buf div count_clk fired

* bias
xbias vdd vss en_bias bias_n bias_p bias_ring bias

* oscillator
xvco vdd vss en_ring settle vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap vco

* sampling path
xpulser vdd vss ref tap ref_buf sample sample_b gate gate_b ref_pulser
xsampler vdd vss out_p out_n sample sample_b hold_p hold_n sampler
xpump vdd vss en_pump hold_p hold_n gate gate_b bias_n trim0 trim1 trim2 trim3 trim4 vctrl gm_pump
xfilter vdd vss vctrl preset_low preset_mid preset_high loop_filter

* frequency-locked helper
xdivider vdd vss en_divider tap ratio0 ratio1 ratio2 div divider
xprescaler vdd vss en_prescaler tap count_clk prescaler
xpfd vdd vss ref_buf div wide fired_clear up dn fired pfd
xfll vdd vss en_fll up dn bias_n bias_p vctrl fll_pump

* output
xbuffer vdd vss out_p out_n clk_out out_buffer
.ends chobrel_pll
