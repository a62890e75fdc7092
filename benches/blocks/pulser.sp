Reference pulser bench

* Supply, bias stand-in and pump controls
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply bias_n 10u
Nbias bias_n bias_n 0 0 nmos_lvt l=40n nfin=2
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
vvctrl vctrl 0 {vdd/2}

* Reference through 200 Ohm, first rising edge at 1.3 ns
.param edge=1.3n ring=4.2g shift=0
vref ref_source 0 pulse(0 {vdd} {edge-15p} 30p 30p {1.6667n-30p} 3.3333n)
rref ref_source ref 200

* Ring stand-in at 0.4 V/rad, rising through zero as the sample closes
.param crossing={edge+shift+75p}
vring_p ring_p 0 sin({vdd/2} 0.2 {ring} 0 0 {-360*ring*crossing})
vring_n ring_n 0 sin({vdd/2} -0.2 {ring} 0 0 {-360*ring*crossing})
rring_p ring_p in_p 200
rring_n ring_n in_n 200

* Tap through 200 Ohm, a quarter period ahead of the crossing plus one
* inverter, as the first stage's tap leads the third stage's outputs in the vco
.param tap_shift=0
.param tap_at={crossing-0.25/ring+12p+tap_shift/ring}
vtap tap_source 0 pulse(0 {vdd} {tap_at-10p-floor((tap_at-10p)*ring)/ring} 20p 20p {0.5/ring-20p} {1/ring})
rtap tap_source tap 200

* Pulser and its loads
xpulser vdd 0 ref tap ref_buf sample sample_b gate gate_b ref_pulser
xsampler vdd 0 in_p in_n sample sample_b hold_p hold_n sampler
xpump vdd 0 vdd hold_p hold_n gate gate_b bias_n trim_low trim_low trim_low trim_low trim_high vctrl gm_pump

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
tran 2p 1.6n
let half = v(vdd)[0]/2
set half = "$&half"
meas tran close when v(sample)=$half fall=1 td=1.3n
let ahead = close - 1.3n - 75p
set ahead = "$&ahead"

* Run the mid band, then 1.2 times the top band, then the bottom band
foreach frequency 4.2g 5.76g 3.6g
  alterparam ring = $frequency
  alterparam shift = $ahead
  reset
  tran 1p 2.9n
  meas tran open when v(sample)=$half rise=1 td=1.3n
  meas tran close when v(sample)=$half fall=1 td=1.3n
  meas tran close_b when v(sample_b)=$half rise=1 td=1.3n
  meas tran ref_edge when v(ref)=$half rise=1 td=1.2n
  meas tran gate_rise when v(gate)=$half rise=1 td=1.3n
  meas tran gate_fall when v(gate)=$half fall=1 td=1.3n
  meas tran gate_b_fall when v(gate_b)=$half fall=1 td=1.3n
  meas tran gate_b_rise when v(gate_b)=$half rise=1 td=1.3n
  let width_ps = (close - open)*1e12
  let skew_ps = abs(close_b - close)*1e12
  let close_delay_ps = (close - ref_edge)*1e12
  let gate_periods = (gate_fall - gate_rise)*$frequency
  let gate_b_periods = (gate_b_rise - gate_b_fall)*$frequency
  let gate_after_ps = (gate_rise - close)*1e12
  let gate_middle_ns = ((gate_rise + gate_fall)/2 - close)*1e9
  print width_ps skew_ps close_delay_ps gate_periods gate_b_periods gate_after_ps gate_middle_ns
end

* Move the tap to seven other phases at the highest frequency, as before lock
alterparam ring = 5.76g
foreach phase 0.125 0.25 0.375 0.5 0.625 0.75 0.875
  alterparam tap_shift = $phase
  reset
  tran 1p 2.9n
  meas tran gate_rise when v(gate)=$half rise=1 td=1.3n
  meas tran gate_fall when v(gate)=$half fall=1 td=1.3n
  let unlocked_periods = (gate_fall - gate_rise)*5.76g
  print unlocked_periods
end
.endc
.end
