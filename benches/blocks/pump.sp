Sampler and gm pump bench

* Supply, bias stand-in and filter stand-in
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply bias_n 10u
Nbias bias_n bias_n 0 0 nmos_lvt l=40n nfin=2
vvctrl vctrl 0 {vdd/2}

* Trim code, 16 unless altered
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1
vtrim0 trim0 0 {bit0*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim2 trim2 0 {bit2*vdd}
vtrim3 trim3 0 {bit3*vdd}
vtrim4 trim4 0 {bit4*vdd}

* Reference through 200 Ohm, rising at 0.2 ns and 3.53 ns
.param edge=0.2n ring=4.2g crossing=0.28n
vref ref_source 0 pulse(0 {vdd} {edge-15p} 30p 30p {1.6667n-30p} 3.3333n)
rref ref_source ref 200

* Ring stand-in, rail to rail and rising through zero at crossing
* The shape tanh(k sin(phase))/tanh(k) with k = 1.405 gives out_p - out_n a
* slope of 1.585 vdd per radian, 1.11 V/rad at 0.7 V, as the vco measures.
.param sharpness=1.405
bring_p ring_p 0 v={vdd/2} + {vdd/2}*tanh({sharpness}*sin(6.2831853*{ring}*(time-{crossing})))/tanh({sharpness})
bring_n ring_n 0 v={vdd/2} - {vdd/2}*tanh({sharpness}*sin(6.2831853*{ring}*(time-{crossing})))/tanh({sharpness})
rring_p ring_p in_p 200
rring_n ring_n in_n 200

* Tap through 200 Ohm, a quarter period ahead of the crossing plus one
* inverter, as the first stage's tap leads the third stage's outputs in the vco
.param tap_at={crossing-0.25/ring+12p}
vtap tap_source 0 pulse(0 {vdd} {tap_at-10p-floor((tap_at-10p)*ring)/ring} 20p 20p {0.5/ring-20p} {1/ring})
rtap tap_source tap 200

* Sampling path
xpulser vdd 0 ref tap ref_buf sample sample_b gate gate_b ref_pulser
xsampler vdd 0 in_p in_n sample sample_b hold_p hold_n sampler
xpump vdd 0 vdd hold_p hold_n gate gate_b bias_n trim0 trim1 trim2 trim3 trim4 vctrl gm_pump

* Kit flip-flop clock pin and the logic on ref_buf
Nclock_pin_p clock_pin ref_buf vdd vdd pmos_lvt l=20n nfin=2
Nclock_pin_n clock_pin ref_buf 0 0 nmos_lvt l=20n nfin=2
clogic ref_buf 0 {1f*cscale}

* The sampler's dummy switches, which have drain and source on one node, make
* the operating point singular at ff. 10 GOhm to ground on every node is enough.
.options method=trap rshunt=1e10

.control
set num_threads=1

* Find where the first sample closes
tran 2p 0.5n
let half = v(vdd)[0]/2
set half = "$&half"
meas tran close when v(sample)=$half fall=1
let late = close + 20p
let early = close - 20p
let settled = close + 3.3333n + 50p
set late = "$&late"
set early = "$&early"
set settled = "$&settled"

* Measure the second reference cycle, where the held value is settled

* Ring 20 ps late at code 16
alterparam crossing = $late
reset
tran 2p 6.9n
let held = v(hold_p) - v(hold_n)
meas tran charge_late integ i(vvctrl) from=3.5333n to=6.8667n
meas tran held_late avg held from=3.8n to=4.8n
meas tran gate_rise when v(gate)=$half rise=1 td=3.5n
meas tran gate_fall when v(gate)=$half fall=1 td=3.5n
meas tran gated_off avg i(vvctrl) from=5.2n to=6.7n
meas tran held_start find held at=$settled
meas tran held_end find held at=6.85n
let gate_length = gate_fall - gate_rise
let leak_na = abs(gated_off)*1e9
let droop_mv = abs(held_end - held_start)*1e3
set late_charge = "$&charge_late"
set late_held = "$&held_late"
set gate_length = "$&gate_length"
print leak_na droop_mv

* Ring 20 ps early at code 16
alterparam crossing = $early
reset
tran 2p 6.9n
let held = v(hold_p) - v(hold_n)
meas tran charge_early integ i(vvctrl) from=3.5333n to=6.8667n
meas tran held_early avg held from=3.8n to=4.8n
let source_late_fc = $late_charge*1e15
let sink_early_fc = -charge_early*1e15
print source_late_fc sink_early_fc
set early_held = "$&held_early"
set early_charge = "$&charge_early"

* Place the ring where the held difference is near zero
* A 20 ps error is past the linear part of the ring's edge, so gm x D comes
* from two runs 4 ps either side of this point instead. The stand-in's edge
* rises 1.585 vdd per radian.
let null = $early + held_early/(1.585*v(vdd)[0]*6.2831853*4.2g)
let behind = null + 4p
let ahead = null - 4p
set behind = "$&behind"
set ahead = "$&ahead"

* Ring 4 ps behind the null at code 16
alterparam crossing = $behind
reset
tran 2p 6.9n
let held = v(hold_p) - v(hold_n)
meas tran charge_behind integ i(vvctrl) from=3.5333n to=6.8667n
meas tran held_behind avg held from=3.8n to=4.8n
set behind_charge = "$&charge_behind"
set behind_held = "$&held_behind"

* Ring 4 ps ahead of the null at code 16
alterparam crossing = $ahead
reset
tran 2p 6.9n
let held = v(hold_p) - v(hold_n)
meas tran charge_ahead integ i(vvctrl) from=3.5333n to=6.8667n
meas tran held_ahead avg held from=3.8n to=4.8n
let slope = ($behind_charge - charge_ahead)/($behind_held - held_ahead)
let gmd_uav = -slope/3.3333n*1e6
let offset_na = abs(charge_ahead - slope*held_ahead)/$gate_length*1e9
let late_linearity = $late_charge/(slope*$late_held)
let early_linearity = $early_charge/(slope*$early_held)
print gmd_uav offset_na late_linearity early_linearity

* Ring 20 ps late at codes 8 and 31
alterparam crossing = $late
alterparam bit4 = 0
alterparam bit3 = 1
reset
tran 2p 6.9n
meas tran charge_code8 integ i(vvctrl) from=3.5333n to=6.8667n
let ratio_code8 = charge_code8/$late_charge
print ratio_code8
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
alterparam bit4 = 1
reset
tran 2p 6.9n
meas tran charge_code31 integ i(vvctrl) from=3.5333n to=6.8667n
let ratio_code31 = charge_code31/$late_charge
print ratio_code31
.endc
.end
