* Block selection

* Lock voltage and band of the ring
.param vlock=0.367 band_code=19

.subckt bias_selected vdd vss en bias_n bias_p bias_ring
xblock vdd vss en bias_n bias_p bias_ring bias_behavioural
.ends

.subckt vco_selected vdd vss en settle vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap
xblock vdd vss en settle vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap vco_behavioural
.ends

.subckt ref_pulser_selected vdd vss ref tap ref_buf sample sample_b gate gate_b
xblock vdd vss ref tap ref_buf sample sample_b gate gate_b ref_pulser_behavioural
.ends

.subckt sampler_selected vdd vss in_p in_n sample sample_b hold_p hold_n
xblock vdd vss in_p in_n sample sample_b hold_p hold_n sampler_behavioural
.ends

.subckt gm_pump_selected vdd vss en hold_p hold_n gate gate_b bias_n trim0 trim1 trim2 trim3 trim4 vctrl
xblock vdd vss en hold_p hold_n gate gate_b bias_n trim0 trim1 trim2 trim3 trim4 vctrl gm_pump_behavioural
.ends

.subckt loop_filter_selected vdd vss vctrl preset_low preset_mid preset_high
xblock vdd vss vctrl preset_low preset_mid preset_high loop_filter_behavioural
.ends

.subckt divider_selected vdd vss en clk ratio0 ratio1 ratio2 div
xblock vdd vss en clk ratio0 ratio1 ratio2 div divider_behavioural
.ends

.subckt prescaler_selected vdd vss en clk count_clk
xblock vdd vss en clk count_clk prescaler_behavioural
.ends

.subckt pfd_selected vdd vss ref div wide fired_clear up dn fired
xblock vdd vss ref div wide fired_clear up dn fired pfd_behavioural
.ends

.subckt fll_pump_selected vdd vss en up dn bias_n bias_p vctrl
xblock vdd vss en up dn bias_n bias_p vctrl fll_pump_behavioural
.ends

.subckt out_buffer_selected vdd vss in_p in_n out
xblock vdd vss in_p in_n out out_buffer_behavioural
.ends
