Prescaler ratio at 1.2 times the top band, and both dividers disabled

* Ramp the supplies, then enable
* The ramp starts from zero because ngspice finds no operating point for these cells at ff and -40 C.
vdd vdd 0 PWL(0 0 0.1n {vdd})
vprescaler_off prescaler_off_supply 0 PWL(0 0 0.1n {vdd})
vdivider_off divider_off_supply 0 PWL(0 0 0.1n {vdd})
ven en 0 PWL(0 0 0.2n 0 0.22n {vdd})
voff off 0 0

* Drive the clock through 200 Ohm
.param fast=5.76e9
vfast fast_source 0 PULSE(0 {vdd} 0 20p 20p {0.5/fast-20p} {1/fast})
rfast fast_source clk 200

* Load like the counter clock
xprescaler vdd 0 en clk count_clk prescaler
cload count_clk 0 {2f*cscale}

* Disable a prescaler and a divider
xprescaler_off prescaler_off_supply 0 off clk count_clk_off prescaler
coff count_clk_off 0 {2f*cscale}
xdivider_off divider_off_supply 0 off clk off off off div_off divider
cdiv_off div_off 0 {2f*cscale}

.options method=trap
.tran 1p 4n

* Measure the ratio
* Counting starts at 0.3 ns, after the outputs have settled from the supply ramp.
.meas tran period trig v(count_clk) val={vdd/2} td=0.3n rise=2 targ v(count_clk) val={vdd/2} td=0.3n rise=3
.meas tran ratio param={period*fast}

* Measure power
.meas tran supply_current avg i(vdd) from=1n to={1n+16/fast}
.meas tran power_mw param={-supply_current*vdd*1e3}

* Measure standby power and level
.meas tran prescaler_off_current avg i(vprescaler_off) from=1n to={1n+12/fast}
.meas tran prescaler_standby_uw param={abs(prescaler_off_current)*vdd*1e6}
.meas tran divider_off_current avg i(vdivider_off) from=1n to={1n+12/fast}
.meas tran divider_standby_uw param={abs(divider_off_current)*vdd*1e6}
.meas tran off_output_peak max par('max(v(count_clk_off), v(div_off))/vdd') from=1n to=4n
.end
