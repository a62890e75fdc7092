Divider ratios at 1.2 times the top band and at the bottom band

* Ramp the supplies, then enable
* The ramp starts from zero because ngspice finds no operating point for the divider at ff and -40 C.
vdd vdd 0 PWL(0 0 0.1n {vdd})
vdd16 supply16 0 PWL(0 0 0.1n {vdd})
ven en 0 PWL(0 0 0.2n 0 0.22n {vdd})

* Drive both clocks through 200 Ohm
.param fast=5.76e9 slow=3.6e9
vfast fast_source 0 PULSE(0 {vdd} 0 20p 20p {0.5/fast-20p} {1/fast})
rfast fast_source clk_fast 200
vslow slow_source 0 PULSE(0 {vdd} 0 20p 20p {0.5/slow-20p} {1/slow})
rslow slow_source clk_slow 200

* Set the ratio codes
vcode0 code0 0 0
vcode1 code1 0 {vdd}

* Load like the pfd and the logic
* Every code runs at 5.76 GHz, and the two end codes also run at 3.6 GHz.
xfast12 vdd 0 en clk_fast code0 code0 code0 fast12 divider
cfast12 fast12 0 {2f*cscale}
xfast13 vdd 0 en clk_fast code1 code0 code0 fast13 divider
cfast13 fast13 0 {2f*cscale}
xfast14 vdd 0 en clk_fast code0 code1 code0 fast14 divider
cfast14 fast14 0 {2f*cscale}
xfast15 vdd 0 en clk_fast code1 code1 code0 fast15 divider
cfast15 fast15 0 {2f*cscale}
xfast16 supply16 0 en clk_fast code0 code0 code1 fast16 divider
cfast16 fast16 0 {2f*cscale}
xslow12 vdd 0 en clk_slow code0 code0 code0 slow12 divider
cslow12 slow12 0 {2f*cscale}
xslow16 vdd 0 en clk_slow code0 code0 code1 slow16 divider
cslow16 slow16 0 {2f*cscale}

.options method=trap
.tran 2.5p 9.6n

* Measure the ratios
* Counting starts at 0.3 ns, after div has followed the supply ramp.
.meas tran period_fast12 trig v(fast12) val={vdd/2} td=0.3n rise=1 targ v(fast12) val={vdd/2} td=0.3n rise=2
.meas tran ratio_fast12 param={period_fast12*fast}
.meas tran period_fast13 trig v(fast13) val={vdd/2} td=0.3n rise=1 targ v(fast13) val={vdd/2} td=0.3n rise=2
.meas tran ratio_fast13 param={period_fast13*fast}
.meas tran period_fast14 trig v(fast14) val={vdd/2} td=0.3n rise=1 targ v(fast14) val={vdd/2} td=0.3n rise=2
.meas tran ratio_fast14 param={period_fast14*fast}
.meas tran period_fast15 trig v(fast15) val={vdd/2} td=0.3n rise=1 targ v(fast15) val={vdd/2} td=0.3n rise=2
.meas tran ratio_fast15 param={period_fast15*fast}
.meas tran period_fast16 trig v(fast16) val={vdd/2} td=0.3n rise=1 targ v(fast16) val={vdd/2} td=0.3n rise=2
.meas tran ratio_fast16 param={period_fast16*fast}
.meas tran period_slow12 trig v(slow12) val={vdd/2} td=0.3n rise=1 targ v(slow12) val={vdd/2} td=0.3n rise=2
.meas tran ratio_slow12 param={period_slow12*slow}
.meas tran period_slow16 trig v(slow16) val={vdd/2} td=0.3n rise=1 targ v(slow16) val={vdd/2} td=0.3n rise=2
.meas tran ratio_slow16 param={period_slow16*slow}

* Measure power at N = 16
.meas tran supply16_current avg i(vdd16) from=3n to={3n+32/fast}
.meas tran power_mw param={-supply16_current*vdd*1e3}
.end
