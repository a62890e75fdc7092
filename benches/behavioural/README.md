# Behavioural bring-up loop

Chobrel's sub-sampling loop is first closed on behavioural blocks, and the blocks are then exchanged for their transistor cells one at a time until every analog block is transistors. Everything here is a bring-up aid and stays outside the IP. The deck `loop.sp` runs the loop at N = 14 from a 300 MHz reference, started in lock with a 20 ps timing error, and `lock_check.py` judges the result against the plan's linear loop. The whole sequence has been run at tt on the schematics, and its results are in the guide *Loop bring-up on behavioural blocks*.

## Behavioural blocks

`blocks.spice` holds one `NAME_behavioural` subcircuit for each analog block, with exactly the ports of the transistor cell. The models are B-sources, resistors and capacitors only, because XSPICE gates and bridges add 1 ns default delays and a time step of jitter, and OpenVAF models give wrong answers for event functions such as cross and transition. Inputs carry 0.3 fF (ref 1 fF) so that a transistor block driving them sees a load.

The models are fitted to the transistor blocks at tt, so that the all-behavioural loop has the transistor loop's gain. The transistor ring's out_p - out_n has a slope of 1.14 V/rad at its rising crossing, and the gm_pump was scaled to that ring, so the loop gain Kpd · gm · D · Kvco is 0.98 of the plan's although each factor differs from the plan's first cut. The whole transistor loop still fits a lower gain than the behavioural one to the 20 ps step (0.655 against 0.875 of the plan's), as the guide *Loop bring-up on behavioural blocks* records step by step.

| block | behaviour |
|---|---|
| vco | Phase integrator at f0 + Kvco (vctrl - v0), with f0 = 4.2 GHz, v0 = 0.367 V and Kvco = 1.372 GHz/V. out_p - out_n is vdd · s / (1 + (s/0.97)^8)^(1/8) with s = 1.629 sin φ, which gives 1.14 V/rad at the rising zero crossing and flattens near 0.97 vdd like the transistor ring. tap is a rail-to-rail tanh(8 sin) that leads the crossing by 0.184 of a period, as the first stage's tap leads the third stage's outputs. en low stops the phase, and the band inputs are loads only. |
| ref_pulser | Receiver for ref and a 38 ps sample pulse from an RC-delayed copy of it, driven through 300 Ω into 20 fF for a 15 ps closing edge. gate is high from the first to the fifth rising tap edge after the sample, 27 ps late, so it lasts exactly 4 ring periods and its middle is about 0.70 ns after the sample. |
| sampler | Switches of 2.8 kΩ onto 3 fF hold capacitors while sample is high. The switch turns off over a quarter of the supply, like a transmission gate. |
| gm_pump | Current gm_unit × code × (hold_n - hold_p) into vctrl while gate is high, with gm_unit × 16 = 1.87 uA/V, so gm × D = 0.534 uA/V at code 16. |
| loop_filter | R = 6.4 kΩ, C1 = 18.6 pF and C2 = 1.44 pF with rscale and cscale, and 1 kΩ preset switches to 5/14, 1/2 and 9/14 of vdd on both capacitor nodes. |
| divider | Master and slave count of rising clk edges modulo 12 + ratio code. en low clears it, and the first rising div edge comes on the N-th clk edge after en rises. Two RC stages give div an edge of edge_time from 20 to 80 %, by default the transistor divider's 13 ps at tt. The loop bench's settling run sets the corner's own. The bring-up runs below were made with a 2 ps edge, which the loop does not see while the helper is silent. |
| prescaler | The same count modulo 4, output low while disabled. |
| pfd | Edge-set flip-flops with a 30 ps delayed reset. Only the part of an up or dn pulse beyond the dead zone (63 ps narrow, 508 ps with wide high) reaches the outputs, and any such pulse sets fired until fired_clear. |
| fll_pump | 18 uA sourced on up and sunk on dn. |
| out_buffer | Differential comparator through 200 Ω into the 50 fF strobe load. |
| bias | bias_n = 0.369 V and bias_p = vdd - 0.41 V through 1 kΩ, the gate voltages of the unit mirrors at tt and 25 °C, and rails when en is low. |

The fitted values come from these schematic runs at tt:

| value | model | run |
|---|---|---|
| div edge 12.9 to 13.1 ps from 20 to 80 % | divider edge_time | the pre-runs of `signoff sim signoff/chobrel.toml loop --corner tt` |
| band 19 at 4.178 GHz at 0.350 V, Kvco 1.372 GHz/V between the outer presets, 4.19998 GHz at 0.367 V | vco f0, v0, Kvco, and the default `--band` and `--vlock` | `signoff sim signoff/chobrel.toml loop --corner tt` (band search and pre-runs) |
| Kpd 1.14 V/rad, difference linear to 0.62 V and flat at 0.64 to 0.74 V, tap rising 43.8 ps (0.184 period) before the crossing | vco gain, clip and tap_lead | the same loop bench (`kpd_v_per_rad` 1.139), and a 12 ns scratch run of bias and vco with its sampler, output buffer and divider loads at 0.365 V in band 19 |
| sample width 38.3 ps, closing edge 12 ps, gate 3.96 periods, gate middle 0.712 ns after the sample at 4.2 GHz | ref_pulser width, first, delay | `signoff sim signoff/chobrel.toml pulser --corner tt`, and a rerun of its deck that saved the edges |
| 3 fF hold capacitors, switches of about 2.8 kΩ | sampler hold and ron | the sampler schematic and its size notes |
| gm 1.87 uA/V at code 16 (gm × D 0.541 uA/V in the pump bench) | gm_pump gm_unit | the gm_pump schematic's size notes, and `signoff sim signoff/chobrel.toml pump --corner tt` |
| dead zones 62.7 to 64.8 ps narrow and 508.0 to 508.6 ps wide | pfd narrow_zone and wide_zone | `signoff sim signoff/chobrel.toml pfd --corner tt` |
| 15.9 to 19.5 uA, 18.3 uA up at mid range | fll_pump current | `signoff sim signoff/chobrel.toml fll_pump --corner tt` |
| unit mirror currents 10.17 and 10.33 uA | bias, unchanged | `signoff sim signoff/chobrel.toml bias_start --corner tt` |

## Running the loop

Build the project's Python environment once with `make venv`, and then run from the work tree:

```
build/venv/bin/python benches/behavioural/run_loop.py
```

The script makes a run folder under `/tmp/chobrel/behavioural/` (or the one given with `--run-dir`) with a `.spiceinit` that sets one thread, writes `select.spice` and `placement.spice` there, places the first reference edge, runs `loop.sp` for 112 reference cycles with a largest step of 4.76 ps (50 steps a ring period, as in the loop bench), and calls `lock_check.py` on `loop.raw`. It prints the CPU time of every ngspice run. ngspice takes included files from the folder it runs in before the deck's own folder, so the run folder's `select.spice` and `placement.spice` replace the ones kept here. You can also run the deck by hand from any folder that holds a `.spiceinit`:

```
ngspice -b -r loop.raw /path/to/benches/behavioural/loop.sp
```

It then uses the `select.spice` and `placement.spice` of this folder, which are all behavioural and placed for the default 4.76 ps step. A `blocks.spice` in the run folder likewise replaces this one, which is a quick way to try a change to a model.

The reference comes from a pulse source through 200 Ω with 30 ps edges. Band, trim (16), ratio (code 2) and wide (high) are static levels through 1 kΩ, the presets are low, and fired_clear is released halfway to the first reference edge. The filter is preset by `.ic v(vctrl)`. The deck sets the loop bench's options `rshunt=1e10` and `abstol=1e-11`, without which the divider, pfd and fll_pump transistors find no operating point. Each of the 14 nets between blocks that the top level's netlist annotates carries one `{cwire*cscale}` wire load, as it does there, since the transistor ring runs 280 ppm fast without the ones on its outputs. The operating point holds vctrl at the lock voltage and C1's node follows it through R, so the same line presets a transistor filter whose internal node names are unknown. The raw file keeps out_p, out_n, tap, ref, ref_buf, sample, gate, vctrl, div, up, dn and fired.

## Starting 20 ps off lock

The lock point is a rising zero crossing of out_p - out_n at the sampling instant, which is taken as the falling crossing of sample through vdd/2. The timing error e is the nearest rising crossing minus the sampling instant, as in the project's `chobrel.lock`, so a positive e means the ring is late and the loop speeds it up. The run starts with the sample 20 ps ahead of a crossing. The first reference edge is placed by probing, which works for a transistor ring and pulser as well as for the models:

1. Run the deck with a trial reference delay up to 1.5 ns past the first reference edge.
2. Measure the first sampling instant and the nearest rising crossing of out_p - out_n. Nothing in the loop has moved the ring yet, because the pump acts only after the sample.
3. Move the reference delay by the difference between the measured error and 20 ps. The pulser's delay from ref to sample does not change, so the sample moves with the reference.
4. Move the divider's enable by a whole number of ring periods so that the first rising div edge lands within half a ring period of the first ref_buf edge, inside the wide dead zone.
5. Probe again, and stop when the first error is within 0.2 ps of 20 ps and the divided edge is in place.

With the behavioural pulser and sampler at a 4.76 ps step, the measured first error moves by a few tenths of a picosecond from one probe to the next, so the probes repeat up to six times. Two to six probes were needed in the all-behavioural run and step 1, and three in every step with the transistor divider and pfd. The transistor divider gives its first edge about 7 ring periods sooner after its enable than the model, and the first probe of a step with that divider moves the enable later by that much.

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

The all-behavioural run (`run_loop.py` with no block names) gave these results with the fitted models, at the default 4.76 ps step and at 1 ps:

| figure | 4.76 ps | 1 ps |
|---|---|---|
| first error | 19.81 ps | 20.00 ps |
| final error | -9.25 ps | -9.01 ps |
| settle_time_ns | 266.7 (80 reference cycles) | 283.3 (85 reference cycles) |
| cycles_after_settling | 31 | 26 |
| locked_cycles | 111 of 111, 14 ring cycles each | 111 of 111 |
| model bandwidth and phase margin | 8.00 MHz and 58.7° with td = 0.695 ns | 8.00 MHz and 58.7° with td = 0.693 ns |
| step_error_pct | 3.96 | 3.31 |
| fitted_gain_ratio | 0.875 (7.02 MHz) | 0.885 (7.10 MHz) |
| kpd_v_per_rad, gate_periods | 1.135 and 4.000 | 1.140 and 4.000 |
| helper pulses, fired | none | none |

The final error is the sampler's tracking lag, so the ring's crossing settles 9 ps ahead of the 50 % point of sample. The fitted gain ratio lies below the 0.98 of the small-signal product because the first error is 29 ps (0.76 rad) from that lock point, where the ring's difference has flattened to 76 % of its slope times the phase. At 4.76 ps the measured errors scatter by 0.25 ps rms in their second difference, against under 0.01 ps at 1 ps, which moves the settling time by a few reference cycles, so take the settling time of the 1 ps run. From step 2 on, the transistor divider and pfd hold the time step short around every sample, and the scatter falls below 0.01 ps at 4.76 ps as well.

## Swapping blocks for transistors

`select.spice` defines one wrapper `NAME_selected` for each block, which `loop.sp` instantiates. Each wrapper holds either `NAME_behavioural` or the transistor cell `NAME`. When any block is transistors, the file also includes the kit's TT models, sets `.temp 25` and includes the block's netlist from `build/netlist/` (for vco also ring_control and ring_stage), and `run_loop.py` adds the OSDI line to the run folder's `.spiceinit`.

To run a step, build the netlists of the blocks you swap and name them all:

```
make build/netlist/loop_filter.spice build/netlist/gm_pump.spice
build/venv/bin/python benches/behavioural/run_loop.py loop_filter gm_pump
```

The run folder is named after the blocks. The pfd instantiates the kit's flip-flop `DFFASRHQNx1_ASAP7_75t_L`, so `choose_blocks.py` copies every kit cell that a chosen netlist uses from the kit's extracted cell netlist into `select.spice`, with each M device turned into an N instance without W. For a transistor vco, also build `build/netlist/vco.spice`, `ring_control.spice` and `ring_stage.spice`. The defaults `--band 19` and `--vlock 0.367` are the ring's band and lock voltage at tt from the loop bench, which runs at the same 4.76 ps step. The transistor ring's frequency moves with the time step (640 ppm faster at 4 ps, where its lock voltage is 0.365 V), so give `--vlock` for the step you run at. Each probe prints the ring's offset from 14 times the reference over the 2 ns before the reference starts, and the accepted probe warns when it exceeds 100 ppm. A transistor ring needs about 9.5 ns to settle after its enable at 50 ps, so pass `--start 9.5e-9` with it. `--all` swaps every block. To write `select.spice` here instead, for a hand run, use `choose_blocks.py` with the same block names, and run it with no names to restore the all-behavioural file before you commit.

Each step keeps the blocks of the steps before it. The order takes the blocks outside the locked path first and then adds the ones that set the loop gain one at a time, so that a change in fitted_gain_ratio points at one block:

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

You can check the swap path without transistors, with stand-in netlists that carry the transistor cells' names and wrap the behavioural models:

```
build/venv/bin/python benches/behavioural/choose_blocks.py --stand-ins /tmp/chobrel/behavioural/stand_ins
build/venv/bin/python benches/behavioural/run_loop.py --all --netlists /tmp/chobrel/behavioural/stand_ins
```

This includes the kit models, loads the OSDI library and every netlist, and reproduced the all-behavioural figures exactly, with the first-cut models and again with the fitted ones. The real sequence on the transistor cells at tt, with a table of its steps, is in the guide *Loop bring-up on behavioural blocks*.

## Run time

The all-behavioural loop takes 33 s of CPU for 377 ns at the 4.76 ps step, 86 ms per simulated nanosecond, and 121 s at a 1 ps step. Nearly all of that time goes into evaluating the B-sources, at about 1 us each per iteration. With transistor blocks the CPU time grows with their devices, from 2 minutes at step 1 to 13 to 14 minutes at steps 4 to 6, and the whole transistor loop takes 23.8 minutes at a 4 ps step, like the loop bench's 22.2 minutes at 4.76 ps.
