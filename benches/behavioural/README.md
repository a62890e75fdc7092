# Behavioural bring-up loop

Chobrel's sub-sampling loop is first closed on behavioural blocks, and the blocks are then exchanged for their transistor cells one at a time until every analog block is transistors. Everything here is a bring-up aid and stays outside the IP. The deck `loop.sp` runs the loop at N = 14 from a 300 MHz reference, started in lock with a 20 ps timing error, and `lock_check.py` judges the result against the plan's linear loop.

## Behavioural blocks

`blocks.spice` holds one `NAME_behavioural` subcircuit for each analog block, with exactly the ports of the transistor cell. The models are B-sources, resistors and capacitors only, because XSPICE gates and bridges add 1 ns default delays and a time step of jitter, and OpenVAF models give wrong answers for event functions such as cross and transition. Inputs carry 0.3 fF (ref 1 fF) so that a transistor block driving them sees a load.

A ring output that swings from rail to rail has a slope of at least 0.7 V/rad at its crossing, so the model's out_p and out_n swing only about ±0.18 V around vdd/2 to give the plan's Kpd. When the transistor ring has been measured, enter its f0, Kvco and v0 as the defaults of `vco_behavioural`.

| block | behaviour |
|---|---|
| vco | Phase integrator at f0 + Kvco (vctrl - v0), with f0 = 4.2 GHz, v0 = 0.35 V and Kvco = 0.84 GHz/V. out_p and out_n are vdd/2 ± (vdd/2) tanh(0.571 sin φ), which gives 0.4 V/rad at the rising zero crossing. tap is a rail-to-rail tanh(8 sin φ) in phase with out_p. en low stops the phase, and the band inputs are loads only. |
| ref_pulser | Receiver for ref and a 40 ps sample pulse from an RC-delayed copy of it. gate is high from the third to the seventh falling tap edge after the sample, so it lasts exactly 4 ring periods and its middle is 4.5 periods (1.07 ns) after the sample. |
| sampler | Switches of 500 Ω onto 2.5 fF hold capacitors while sample is high. |
| gm_pump | Current gm_unit × code × (hold_n - hold_p) into vctrl while gate is high, with gm_unit × 16 = 8.75 uA/V, so gm × D = 2.5 uA/V at code 16. |
| loop_filter | R = 6.4 kΩ, C1 = 18.6 pF and C2 = 1.44 pF with rscale and cscale, and 1 kΩ preset switches to 5/14, 1/2 and 9/14 of vdd on both capacitor nodes. |
| divider | Master and slave count of rising clk edges modulo 12 + ratio code. en low clears it, and the first rising div edge comes on the N-th clk edge after en rises. |
| prescaler | The same count modulo 4, output low while disabled. |
| pfd | Edge-set flip-flops with a 30 ps delayed reset. Only the part of an up or dn pulse beyond the dead zone (70 ps narrow, 400 ps with wide high) reaches the outputs, and any such pulse sets fired until fired_clear. |
| fll_pump | 20 uA sourced on up and sunk on dn. |
| out_buffer | Differential comparator through 200 Ω into the 50 fF strobe load. |
| bias | bias_n = 0.369 V and bias_p = vdd - 0.41 V through 1 kΩ, the gate voltages of the unit mirrors at tt and 25 °C, and rails when en is low. |

## Running the loop

Build the project's Python environment once with `make venv`, and then run from the work tree:

```
build/venv/bin/python benches/behavioural/run_loop.py
```

The script makes a run folder under `/tmp/chobrel/behavioural/` with a `.spiceinit` that sets one thread, writes `select.spice` and `placement.spice` there, places the first reference edge, runs `loop.sp` for 135 reference cycles, and calls `lock_check.py` on `loop.raw`. ngspice takes included files from the folder it runs in before the deck's own folder, so the run folder's `select.spice` and `placement.spice` replace the ones kept here. You can also run the deck by hand from any folder that holds a `.spiceinit`:

```
ngspice -b -r loop.raw /path/to/benches/behavioural/loop.sp
```

It then uses the `select.spice` and `placement.spice` of this folder, which are all behavioural and placed for a 1 ps step.

The reference comes from a pulse source through 200 Ω with 30 ps edges. Band, trim (16), ratio (code 2) and wide (high) are static levels through 1 kΩ, the presets are low, and fired_clear is released halfway to the first reference edge. The filter is preset by `.ic v(vctrl)`. The operating point holds vctrl at the lock voltage and C1's node follows it through R, so the same line presets a transistor filter whose internal node names are unknown. The raw file keeps out_p, out_n, tap, ref, ref_buf, sample, gate, vctrl, div, up, dn and fired.

## Starting 20 ps off lock

The lock point is a rising zero crossing of out_p - out_n at the sampling instant, which is taken as the falling crossing of sample through vdd/2. The timing error e is the nearest rising crossing minus the sampling instant, as in the project's `chobrel.lock`, so a positive e means the ring is late and the loop speeds it up. The run starts with the sample 20 ps ahead of a crossing. The first reference edge is placed by probing, which works for a transistor ring and pulser as well as for the models:

