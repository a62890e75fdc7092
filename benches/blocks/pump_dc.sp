Gm pump static bench

* Supply, bias stand-in and code 16
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply bias_n 10u
Nbias bias_n bias_n 0 0 nmos_lvt l=40n nfin=2
ven en 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

* Gate held open, held inputs about vdd/2, vctrl from a source
* The zero-input runs switch the gate instead, 0.95 ns in every 3.33 ns, through 200 Ohm.
.param switched=0
vgate gate_source 0 dc {vdd} pulse({vdd*(1-switched)} {vdd} 1n 30p 30p 0.92n 3.3333n)
vgate_b gate_b_source 0 dc 0 pulse({vdd*switched} 0 1n 30p 30p 0.92n 3.3333n)
rgate gate_source gate 200
rgate_b gate_b_source gate_b 200
vcommon common 0 {vdd/2}
vdifference difference 0 0
ehold_p hold_p common difference 0 0.5
ehold_n hold_n common difference 0 -0.5
vvctrl vctrl 0 {vdd/2}
xpump vdd 0 en hold_p hold_n gate gate_b bias_n trim0 trim1 trim2 trim3 trim4 vctrl gm_pump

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

* Large-signal gm at 0.4, 0.6 and 0.8 V of input against gm at 20 mV
* The 0.8 V case drives each held input to within 0.05 V of a rail.
foreach input 0.4 0.6 0.8
  alter vdifference = $input
  op
  let above_large = i(vvctrl)
  set above_large = "$&above_large"
  alter vdifference = -$input
  op
  let ratio = (i(vvctrl) - ($above_large))/(2*$input)*1e6/$small
  set ratio_$input = "$&ratio"
end
let linearity = $ratio_0.4
let linearity_600mv = $ratio_0.6
let linearity_800mv = $ratio_0.8
print linearity linearity_600mv linearity_800mv

* Gm at every trim code against code 16
set worst_error = 0
set worst_code = 16
foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let code = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
          set code = "$&code"
          if $code > 0
            alter vtrim0 = $b0*$supply
            alter vtrim1 = $b1*$supply
            alter vtrim2 = $b2*$supply
            alter vtrim3 = $b3*$supply
            alter vtrim4 = $b4*$supply
            alter vdifference = 0.02
            op
            let above_code = i(vvctrl)
            set above_code = "$&above_code"
            alter vdifference = -0.02
            op
            let gm_code = (i(vvctrl) - $above_code)/0.04*1e6
            let error = abs(gm_code/($small*$code/16) - 1)*100
            if error > $worst_error
              set worst_error = "$&error"
              set worst_code = $code
            end
          end
        end
      end
    end
  end
end
let trim_error_pct = $worst_error
let trim_worst_code = $worst_code
print trim_error_pct trim_worst_code
alter vtrim0 = 0
alter vtrim1 = 0
alter vtrim2 = 0
alter vtrim3 = 0
alter vtrim4 = $supply
alter vdifference = 0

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

* Charge of one gated cycle at zero input, vctrl at both ends and the middle
* The dump node's offset from vctrl moves the output node's charge into vctrl at each gate edge.
alterparam switched = 1
set worst_charge = 0
foreach fraction 0.2857 0.5 0.7143
  reset
  alter vvctrl = $fraction*$supply
  tran 2p 7.9n
  meas tran zero_charge integ i(vvctrl) from=4.3333n to=7.6667n
  meas tran dump_offset find v(xpump.dump) at=4.3n
  let dump_mv = (dump_offset - $fraction*$supply)*1e3
  let charge_fc = zero_charge*1e15
  echo "vctrl at $fraction of vdd: $&charge_fc fC a cycle, dump $&dump_mv mV from vctrl"
  let magnitude = abs(charge_fc)
  if magnitude > $worst_charge
    set worst_charge = "$&magnitude"
  end
end
let zero_charge_fc = $worst_charge
print zero_charge_fc
.endc
.end
