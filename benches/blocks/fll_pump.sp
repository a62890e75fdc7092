Fll pump currents and leakage

* Ramp the supplies
* The ramp starts from zero because ngspice finds no operating point for these pumps at ff and -40 C.
vdd vdd 0 PWL(0 0 0.2n {vdd})
vidle_supply idle_supply 0 PWL(0 0 0.2n {vdd})
vlow low 0 0

* Stand in for the bias
ibias_n vdd bias_n 10u
Nbias_n bias_n bias_n 0 0 nmos_lvt l=40n nfin=2
ibias_p bias_p 0 10u
Nbias_p bias_p bias_p vdd vdd pmos_lvt l=40n nfin=2

* Step vctrl through the range
* The steps are 2/7, 1/2 and 5/7 of the supply, so the range follows vdd as in the loop.
vsweep sweep 0 PWL(0 0 0.2n {2*vdd/7} 2n {2*vdd/7} 2.2n {vdd/2} 4n {vdd/2} 4.2n {5*vdd/7} 6n {5*vdd/7})
vup_meter sweep ctrl_up 0
vdown_meter sweep ctrl_down 0
vidle_meter sweep ctrl_idle 0
voff_meter sweep ctrl_off 0

* Source, sink, idle and disable
xup vdd 0 vdd vdd low bias_n bias_p ctrl_up fll_pump
xdown vdd 0 vdd low vdd bias_n bias_p ctrl_down fll_pump
xidle idle_supply 0 vdd low low bias_n bias_p ctrl_idle fll_pump
xoff vdd 0 low low low bias_n bias_p ctrl_off fll_pump

.options method=trap
.tran 5p 6n

* Measure the up current
.meas tran up_ua_low avg par('-i(vup_meter)*1e6') from=1.5n to=1.95n
.meas tran up_ua_mid avg par('-i(vup_meter)*1e6') from=3.5n to=3.95n
.meas tran up_ua_high avg par('-i(vup_meter)*1e6') from=5.5n to=5.95n

* Measure the down current
.meas tran dn_ua_low avg par('i(vdown_meter)*1e6') from=1.5n to=1.95n
.meas tran dn_ua_mid avg par('i(vdown_meter)*1e6') from=3.5n to=3.95n
.meas tran dn_ua_high avg par('i(vdown_meter)*1e6') from=5.5n to=5.95n

* Measure the leakage
.meas tran idle_pa_low avg par('-i(vidle_meter)*1e12') from=1.5n to=1.95n
.meas tran idle_pa_mid avg par('-i(vidle_meter)*1e12') from=3.5n to=3.95n
.meas tran idle_pa_high avg par('-i(vidle_meter)*1e12') from=5.5n to=5.95n
.meas tran idle_leak_pa param={max(max(abs(idle_pa_low), abs(idle_pa_mid)), abs(idle_pa_high))}
.meas tran off_pa_low avg par('-i(voff_meter)*1e12') from=1.5n to=1.95n
.meas tran off_pa_high avg par('-i(voff_meter)*1e12') from=5.5n to=5.95n
.meas tran off_leak_pa param={max(abs(off_pa_low), abs(off_pa_high))}

* Measure idle power
.meas tran idle_supply_ua avg par('-i(vidle_supply)*1e6') from=3.5n to=3.95n
.meas tran power_mw param={idle_supply_ua*vdd*1e-3}
.end
