Oscillator start-up with the bias
.include build/netlist/vco.spice

* Hold the slowest band and the lowest control voltage, through the loop filter's resistor and shunt capacitor
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vvc vctrl_source 0 {2*vdd/7}
rvc vctrl_source vctrl 6.4k
cvc vctrl 0 {1.44p*cscale}
rb0 0 band0 500
rb1 0 band1 500
rb2 0 band2 500
rb3 0 band3 500
rb4 0 band4 500

* Enable bias and ring together at 1 ns
ven en_source 0 pwl(0 0 1n 0 1.02n {vdd})
ren en_source en 1k

* Hold settle high for the sequencer's bias step, 64 reference cycles
vsettle settle_source 0 pwl(0 {vdd} 214n {vdd} 214.02n 0)
rsettle settle_source settle 1k

* Place the bias and the oscillator
Xbias vdd 0 en bias_n bias_p bias_ring bias
Xvco vdd_ring 0 en settle vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap vco

* Load the outputs like the sampler and buffer
Nbuffer_p1 buffer_p out_p vdd vdd pmos_lvt l=20n nfin=4
Nbuffer_n1 buffer_p out_p 0 0 nmos_lvt l=20n nfin=4
Nbuffer_p2 buffer_n out_n vdd vdd pmos_lvt l=20n nfin=4
Nbuffer_n2 buffer_n out_n 0 0 nmos_lvt l=20n nfin=4
Csample_p out_p 0 1f
Csample_n out_n 0 1f

* Load tap with three clock inputs
Nclock_p1 clock1 tap vdd vdd pmos_lvt l=20n nfin=2
Nclock_n1 clock1 tap 0 0 nmos_lvt l=20n nfin=2
Nclock_p2 clock2 tap vdd vdd pmos_lvt l=20n nfin=2
Nclock_n2 clock2 tap 0 0 nmos_lvt l=20n nfin=2
Nclock_p3 clock3 tap vdd vdd pmos_lvt l=20n nfin=2
Nclock_n3 clock3 tap 0 0 nmos_lvt l=20n nfin=2

* Shunt every node with 10 GOhm, because the disabled ring's leakage-defined
* nodes make its operating point diverge at ff, and at ss and -40 C even 1 TOhm is too weak. Give every
* node 1 aF as the command benches do, because without it the step collapses on vctrl at -40 C.
.options method=trap rshunt=1e10 cshunt=1e-18

.control
set num_threads=1

* Run past the bias step, when settle falls and the filters take over, and read the final period there.
* The step is 2 ps, because with the bypass closed a 3 ps step collapses at ff and 4 or 5 ps at tt.
tran 2p 230n 0 2p

* Find the enable edge and the final period
let half_supply = v(vdd)[0]/2
meas tran enable_time when v(en)=$&half_supply rise=1
meas tran final_start when v(out_p)=v(out_n) rise=1 td=218n
meas tran final_end when v(out_p)=v(out_n) rise=21 td=218n
let final_period = (final_end - final_start)/20

* Step through the run and keep the end of the last period off by more than 1%. The scan runs into the
* final window, so a ring still moving there gives a start past the limit, and a ring that stops fails.
let settled_time = enable_time
let window = 1.2n
while window < 224n
  meas tran period_start when v(out_p)=v(out_n) rise=1 td=$&window
  meas tran period_end when v(out_p)=v(out_n) rise=2 td=$&window
  let error = abs(period_end - period_start - final_period)/final_period
  if error > 0.01
    let settled_time = period_end
  end
  let window = window + 0.5n
end

* Report the start time and the final frequency
let start_ns = (settled_time - enable_time)*1e9
let final_ghz = 1e-9/final_period
print start_ns final_ghz
.endc
.end
