Fll pump enable kick
.include build/netlist/vco.spice

* Supply and shared drives
vdd vdd 0 {vdd}
vring ring_source 0 pwl(0 0 0.1n 0 0.13n {vdd})
vfll fll_source 0 pwl(0 0 8n 0 8.03n {vdd})

* One loop side: bias, ring, filter and helper pump, with up and dn idle
* Band 19 is the tt lock band at N = 14. The kick is a share of the ring current, so its
* timing depends little on the band.
.subckt kick_side vdd ring_source fll_source vctrl
ren_ring ring_source en_ring 1k
ren_fll fll_source en_fll 1k
rup 0 up 1k
rdn 0 dn 1k
rlow 0 preset_low 1k
rmid 0 preset_mid 1k
rhigh 0 preset_high 1k
rb0 vdd band0 500
rb1 vdd band1 500
rb2 0 band2 500
rb3 0 band3 500
rb4 vdd band4 500
xbias vdd 0 vdd bias_n bias_p bias_ring bias
xvco vdd 0 en_ring 0 vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap vco
xfilter vdd 0 vctrl preset_low preset_mid preset_high loop_filter
vmeter pump_out vctrl 0
xfll vdd 0 en_fll up dn bias_n bias_p pump_out fll_pump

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
.ends

* Place a side that enables the helper at 8 ns and a twin that never does
* The twins share every time step, so the difference of their ring edges is the kick alone.
xkick vdd ring_source fll_source vctrl_kick kick_side
xquiet vdd ring_source 0 vctrl_quiet kick_side

* Hold vctrl mid-range on the filter
.ic v(vctrl_kick)={vdd/2} v(xkick.xfilter.c1_top)={vdd/2}
.ic v(vctrl_quiet)={vdd/2} v(xquiet.xfilter.c1_top)={vdd/2}

* Keep the step at 1 ps, because the ring's start aborts with 2 ps steps at ff and 3 ps at tt
.options method=trap rshunt=1e10 abstol=1e-11 klu

.control
set num_threads=1
tran 1p 15.1n 0 1p

* Compare the twins' ring edges one and two reference cycles after the enable
* Each shift is one trig-targ measure, because a crossing time printed alone keeps only 10 fs.
let quiet_ring = v(xquiet.out_p) - v(xquiet.out_n)
let kick_ring = v(xkick.out_p) - v(xkick.out_n)
meas tran quiet_one when quiet_ring=0 rise=1 td=11.33n
let start = quiet_one - 100p
meas tran shift_one trig quiet_ring val=0 rise=1 td=11.33n targ kick_ring val=0 rise=1 td=$&start
meas tran quiet_two when quiet_ring=0 rise=1 td=14.67n
let start = quiet_two - 100p
meas tran shift_two trig quiet_ring val=0 rise=1 td=14.67n targ kick_ring val=0 rise=1 td=$&start
let shift_one_ps = shift_one*1e12
let shift_two_ps = shift_two*1e12
let kick_ps = abs(shift_one_ps)
if abs(shift_two_ps) > kick_ps
  let kick_ps = abs(shift_two_ps)
end

* Measure the charge that the enable puts into vctrl over two reference cycles
meas tran kick_charge integ i(v.xkick.vmeter) from=7.9n to=14.67n
meas tran quiet_charge integ i(v.xquiet.vmeter) from=7.9n to=14.67n
let charge_signed_fc = (kick_charge - quiet_charge)*1e15
let charge_fc = abs(charge_signed_fc)

* Measure the bias disturbance against the twin
let bias_n_shift = v(xkick.bias_n) - v(xquiet.bias_n)
meas tran bias_n_highest max bias_n_shift from=7.9n to=14.67n
meas tran bias_n_lowest min bias_n_shift from=7.9n to=14.67n
let bias_n_peak_mv = bias_n_highest*1e3
if -bias_n_lowest > bias_n_highest
  let bias_n_peak_mv = -bias_n_lowest*1e3
end

print shift_one_ps shift_two_ps kick_ps charge_signed_fc charge_fc bias_n_peak_mv
.endc
.end
