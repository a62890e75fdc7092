Gm pump static bench

* Supply, bias stand-in and code 16
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply bias_n 10u
Nbias bias_n bias_n 0 0 nmos_lvt l=40n nfin=2
ven en 0 {vdd}
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0

* Gate held open, held inputs about vdd/2, vctrl from a source
vgate gate 0 {vdd}
vgate_b gate_b 0 0
vcommon common 0 {vdd/2}
vdifference difference 0 0
ehold_p hold_p common difference 0 0.5
ehold_n hold_n common difference 0 -0.5
vvctrl vctrl 0 {vdd/2}
xpump vdd 0 en hold_p hold_n gate gate_b bias_n trim_low trim_low trim_low trim_low trim_high vctrl gm_pump

.options method=trap

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* Offset and small-signal gm with the gate open
set worst_offset = 0
foreach fraction 0.2857 0.5 0.7143
  alter vvctrl = $fraction*$supply
  alter vdifference = 0
  op
  let offset = abs(i(vvctrl))*1e9
  if offset > $worst_offset
    set worst_offset = "$&offset"
  end
end
alter vvctrl = 0.5*$supply
alter vdifference = 0.02
op
let above = i(vvctrl)
set above = "$&above"
alter vdifference = -0.02
op
let gm_uav = (i(vvctrl) - $above)/0.04*1e6
let offset_na = $worst_offset
print gm_uav offset_na
set small = "$&gm_uav"

* Large-signal gm at 0.4 V of input against gm at 20 mV
alter vdifference = 0.4
op
let above_large = i(vvctrl)
set above_large = "$&above_large"
alter vdifference = -0.4
op
let linearity = (i(vvctrl) - ($above_large))/0.8*1e6/$small
print linearity

* Leakage with the gate shut and a full-scale input
alter vgate = 0
alter vgate_b = $supply
set worst_leak = 0
foreach fraction 0.2857 0.7143
  foreach input -0.6 0.6
    alter vvctrl = $fraction*$supply
    alter vdifference = $input
    op
    let leak = abs(i(vvctrl))*1e9
    if leak > $worst_leak
      set worst_leak = "$&leak"
    end
  end
end
let off_leak_na = $worst_leak
print off_leak_na

* Supply and output current with en low
alter ven = 0
alter vgate = $supply
alter vgate_b = 0
alter vdifference = 0.3
op
let disabled_na = abs(i(vdd))*1e9
let disabled_output_na = abs(i(vvctrl))*1e9
print disabled_na disabled_output_na

* Supply current at code 16 with en high
alter ven = $supply
alter vdifference = 0
op
let supply_ua = abs(i(vdd))*1e6
print supply_ua
.endc
.end
