* Chobrel ring oscillator
.subckt vco vdd vss en vctrl bias_n band0 band1 band2 band3 band4 out_p out_n tap

* Starving gate voltages
Xcontrol vdd vss en vctrl bias_n starve_n starve_p ring_control

* Four stages, closed with a twist
Xstage1 vdd vss en ring4_n ring4_p ring1_p ring1_n tap starve_n starve_p band0 band1 band2 band3 band4 ring_stage
Xstage2 vdd vss en ring1_p ring1_n ring2_p ring2_n tap2 starve_n starve_p band0 band1 band2 band3 band4 ring_stage
Xstage3 vdd vss en ring2_p ring2_n out_p out_n tap3 starve_n starve_p band0 band1 band2 band3 band4 ring_stage
Xstage4 vdd vss en out_p out_n ring4_p ring4_n tap4 starve_n starve_p band0 band1 band2 band3 band4 ring_stage
.ends
