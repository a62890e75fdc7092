Control range too narrow at ss
==============================

With the control share drawn by one fin of nmos and one of pmos at 80 nm,
every band tuned about 10% at tt but only 4.2 to 5% at ss, under the 6%
that each band needs. At ss the control devices carry about 0.58 of their
tt current and the ring's frequency follows its current less closely
(d ln f / d ln I of 0.4 to 0.5 against 0.6 to 0.8 at tt).

The inverters were made larger against their starve devices, which raised
the ss share to 0.62 of tt, and the control share was made larger. Bands 0
and 31 now tune 6.7 to 7.1% at ss, 10.4 to 10.7% at tt and 16.2 to 16.4% at
ff. The nmos and pmos control devices are 2 and 3 fins at 450 nm. The 3:2
ratio keeps the reference current linear in vctrl, so the gain in the upper
half of the range is within 5% of the lower half at tt. The price is a gain
of about 1.45 GHz/V at 4.2 GHz at tt, above the 0.8 to 1.2 GHz/V of the
first loop design.

Seen in scratch runs of band 16 at the ends of the control range at each
corner, and in the vco_bands bench at tt, ss and ff.
