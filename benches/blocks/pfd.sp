Pfd dead zones and fired flag

* Ramp the supply
* The ramp starts from zero because ngspice finds no operating point for the kit flip-flops at ff and -40 C.
vdd vdd 0 PWL(0 0 0.2n {vdd})

* Drive the reference through 200 Ohm
vref ref_source 0 PULSE(0 {vdd} 0.5000n 30p 30p {0.5/300e6-30p} {1/300e6})
rref ref_source ref 200

* Drive the divided clock
* Each cycle has one skew: 0, +40, -40, +150, -150, +300, -300, +1000 and -1000 ps, positive with the reference first.
vdiv div_source 0 PWL(0 0 0.5000n 0 0.5300n {vdd} 1.5000n {vdd}
+ 1.5300n 0 3.8733n 0 3.9033n {vdd} 4.8733n {vdd}
+ 4.9033n 0 7.1267n 0 7.1567n {vdd} 8.1267n {vdd}
+ 8.1567n 0 10.6500n 0 10.6800n {vdd} 11.6500n {vdd}
+ 11.6800n 0 13.6833n 0 13.7133n {vdd} 14.6833n {vdd}
+ 14.7133n 0 17.4667n 0 17.4967n {vdd} 18.4667n {vdd}
+ 18.4967n 0 20.2000n 0 20.2300n {vdd} 21.2000n {vdd}
+ 21.2300n 0 24.8333n 0 24.8633n {vdd} 25.8333n {vdd}
+ 25.8633n 0 26.1667n 0 26.1967n {vdd} 27.1667n {vdd}
+ 27.1967n 0)
rdiv div_source div 200

* Widen the zone
* The zone is narrow for the first four skewed cycles and wide after them.
vwide wide 0 PWL(0 0 15.6333n 0 15.6633n {vdd})

* Clear the flag
* fired_clear pulses after the settling cycle and after each flagged pulse.
vclear fired_clear 0 PWL(0 {vdd} 2.5000n {vdd} 2.5300n 0 12.5000n 0 12.5300n {vdd} 12.8000n {vdd} 12.8300n 0 15.8333n 0 15.8633n {vdd} 16.1333n {vdd} 16.1633n 0)

* Load like fll_pump and the logic
xpfd vdd 0 ref div wide fired_clear up dn fired pfd
cup up 0 {1f*cscale}
cdn dn 0 {1f*cscale}
cfired fired 0 {2f*cscale}

* Set the current tolerance
* abstol is 10 pA because the current test stalls at 125 C on the kit flip-flops' extracted resistors.
.options method=trap abstol=1e-11
.tran 2p 30.0000n

* Measure the peaks inside the zones
.meas tran narrow_inside_up_volts max v(up) from=2.6333n to=5.6333n
.meas tran narrow_inside_dn_volts max v(dn) from=5.9667n to=8.9667n
.meas tran wide_inside_up_volts max v(up) from=15.9667n to=18.9667n
.meas tran wide_inside_dn_volts max v(dn) from=19.3000n to=22.3000n
.meas tran inside_zone_peak param={max(max(narrow_inside_up_volts, narrow_inside_dn_volts), max(wide_inside_up_volts, wide_inside_dn_volts))/vdd}

* Measure the dead zones
* Each zone is the skew less the width of the qualified pulse.
.meas tran narrow_up_width trig v(up) val={vdd/2} td=9.3000n rise=1 targ v(up) val={vdd/2} td=9.3000n fall=1
.meas tran narrow_up_zone_ps param={(150p-narrow_up_width)*1e12}
.meas tran narrow_dn_width trig v(dn) val={vdd/2} td=12.6333n rise=1 targ v(dn) val={vdd/2} td=12.6333n fall=1
.meas tran narrow_dn_zone_ps param={(150p-narrow_dn_width)*1e12}
.meas tran wide_up_width trig v(up) val={vdd/2} td=22.6333n rise=1 targ v(up) val={vdd/2} td=22.6333n fall=1
.meas tran wide_up_zone_ps param={(1000p-wide_up_width)*1e12}
.meas tran wide_dn_width trig v(dn) val={vdd/2} td=25.9667n rise=1 targ v(dn) val={vdd/2} td=25.9667n fall=1
.meas tran wide_dn_zone_ps param={(1000p-wide_dn_width)*1e12}

* Measure the fired flag
.meas tran fired_quiet_volts find v(fired) at=10.2000n
.meas tran fired_set_volts find v(fired) at=12.4000n
.meas tran fired_clear_volts find v(fired) at=13.1000n
.meas tran fired_wide_quiet_volts find v(fired) at=23.5333n
.meas tran fired_quiet param={max(fired_quiet_volts, fired_wide_quiet_volts)/vdd}
.meas tran fired_set param={fired_set_volts/vdd}
.meas tran fired_cleared param={fired_clear_volts/vdd}

* Measure power in the wide zone
.meas tran supply_current avg i(vdd) from=16.6667n to=23.3333n
.meas tran power_mw param={-supply_current*vdd*1e3}
.end
