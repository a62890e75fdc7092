Node shunt capacitance saves no CPU in the block benches
========================================================

The command benches run faster with ``cshunt=1e-18`` because ngspice rejects
fewer time points in them (see *Band sweep aborted at tt on a static node*).
The same option was added to the ``.options`` line of every block deck except
vco_start, and each bench was run at tt, ss and ff with and without it. No deck
got cheaper, and seven of them moved printed figures by more than 0.5 %, so no
block deck carries the option.

Every block deck is held to a small largest step, and without the option
ngspice rejected at most three time points in any of them at any corner. The
option therefore has nothing to save. Newton iterations stayed within 0.1 % in
nine decks and within 1 % in pfd and prescaler. The fll_pump deck took 16 % more
iterations with the option, with 20 to 26 rejected points against 0 or 1.

The CPU of one deck changed by up to a factor of two between runs with the
same iteration count. The filter deck at ff took 37.4 s without the option
and 18.1 s with it, for 180,423 and 180,419 iterations. That spread is the load
of the shared machine, not the deck. Note that ngspice's "Total analysis time"
is wall time. In a scratch run of the filter deck at ff it read 27.1 s against
19.5 s of CPU. Compare iteration counts, not times, when you judge a change to a
deck.

CPU per corner
--------------

CPU is user plus system time of one ``signoff sim`` invocation for one corner,
about 1 s of which is the command's own work. Iterations are the transient
Newton iterations of scratch reruns of the same decks, summed over the deck's
transient runs. All runs are schematic runs.

============  ===============  ===============  ===============  ==================
Bench         tt CPU s         ss CPU s         ff CPU s         Iterations at tt
              without / with   without / with   without / with   without / with
============  ===============  ===============  ===============  ==================
bias_start    2.1 / 1.5        2.1 / 1.4        2.0 / 1.3        8,096 / 8,096
divider       23.5 / 32.2      21.5 / 32.4      23.1 / 37.2      16,712 / 16,709
filter        25.9 / 18.9      25.8 / 17.6      37.4 / 18.1      180,406 / 180,406
fll_kick      74.3 / 77.0      71.3 / 78.2      80.4 / 82.1      44,775 / 44,769
fll_pump      2.5 / 2.6        2.0 / 2.2        2.0 / 2.3        3,073 / 3,571
out_buffer    3.7 / 2.9        2.8 / 2.7        2.6 / 2.8        11,418 / 11,421
pfd           26.8 / 37.7      25.8 / 34.7      27.8 / 34.1      33,323 / 33,465
prescaler     5.2 / 8.9        5.6 / 6.4        4.7 / 8.6        11,636 / 11,638
pulser        59.9 / 47.3      58.9 / 44.5      57.6 / 47.4      82,513 / 82,552
pump          40.5 / 32.3      44.3 / 33.9      35.3 / 31.8      61,078 / 61,028
pump_dc       18.9 / 12.1      20.8 / 12.2      16.0 / 12.4      24,237 / 24,237
vco_bands     71.4 / 59.1      57.8 / 56.6      71.3 / 62.5      92,121 / 92,085
Total         355 / 332        339 / 323        360 / 341
============  ===============  ===============  ===============  ==================

The twelve block benches take about 6 CPU minutes a corner without the option.

Figures that moved
------------------

These printed figures moved by more than 0.5 % with the option. The divider,
filter, out_buffer, pulser and vco_bands figures moved by 0.34 % at most, and no
row changed its verdict.

============  =========================  ======  ============  ============
Bench         Figure                     Corner  Without       With
============  =========================  ======  ============  ============
bias_start    overshoot_pct              ss      0.00126       0.00131
fll_kick      kick_ps                    ff      2.0e-7        9.5e-7
fll_kick      charge_fc                  ss      3.59e-6       2.82e-6
fll_pump      idle_pa_low                ff      -0.404        -0.316
fll_pump      off_pa_low                 tt      -0.207        -0.237
pfd           power_mw                   tt      0.004868      0.005021
pfd           power_mw                   ss      0.004440      0.004586
pfd           power_mw                   ff      0.005873      0.006035
pfd           inside_zone_peak           ff      0.005928      0.006076
prescaler     divider_standby_uw         ff      0.01744       0.01756
pump          offset_na                  ff      56.34         56.81
pump_dc       trim_error_pct             ss      2.072         2.007
pump_dc       off_leak_na                ff      0.00305       0.00318
============  =========================  ======  ============  ============

Most of these sit at the solver's floor (leakage of a few pA, kicks below
1e-6 ps). The pfd supply power is the exception, at 3 % on every corner.

Seen in ``signoff sim signoff/chobrel.toml BENCH --corner tt,ss,ff`` and in
``signoff sim -j 1 --out FOLDER signoff/chobrel.toml BENCH --corner C`` for each
block bench and corner, with and without the option, and in scratch reruns of
those runs' decks with ``.options acct`` or ``rusage all`` after each
transient.
