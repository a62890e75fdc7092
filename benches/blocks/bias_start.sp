Bias start-up from zero current

* Enable the bias at 1 ns
vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 1n 0 1.02n {vdd})
ren en_source en 1k

* Place the bias
Xbias vdd 0 en bias_n bias_p bias_ring bias

* Read the unit mirrors with their drains at half the supply
vunit_n unit_n_drain 0 {vdd/2}
Nunit_n unit_n_drain bias_n 0 0 nmos_lvt l=40n nfin=2
vunit_p unit_p_drain 0 {vdd/2}
Nunit_p unit_p_drain bias_p vdd vdd pmos_lvt l=40n nfin=2
vunit_ring unit_ring_drain 0 {vdd/2}
Nunit_ring unit_ring_drain bias_ring vdd vdd pmos_lvt l=320n nfin=64

* Load the bias lines like the other blocks' mirrors
Nload_n vdd bias_n 0 0 nmos_lvt l=40n nfin=24
Nload_p 0 bias_p vdd vdd pmos_lvt l=40n nfin=8
Nload_ring 0 bias_ring vdd vdd pmos_lvt l=320n nfin=512

.options method=trap

.control
set num_threads=1
tran 2p 80n 0 20p

* Measure the currents while disabled and at the end
let half_supply = v(vdd)[0]/2
meas tran enable_time when v(en)=$&half_supply rise=1
meas tran disabled_supply find i(vdd) at=0.9n
meas tran unit_n_final avg i(vunit_n) from=70n to=80n
meas tran unit_p_final avg i(vunit_p) from=70n to=80n
meas tran unit_ring_final avg i(vunit_ring) from=70n to=80n
let disabled_na = -1e9*disabled_supply
let unit_n_ua = -1e6*unit_n_final
let unit_p_ua = 1e6*unit_p_final
let unit_ring_ua = 1e6*unit_ring_final

* Find the last entry into the 1% band, from below or after an overshoot
let low_edge = 0.99*unit_n_final
let high_edge = 1.01*unit_n_final
meas tran last_low when i(vunit_n)=$&low_edge cross=LAST
meas tran peak_current min i(vunit_n) from=1n to=80n
let overshoot_pct = 100*(peak_current/unit_n_final - 1)
let settled_time = last_low
if overshoot_pct > 1
  meas tran last_high when i(vunit_n)=$&high_edge cross=LAST
  if last_high > settled_time
    let settled_time = last_high
  end
end
let settle_ns = 1e9*(settled_time - enable_time)

* Find the ring core's last entry into its 1% band
let ring_low_edge = 0.99*unit_ring_final
let ring_high_edge = 1.01*unit_ring_final
meas tran ring_last_low when i(vunit_ring)=$&ring_low_edge cross=LAST
meas tran ring_peak max i(vunit_ring) from=1n to=80n
let ring_settled = ring_last_low
if ring_peak > ring_high_edge
  meas tran ring_last_high when i(vunit_ring)=$&ring_high_edge cross=LAST
  if ring_last_high > ring_settled
    let ring_settled = ring_last_high
  end
end
let ring_settle_ns = 1e9*(ring_settled - enable_time)
print unit_n_ua unit_p_ua settle_ns overshoot_pct disabled_na unit_ring_ua ring_settle_ns
.endc
.end
