Out buffer duty cycle, swing and power

* Ramp the supplies
vdd vdd 0 PWL(0 0 0.1n {vdd})
vmeasured measured 0 PWL(0 0 0.1n {vdd})

* Drive complementary ring-like inputs
.param edge=15p f_mid=4.2e9 f_top=4.8e9
vmid_p mid_source_p 0 PULSE(0 {vdd} 0.2n {edge} {edge} {0.5/f_mid-edge} {1/f_mid})
vmid_n mid_source_n 0 PULSE({vdd} 0 0.2n {edge} {edge} {0.5/f_mid-edge} {1/f_mid})
rmid_p mid_source_p mid_in_p 200
rmid_n mid_source_n mid_in_n 200
vtop_p top_source_p 0 PULSE(0 {vdd} 0.2n {edge} {edge} {0.5/f_top-edge} {1/f_top})
vtop_n top_source_n 0 PULSE({vdd} 0 0.2n {edge} {edge} {0.5/f_top-edge} {1/f_top})
rtop_p top_source_p top_in_p 200
rtop_n top_source_n top_in_n 200

* Load both buffers with the strobe
xmid measured 0 mid_in_p mid_in_n mid_out out_buffer
cmid mid_out 0 {50f*cscale}
xtop vdd 0 top_in_p top_in_n top_out out_buffer
ctop top_out 0 {50f*cscale}

.options method=trap
.tran 1p 3.5n

* Measure the duty cycle
.meas tran mid_rise when v(mid_out)={vdd/2} rise=4
.meas tran mid_fall when v(mid_out)={vdd/2} fall=4
.meas tran duty_pct param={100*(mid_fall-mid_rise)*f_mid}
.meas tran duty_error_pct param={abs(duty_pct-50)}
.meas tran top_rise when v(top_out)={vdd/2} rise=4
.meas tran top_fall when v(top_out)={vdd/2} fall=4
.meas tran top_duty_pct param={100*(top_fall-top_rise)*f_top}
.meas tran top_duty_error_pct param={abs(top_duty_pct-50)}

* Measure the swing inside the rails
.meas tran mid_high max v(mid_out) from=1.5n to=3.4n
.meas tran mid_low min v(mid_out) from=1.5n to=3.4n
.meas tran swing_pct param={100*(min(mid_high, vdd)-max(mid_low, 0))/vdd}
.meas tran top_high max v(top_out) from=1.5n to=3.4n
.meas tran top_low min v(top_out) from=1.5n to=3.4n
.meas tran top_swing_pct param={100*(min(top_high, vdd)-max(top_low, 0))/vdd}

* Measure power over eight periods
.meas tran supply_current avg i(vmeasured) from=1.5n to={1.5n+8/f_mid}
.meas tran power_mw param={-supply_current*vdd*1e3}
.end
