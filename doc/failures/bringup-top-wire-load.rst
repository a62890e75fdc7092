Transistor ring started off frequency in the bring-up deck
==========================================================

The first run of bring-up step 7, with every block as transistors, failed its
lock check. The error passed through zero as in the linear model but went on
to -25.8 ps at 123 ns, against -12.9 ps in the model, and returned to -7.6 ps
only at the end of the run. Ten cycles followed settling, the transient
differed from the model by 24.9 % of the step, and 66 cycles held lock. The
helper stayed silent.

The ring ran at 4.2014 GHz, 330 ppm fast, at the preset 0.367 V before the
first sample, and the loop held 4.2 GHz at 0.3664 V once locked. The loop
bench had found 4.19998 GHz at 0.367 V. The top level's netlist carries one
wire load on every net between blocks, including out_p, out_n and tap, while
the bring-up deck had none. Scratch runs of the ring with its loads gave
4.20125 GHz without those loads and 4.20009 GHz with them.

``loop.sp`` now puts a ``{cwire*cscale}`` capacitor on the same 14 nets as the
top level, and every step was run again.

Seen in ``run_loop.py --all --band 19 --vlock 0.367 --start 9.5e-9`` at tt,
and in two scratch runs of bias, vco, sampler, pulser, divider, prescaler and
output buffer at 0.367 V in band 19.