1. Run the deck with a trial reference delay up to 1.5 ns past the first reference edge.
2. Measure the first sampling instant and the nearest rising crossing of out_p - out_n. Nothing in the loop has moved the ring yet, because the pump acts only after the sample.
3. Move the reference delay by the difference between the measured error and 20 ps. The pulser's delay from ref to sample does not change, so the sample moves with the reference.
4. Move the divider's enable by a whole number of ring periods so that the first rising div edge lands within half a ring period of the first ref_buf edge, inside the wide dead zone.
5. Probe again, and stop when the first error is within 0.05 ps of 20 ps and the divided edge is in place.

The second probe passes with the behavioural blocks. The probes repeat up to four times for a block that disturbs the ring before the first sample, such as a sampler whose tracking window reaches the crossing.

## Lock check

`lock_check.py RAW` reads the raw file with the project's `chobrel.rawfile`, prints the error sequence next to the linear model and reports these figures:

| figure | meaning |
|---|---|
| locked_cycles | final consecutive reference cycles that each hold exactly N ring cycles, with the error inside ±10 % of a ring period |
| settle_time_ns | time from the first sample until the error stays within 2 % of the step around its final value |
| cycles_after_settling | reference cycles after that, at least 20 to pass |
| step_error_pct | 100 × rms(e - final - model) / step, at most 20 to pass |
| fitted_gain_ratio | loop gain that fits the transient best, as a ratio to the plan's |
| td_ns, kpd_v_per_rad, gate_periods | sample to gate middle, slope at the ring's crossing, and gate length in ring periods |
| helper_pulses, fired | any up or dn pulse or fired flag after the first reference edge fails the check |

The model is the plan's loop gain Kpd · gm · D · Z(s) · Kvco / s · e^(-s td) with Kpd = 0.4 V/rad, gm · D = 2.5 uA/V, the filter above, Kvco = 0.84 GHz/V and td measured from the run. It is integrated in the time domain from the same step and read at the sampling instants. Options such as `--kvco` or `--gm-d` replace the plan's numbers when a transistor block has been measured.

The all-behavioural run (`run_loop.py` with no arguments, behavioural models, 1 ps maximum step) gave these results:

| figure | value |
|---|---|
| first error | 20.00 ps |
| final error | -1.73 ps, the sampler's tracking lag |
| settle_time_ns | 296.7 (89 reference cycles) |
| cycles_after_settling | 45 |
| locked_cycles | 134 of 134, 14 ring cycles each |
| model bandwidth and phase margin | 8.11 MHz and 58.1° with td = 1.075 ns |
| step_error_pct | 0.63 |
| fitted_gain_ratio | 1.01 (8.19 MHz) |
| kpd_v_per_rad, gate_periods | 0.400 and 4.000 |
| helper pulses, fired | none |

The final error depends on the time step (-1.19 ps at 2 ps and -1.30 ps at 0.5 ps), because the hold is resolved by a few time points only. The step response does not: the settling time, step_error_pct (0.63 to 0.66) and fitted_gain_ratio are the same at all three steps.

## Swapping blocks for transistors

`select.spice` defines one wrapper `NAME_selected` for each block, which `loop.sp` instantiates. Each wrapper holds either `NAME_behavioural` or the transistor cell `NAME`. When any block is transistors, the file also includes the kit's TT models, sets `.temp 25` and includes the block's netlist from `build/netlist/` (for vco also ring_control and ring_stage), and `run_loop.py` adds the OSDI line to the run folder's `.spiceinit`.

To run a step, build the netlists of the blocks you swap and name them all:

```
make build/netlist/loop_filter.spice build/netlist/gm_pump.spice
build/venv/bin/python benches/behavioural/run_loop.py loop_filter gm_pump
```

The run folder is named after the blocks. For a transistor vco, also build `build/netlist/vco.spice`, `ring_control.spice` and `ring_stage.spice`, and give the ring's lock voltage and band from the oscillator bench with `--vlock` and `--band`. A transistor ring needs a few nanoseconds to settle after its enable at 50 ps, so raise `--start` if the probes see an unsteady period. `--all` swaps every block. To write `select.spice` here instead, for a hand run, use `choose_blocks.py` with the same block names, and run it with no names to restore the all-behavioural file before you commit.

Each step keeps the blocks of the steps before it. A suggested order takes the blocks outside the locked path first and then adds the ones that set the loop gain one at a time, so that a change in fitted_gain_ratio points at one block:

| step | blocks added |
|---|---|
| 1 | bias, out_buffer, prescaler |
| 2 | divider, pfd, fll_pump |
| 3 | loop_filter |
| 4 | gm_pump |
| 5 | ref_pulser |
| 6 | sampler |
| 7 | vco |

## Checking the mechanism

Until the cells exist, you can check the swap path with stand-in netlists that carry the transistor cells' names and wrap the behavioural models:

```
build/venv/bin/python benches/behavioural/choose_blocks.py --stand-ins /tmp/chobrel/behavioural/stand_ins
build/venv/bin/python benches/behavioural/run_loop.py --all --netlists /tmp/chobrel/behavioural/stand_ins
```

This includes the kit models, loads the OSDI library and every netlist, and reproduced the all-behavioural figures exactly when it was run.

## Run time

The all-behavioural loop took 122 s of CPU for 454 ns, which is 268 ms per simulated nanosecond at a 1 ps maximum step (455,774 time points and 1.38 million Newton iterations). A 2 ps step halves this to 140 ms per nanosecond, and a 0.5 ps step doubles it to 561 ms. Nearly all of the time goes into evaluating the B-sources, at about 1 us each per iteration.
