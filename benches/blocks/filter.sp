Loop filter bench

* Supply and presets through 200 Ohm, asserted at 1 ns
.param low_on=0 mid_on=0 high_on=0 start=0.5
vdd vdd 0 {vdd}
vlow low_source 0 pulse(0 {low_on*vdd} 1n 20p 20p 1u 2u)
rlow low_source preset_low 200
vmid mid_source 0 pulse(0 {mid_on*vdd} 1n 20p 20p 1u 2u)
rmid mid_source preset_mid 200
vhigh high_source 0 pulse(0 {high_on*vdd} 1n 20p 20p 1u 2u)
rhigh high_source preset_high 200

* Impedance probe, with 1 GOhm to set the operating point
iprobe 0 vctrl dc 0 ac 1
rhold vctrl hold_level 1g
vhold hold_level 0 {vdd/2}

xfilter vdd 0 vctrl preset_low preset_mid preset_high loop_filter
.ic v(vctrl)={start*vdd} v(xfilter.c1_top)={start*vdd}

.options method=trap

.control
set num_threads=1

* Fit C2 at 10 GHz, then R and C1 at 1 MHz
ac lin 1 10g 10g
let omega = 2*pi*10g
let c2_pf = imag(1/v(vctrl))/omega*1e12
set c2 = "$&c2_pf"
ac lin 1 1meg 1meg
let omega = 2*pi*1meg
let branch = 1/(1/v(vctrl) - j(omega*$c2*1e-12))
let r_kohm = real(branch)/1e3
let c1_pf = -1/(omega*imag(branch))*1e12
let c2_pf = $c2
print c2_pf r_kohm c1_pf

* Idle supply current and leakage into vctrl across the control range
op
let supply_level = v(vdd)
set supply_level = "$&supply_level"
alter rhold = 1
set worst_leak = 0
foreach fraction 0.2857 0.5 0.7143
  alter vhold = $fraction*$supply_level
  op
  let leak = abs(i(vhold))*1e9
  if leak > $worst_leak
    set worst_leak = "$&leak"
  end
end
let idle_na = abs(i(vdd))*1e9
let leak_na = $worst_leak
print idle_na leak_na
alter rhold = 1g

* Each preset from the far end of the control range
set worst_settle = 0
foreach preset 1 2 3
  alterparam low_on = 0
  alterparam mid_on = 0
  alterparam high_on = 0
  if $preset = 1
    alterparam low_on = 1
    alterparam start = 0.7143
    set start = 0.7143
  end
  if $preset = 2
    alterparam mid_on = 1
    alterparam start = 0.2857
    set start = 0.2857
  end
  if $preset = 3
    alterparam high_on = 1
    alterparam start = 0.2857
    set start = 0.2857
  end
  reset

  * Keep the step at 10 ps. Longer steps stall the transient at the preset
  * edge, where the large ladder switches turn on.
  tran 10p 300n
  meas tran final find v(vctrl) at=299n
  meas tran supply find v(vdd) at=299n
  let band = 0.01*abs(final - $start*supply)
  let error_vctrl = abs(v(vctrl) - final) - band
  let error_c1 = abs(v(xfilter.c1_top) - final) - band
  meas tran in_vctrl when error_vctrl=0 fall=last
  meas tran in_c1 when error_c1=0 fall=last
  let settle = (max(in_vctrl, in_c1) - 1.01n)*1e9
  if settle > $worst_settle
    set worst_settle = "$&settle"
  end
  if $preset = 1
    let fraction_low = final/supply
    set low_level = "$&fraction_low"
  end
  if $preset = 2
    let fraction_mid = final/supply
    set mid_level = "$&fraction_mid"
  end
  if $preset = 3
    let fraction_high = final/supply
    set high_level = "$&fraction_high"
  end
end
let settle_ns = $worst_settle
let step_error_pct = (($high_level - $low_level)*14/4 - 1)*100
let mid_error_pct = ($mid_level*2 - 1)*100
let low_fourteenths = $low_level*14
let high_fourteenths = $high_level*14
print settle_ns step_error_pct mid_error_pct low_fourteenths high_fourteenths
.endc
.end
