* Chobrel ring oscillator
.subckt vco vdd vss en settle vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap

* Fixed and tuning lines
Xcontrol vdd vss en settle vctrl bias_ring fix_n fix_p tune_n tune_p ring_control

* Four stages, closed with a twist
Xstage1 vdd vss en ring4_n ring4_p ring1_p ring1_n tap fix_n fix_p tune_n tune_p band0 band1 band2 band3 band4 ring_stage
Xstage2 vdd vss en ring1_p ring1_n ring2_p ring2_n tap2 fix_n fix_p tune_n tune_p band0 band1 band2 band3 band4 ring_stage
Xstage3 vdd vss en ring2_p ring2_n out_p out_n tap3 fix_n fix_p tune_n tune_p band0 band1 band2 band3 band4 ring_stage
Xstage4 vdd vss en out_p out_n ring4_p ring4_n tap4 fix_n fix_p tune_n tune_p band0 band1 band2 band3 band4 ring_stage
.ends
