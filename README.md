# Chobrel

Chobrel is an integer-N sub-sampling PLL for the write and strobe clocks of a DRAM PHY on ASAP7. It multiplies a 300 MHz reference by 12 to 16 into 3.6 to 4.8 GHz, from one 0.7 V supply (0.665 to 0.735 V) between -40 and 125 °C. The reference samples the ring oscillator's differential output directly, so no divider sits in the locked path, and the detector's gain is the ring's slew at the sampling instant. A TSPC divider and a PFD with a two-level dead zone form a frequency-locked helper that pulls the ring in and then stays silent. This is a pre-layout design on the kit's predictive models, with ideal resistors and capacitors.

```
            +-----------+  sample  +---------+ hold_p/n +---------+
 ref ------>| ref_pulser|--------->| sampler |--------->| gm_pump |--+
            |           |--gate (4 ring periods)------->|  trim   |  |
            +-----------+                ^ out_p/out_n  +---------+  |
                  | ref_buf              |                           v
                  |              +-------+-------+   vctrl   +-------------+
                  |              |      vco      |<----------| loop_filter |<--+
                  |              | ring_control  |           |  + presets  |   |
                  |              | 4 x ring_stage|           +-------------+   |
                  |              +---------------+                             |
                  |            tap |    tap |   | out_p/out_n                  |
                  v                v        v   v                              |
               +-----+   div   +---------+ +-----------+ +------------+        |
               | pfd |<--------| divider | | prescaler | | out_buffer |--> clk_out (50 fF)
               +-----+         +---------+ +-----------+ +------------+        |
          up/dn |  fired            count_clk                                  |
                v                                                              |
            +----------+                                                       |
            | fll_pump |-------------------------------------------------------+
            +----------+
   bias: bias_n, bias_p to every block, bias_ring to ring_control
```

## Results

Each figure below names the bench that made it, run as `signoff sim signoff/chobrel.toml BENCH --corner CORNER`, and says whether it comes from the schematic netlists with wire loads or from the phase-domain model. Model figures take their parameters from the same bench's schematic runs at that corner. A cell reads "not run" where this tree has no run at that corner, and "stopped" where the bench ran and ended without the figure. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 % and +10 %) and ff (0.735 V, -40 °C, passives -20 % and -10 %). The last whole sign-off, `.ci/run` on a clean clone of 5d8a939 with an empty HOME, ended SIGNOFF OPEN with exit code 0. Of 91 spec items 89 passed, and the two hold-droop rows failed as the pending list holds. Three of the four faults were caught; the floorplan fault, which is on the pending list, was not. The run took 62.8 minutes of wall time on 8 cores and 299.4 CPU minutes (`/usr/bin/time -v`), with one loop bench run beside it for its first 18 minutes. Only a last line of SIGNOFF PASS is a sign-off.


### Oscillator, schematic, `osc` bench

The ring is the split-starving oscillator. Each starving device of `ring_stage` is split into 455 fixed fins on `fix_n` and `fix_p` and 65 tuning fins on `tune_n` and `tune_p`, with a series enable in each path. `ring_control` drives the fixed lines from a 100 uA fixed chain through line diodes with 20 pF each. The chain is filtered by 500 kOhm and 20 pF on the gate of a small mirror, and the filter is bypassed while `settle` is high during the cold bias step. A tuning chain that only vctrl moves drives the tuning lines. The fixed chain takes its current from `bias_ring`, the output of a ring core of long devices in the bias block.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| band 0 at the bottom of the control range (`f_low_ghz`) | at most 3.6 GHz | 2.525 GHz | 2.269 GHz | 2.884 GHz |
| band 31 at the top of the control range (`f_high_ghz`) | at least 4.8 GHz | 5.937 GHz | 5.461 GHz | 6.367 GHz |
| least overlap of neighbouring bands (`overlap_min_pct`) | at least 30 % | 69.7 % | 42.9 % | 82.2 % |
| lock voltage after the search over N = 12 to 16, share of the control range | 10 to 90 % | 43.0 to 55.4 % | 41.7 to 63.8 % | 44.9 to 49.2 % |
| Kvco at the lock voltages | | 1.54 to 1.99 GHz/V | 0.95 to 1.16 GHz/V | 2.01 to 2.61 GHz/V |
| move of the fixed lines between `settle` high and low (`settle_line_shift_uv`) | at most 50 uV | 17.5 uV | 45.5 uV | 9.4 uV |
| move of the ring's frequency between `settle` high and low (`settle_ring_shift_pct`) | at most 0.1 % | 0.012 % | 0.017 % | 0.010 % |
| drift at fixed codes over 20 °C (`drift_ppm_per_c`) | 300 ppm/°C budget | +1337 ppm/°C | +730 ppm/°C | +1397 ppm/°C |
| CPU of the bench, whole sign-off of 5d8a939 | 5 min budget | 7.94 min | 7.56 min | 11.43 min |

Each column comes from `signoff sim signoff/chobrel.toml osc --corner CORNER` on the tree of 89fc6e6. The settle rows compare operating points of the loaded ring in band 16 at vdd/2. With fast transistors at 125 °C and 0.665 V the settle runs alone give 27.6 uV and 0.0124 %, and the drift run stops there (Drift run stops at the fast-hot crossing). The drift comes from the ring core's PTAT current, and a larger CTAT share in `ring_control` loses the band margin at ff, so the drift stands in the pending list as `ring_drift` (Drift at fixed codes from the ring core). At tt the bias and `ring_control` draw 0.514 mW together (operating point with vctrl at vdd/2, tree of 89fc6e6). The bench is over its 5 CPU minutes at tt and ff, most at ff, where the kit needs a 3 ps step below 0 °C.

![Tuning curves of the first ring at tt](doc/plots/tuning_tt.png)

The plot shows the first ring. It was drawn by `python -m chobrel.plot_tuning` from the osc bench's run at tt on the tree of b1fbaf1 and has not been redrawn for the split-starving ring. `make osc-tt` runs the bench at tt and draws the plot again.

### Loop gain, `gain` bench

| Figure | From | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| bandwidth after trim, N = 12 to 16, each gain count at its worst by one (`bw_mhz`) | model | 5.6 to 10.4 MHz | 6.56 to 7.27 MHz | 6.85 to 8.10 MHz | 6.97 to 7.07 MHz |
| least phase margin after trim (`pm_deg`) | model | at least 50° | 58.52° | 57.83° | 56.55° |
| cold start to lock, band search included (`lock_time_us`), slowest of 16 start offsets | model | at most 10 us | 8.41 to 8.73 us | 8.63 to 9.05 us | 8.41 to 8.84 us |
| Kvco at the lock voltages of N = 12 to 16 | schematic | | 1.54 to 1.99 GHz/V | 0.95 to 1.15 GHz/V | 1.97 to 2.61 GHz/V |
| ring's poles from a 10 mV vctrl step at the lock voltage of N = 14 (`tau1_ns`, `tau2_ns`) | schematic | | 0.009 and 0.022 ns | 0.005 and 0.039 ns | 0.003 and 0.026 ns |
| Kpd at the ring's crossing | schematic | | 1.063 V/rad | 1.055 V/rad | 1.047 V/rad |
| null of Q(e) and its slope there | schematic | | -11.3 ps, 0.0462 fC/ps | -15.6 ps, 0.0413 fC/ps | -7.3 ps, 0.0606 fC/ps |
| td, the gate's centre after the sample | schematic | | 0.681 ns | 0.684 ns | 0.672 ns |
| CPU of the bench | | 4 min plan | 7.75 min | 9.44 min | 10.84 min |

Every column comes from the whole sign-off of 5d8a939 (`.ci/run` on a clean clone). The pull-in now hands over to capture after three quiet windows of the helper (the reset value of `CONTROL.quiet`). With two, one of 16 start offsets of N = 16 at ss crossed the narrow zone at about 2.7 ps a cycle, slipped past the wide zone in capture and restarted, so the cold start took 15.12 us there in the whole sign-off of 204c23c (Cold start at ss and N = 16 restarts on the split-starving ring). The model carries the ring's two poles in G(s) and in its step. They are fitted to the ring's excess phase after the step against a run with vctrl held, as described in The locked loop run. The split-starving ring's poles lie below 40 ps, against 0.16 and 0.9 to 1.3 ns for the first ring. The charge run and the ring step start with the fixed lines held where a long run leaves them, as the loop bench below describes. The bench takes more than twice its planned 4 CPU minutes.

### Phase noise, model estimate, `noise` bench

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| random jitter from 10 kHz to 150 MHz, worst ratio (`rj_ps`) | at most 4 ps | 3.31 ps (N = 12) | 2.43 ps (N = 13) | 3.70 ps (N = 14) |
| share of the fixed-line drivers (`line_drivers_ps`) | | 3.14 ps | 2.25 ps | 3.53 ps |
| share of the fixed lines' filter resistor (`line_filter_ps`) | | 0.50 ps | 0.29 ps | 0.69 ps |
| share of the tuning chain (`tuning_chain_ps`) | | 0.32 ps | 0.28 ps | 0.31 ps |
| share of the bias block and the fixed chain (`bias_ps`, `fixed_chain_ps`) | | 0.09 ps, 0.02 ps | 0.05 ps, 0.01 ps | 0.11 ps, 0.03 ps |
| share of the ring itself (`ring_ps`) | | 0.72 ps | 0.76 ps | 0.67 ps |
| share of the loop filter resistor (`resistor_ps`) | | 0.40 ps | 0.32 ps | 0.41 ps |
| Kvco at N = 14, measured directly, and the lines' weighted gain from vctrl | | 1.875 GHz/V, 0.992 | 1.097 GHz/V, 0.993 | 2.479 GHz/V, 0.999 |
| CPU of the bench, whole sign-off of 5d8a939 | 4 min budget | 6.17 min | 7.23 min | 12.74 min |

The tt and ss columns come from `signoff sim signoff/chobrel.toml noise --corner tt` and `--corner ss` on the tree of 5f15bb3, and the ff column from `--corner ff` on the tree of 4d3494f. The tt and ss runs start the charge run with the fixed lines held where a long run leaves them, and the ff run places its edges where they walk off their levels instead. The jitter row is met at every corner. ngspice has no periodic noise analysis and its devices are silent in transient. The bench therefore estimates phase noise from the ring's impulse sensitivity (charge kicks in a schematic transient started from the operating point) and from `.noise` of the schematic at the cycle's bias points, with BSIM-CMG's default noise parameters because the kit's cards set none. The model then carries each source through the loop.

The control path reaches the ring through four lines, `fix_n`, `fix_p`, `tune_n` and `tune_p`. Short ring runs measure each line's own frequency slope with the line held by a source at its level and 5 mV either side, and Kvco with vctrl stepped by 10 mV and the lines free. A noiseless source sums the four line voltages, each weighted by its slope over Kvco, and `.noise` of that sum with vctrl as input gives the control noise referred to vctrl. The lines' shared sources are therefore counted once, with their correlation, and each device's share comes from the same sweep. The weighted sum's gain from vctrl must be 1 within 5 %, which checks the slopes against Kvco. The fixed lines do not move with vctrl, so the tuning lines give all of it. The devices are grouped as the bias block, the fixed chain ahead of the filter, the filter resistor, the fixed-line drivers (the filtered mirror N10, the diodes N11 and N13 and the copy N12) and the tuning chain, and each group is a source of its own in the model.

The fixed-line drivers set the jitter at every corner, against 0.5 ps that the plan gives all of bias and `ring_control`, and the totals stay above the plan's 1.2 ps target (Fixed-line diodes set the control-path noise). Their pole lies near 10 MHz, and a lower one needs capacitors of nanofarads, which could not charge within the bias step. This stands in the pending list as `fixed_line_noise`. The bench is over its 4 CPU minutes at every corner.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The plot was drawn by `python -m chobrel.plot_noise` from the noise bench's run at tt in the whole sign-off of 5d8a939, and `doc/plots/phase_noise_ff.png` from its run at ff, the corner with the most jitter. The fixed-line drivers lie just under the total.

### Locked loop, schematic, `loop` bench

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| form of the run | | two-run form (the whole deck projects 32.0 CPU min for its 138 cycles) | two-run form (32.5 CPU min for 141 cycles) | two-run form (42.5 CPU min for 123 cycles) |
| reference cycles of the settling run (`settling_cycles`) | | 107 | 102 | 102 |
| locked reference cycles at the end of the run (`locked_cycles`) | at least 20 | 106 (settling run); 10 of 10 transistor cycles with the right count and a correction of the right sign | 101; 10 of 10 | 101; 10 of 10 |
| larger reference spur on clk_out, over 16 settled periods (`spur_dbc`) | at most -32 dBc | -55.1 dBc (settling run, since the transistor run holds no settled period) | -57.4 dBc (settling run) | -71.9 dBc (settling run) |
| supply power of all analog blocks (`power_mw`) | at most 20 mW (tt) | 3.52 mW (transistor run) | 2.82 mW | 4.69 mW |
| model against schematic on the 20 ps step (`step_error_pct`) | at most 20 % | 6.05 % (settling run) | 7.32 % | 7.81 % |
| ring's poles fitted by the run | | 0.018 and 0.018 ns | 0.007 and 0.030 ns | 0.000 and 0.024 ns |
| CPU of the corner, counted from device evaluations / measured | at most 30 min | 20.6 / 21.2 min | 21.5 / 21.6 min | 27.9 / 28.5 min |

The loop bench runs the whole transistor loop at N = 14, started in lock with a 20 ps phase error, as described in The locked loop run in `doc/`. Every column comes from the whole sign-off of 5d8a939. The 20 ps step overshoots by about a fifth and returns with the filter's R C1, some 35 reference cycles, so the bench sizes its runs from the model's settling at the corner: the whole deck for 20 + 24 cycles after the model settles, and the settling run of the two-run form for 20 + 4, since its behavioural ring follows the model within a cycle or two (Loop at tt settles too late for its run). The whole deck then projects over 30 CPU minutes at every corner, and the bench takes the specification's two-run form: a settling run on a behavioural oscillator and dividers fitted to their transistor runs at the corner, and ten reference cycles on transistors alone, started in lock. In the whole sign-off of 204c23c the whole deck at tt, run for 112 cycles, settled only 17 cycles before its end and gave no figure, and ff projected over its 30 minutes (Loop bench over its CPU guard at ff on the split-starving ring). The two-run form's projection now takes its runs' measured rate, and the bench holds each corner's own count to 30 minutes at its end.

When the stage enable rises, it kicks `fix_n` by about +0.2 mV and `fix_p` by about -0.23 mV, and the lines take some 50 ns to return. The ring's period drifted over that time, so the charge run's edges walked off their levels and the whole deck saw a slow frequency step inside its phase step, which it read as model disagreement (Charge run walking off its levels after the ring's enable). The charge and loop decks and the loop bench's ring step therefore hold the fixed lines by `.ic` where a long run leaves them, at their running value less the enable's kick, which `chobrel.charge.settled_lines` measures. The kick itself stays open as `enable_line_kick`.

![Lock transient at tt](doc/plots/lock_tt.png)

The plot was drawn by `python -m chobrel.plot_lock` from the loop bench's run at tt in the whole sign-off of 5d8a939: the settling run of the two-run form, on transistors with a behavioural ring and dividers, beside the model from the same first error. `make loop-tt` runs the bench at tt and draws the plot again.

### Control logic, `logic` bench

The logic bench runs `chobrel_ctrl` in Icarus under cocotb, closed around the plant, which carries the tt, ss and ff block figures itself, so the bench has no corner.

| Figure | Limit | Result |
|---|---|---|
| cases | | 17 |
| failures outside the listed misses (`failures`) | 0 | 0 |
| listed misses (dead sampler, lock still asserted) | | 3 |
| unknown outputs after reset (`reset_unknown_outputs`) | 0 | 0 |
| CPU of the bench | | 0.47 min |

These figures come from `signoff sim signoff/chobrel.toml logic` on the tree of 6cd84a6, with the three-window hand-over. The search-comparison fault, applied to a copy, gives 11 failures. With the sampler's gain at zero the plant still locks in 13 of 18 runs of `python -m chobrel.logic sweep` (tree of 6cd84a6, three-window hand-over), so lock detection cannot yet tell a dead sampler (Lock asserted with a dead sampler).

### Logic layout, `flow` bench

The flow bench runs `chobrel_ctrl` through the stock OpenROAD flow of the ASAP7 platform (`flow/`, Logic flow in `doc/`), then times the routed block at the slow and at the fast Liberty, one corner at a time, with a 5 % derate. The flow's `make lvs` fails as installed, so it is left out and the routed logic has no LVS.

| Figure | Limit | Result |
|---|---|---|
| worst setup slack (`setup_slack_ns`), slow Liberty | at least 0 | 0.032 ns |
| worst hold slack (`hold_slack_ns`), fast Liberty | at least 0 | 0.030 ns |
| violations of the router's checker (`route_violations`) | 0 | 0 |
| standard cells | | 4321 |
| cell area | | 527.78 um2 |
| CPU of the bench | | 11.18 min |

These layout figures come from `signoff sim signoff/chobrel.toml flow` on the tree of commit c94398b, which has the `settle` output. The gated counter on the 0.45 ns `count_clk` had to count in 4-bit digits to meet setup at the slow corner (Gated counter too slow for count_clk). The bench takes more than twice the plan's 5 CPU minutes, because the detailed router needs about 3 CPU minutes a pass over the flip-flops with asynchronous reset and their tie cells (Flow bench over its CPU budget).

### Bring-up library, `make bringup`

The bring-up library in C (`bringup/`, Bring-up library in `doc/`) programs the ratio, runs the start sequence, reads the lock status and handles a failed band search, a loss of lock and a missing reference, over a pair of bus functions that you supply. `make bringup` builds it with g++, runs its C smoke test against a scripted register block, and runs its cocotb testcases, in which the library's register accesses drive the APB port of `chobrel_ctrl` in Icarus and the plant closes the loop at tt. All 11 testcases passed in 0.67 CPU minutes on the tree of commit eab65ec: a reference lost mid-run, temperature ramps that the control range absorbs and steeper ones that exhaust it, each from the lowest and the highest landing in both directions, a failed search with and without a retry, and bad arguments, which change no register. The ramps are sized from the first ring's drift in the osc bench and the worst landings of the whole sign-off of 5c56288 (R5 in the review table), and have not been resized for the split-starving ring's drift.

### Output buffer under mismatch, schematic, `buffer` bench

The buffer bench runs `out_buffer` on the loaded ring, in the band nearest 4.2 GHz at the mid preset, with its 50 fF strobe load, once with no mismatch and then with ten fixed seeds that draw `delvtrand` for every device with the plan's sigma (32 mV for one fin at 20 nm). The duty-cycle row is the specification's stretch row and gates nothing.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| worst seed's distance from 50 % (`duty_error_pct`) | 2 points | 1.26 points (seed 9) | 1.60 points (seed 4) | 1.29 points (seed 7) |
| duty cycle with no mismatch | | 50.42 % | 50.08 % | 50.57 % |
| band, and the ring with no mismatch | | band 21, 4.180 GHz | band 24, 4.183 GHz | band 17, 4.230 GHz |
| ring frequency over the seeds in that band | | 3.96 to 4.51 GHz | 4.07 to 4.36 GHz | 3.91 to 4.70 GHz |

The tt column comes from `signoff sim signoff/chobrel.toml buffer --corner tt` and the ss and ff columns from `--corner ss,ff`, on the tree of ef5b820 with the first-cut buffer. With the split-starving ring the stretch row is met at every corner. The same buffer missed it on the first ring (Buffer duty cycle under mismatch).

### Oscillator range under mismatch, schematic, `mismatch` bench

The mismatch bench runs the loaded ring of the buffer bench under the same ten fixed seeds, with `delvtrand` drawn for every device, at both ends of the band plan and at fixed codes. The bias and `vco` keep all their nodes free, so that each seed sets its own currents.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| band 0 at the bottom of the control range, fastest seed (`range_low_mismatch`) | at most 3.6 GHz | 2.746 GHz | 2.376 GHz | 3.238 GHz |
| band 31 at the top of the control range, slowest seed (`range_high_mismatch`) | at least 4.8 GHz | 5.686 GHz | 5.351 GHz | 5.957 GHz |
| ring's sigma over the seeds in band 16 at vdd/2 (`sigma_pct`) | 3 % plan target | 4.82 % | 2.47 % | 6.74 % |

Every column comes from the whole sign-off of 5d8a939; the tt and ff columns repeat `signoff sim signoff/chobrel.toml mismatch --corner tt` and `--corner ff` on the tree of ef5b820. The bench took 5.98, 5.31 and 6.04 CPU minutes, over the plan's 4 a corner, which stands in the pending list as `mismatch_cpu`. Both range rows are met at every corner, so each seed still covers 3.6 to 4.8 GHz between band 0 and band 31. In band 16 at vdd/2 the ring runs at 3.700 GHz with no mismatch and at 3.506 to 3.997 GHz over the seeds at tt, and at 4.148 GHz and 3.832 to 4.613 GHz at ff. The first ring spread from 2.98 to 5.92 GHz at tt (Ring frequency under mismatch). The sigma is above the plan's 3 % at tt and ff, because the seeds follow the offsets of the fixed lines' diodes (Ring spread under mismatch above its 3 % target). Band overlap and the trim under mismatch were not run.

### Capture sweep, schematic, `make capture-tt`

The short transistor run of the pfd, helper pump, sampler, pump, filter and oscillator starts capture at the narrow zone less 20 ps on either side, with the lock point at three places over one ring period, at tt and N = 14. No qualified helper pulse followed capture in any run, and the divided edge came no further than 110.5 ps from its reference against a 508 ps wide zone. The run took 23.2 CPU minutes and stays outside CI. The capture sweep in `doc/` gives each run.

### Wire loads and crossings, schematic and model

No analog block has a layout yet, so the layout risk is judged with every wire load doubled. `make -j 3 wire-loads` runs the osc, gain and noise benches at every corner and the loop bench at tt with `cwire` at 0.15 fF and at 0.3 fF, and writes Doubled wire loads in `doc/`. The figures below come from its run on a clean clone of 59307de (`make -j 3 wire-loads JOBS=2`, beside `make crossings`, about 45 minutes of wall time); each bench's CPU minutes are in that document.

| Figure with doubled loads | Bench | tt | ss | ff |
|---|---|---|---|---|
| band 31 at the high end of the control range, schematic | `osc` | 5.890 GHz (-0.78 %) | 5.409 GHz (-0.96 %) | 6.329 GHz (-0.60 %) |
| least band overlap, schematic | `osc` | 70.1 % | 43.5 % | 82.3 % |
| lock voltage, share of the control range, schematic | `osc` | 45.1 to 57.4 % | 47.7 to 71.8 % | 46.7 to 54.9 % |
| bandwidth, model | `gain` | 7.28 to 8.07 MHz | 6.85 to 8.71 MHz | 7.16 to 7.28 MHz |
| least phase margin, model | `gain` | 58.7° | 57.2° | 56.8° |
| random jitter, model estimate | `noise` | 3.32 ps | 2.55 ps | 3.64 ps |
| locked cycles, spur and power, schematic | `loop` | 104, -53.3 dBc, 3.55 mW | | |
| phase-step response against the model, schematic | `loop` | 5.6 % | | |

Every row that holds with nominal loads holds with doubled loads, the loop's agreement with the model at tt included (30.4 % on the first ring's study of 9fea9cf, now 5.6 %). Doubled loads move band 31's top by less than 1 %, while an extracted ring runs at 0.45 to 0.8 of its schematic, so band 31's 12.7 % margin at ss is too small for a layout. That margin stays on the pending list.

The corners are closed. `make crossings` runs every block bench once at the crossings of the specification's ranges: ss at -40 °C, ff at 125 °C and 0.665 V, ss with passives at -20 % and -10 %, and ff with passives at +20 % and +10 %. It writes Block benches at the crossing corners in `doc/`. On a clean clone of 59307de (`make crossings JOBS=2`, beside the wire-load study) 47 of its 52 bench runs met every row that binds them. `vco_bands` with ss transistors and low passives tuned band 0 by 5.13 % and band 31 by 4.72 % against 6 %, the pump's trim code 1 with fast transistors at 125 °C and 0.665 V was 4.18 % off against 4 %, and the hold droop missed at both hot crossings, as before. `bias_start` with ss transistors at -40 °C found no operating point, where the first ring's bias settled in 7.9 ns, so the target ended with an error after writing its report. Two cases are kept as rows of every sign-off (`vco_start_slow_cold`, `hold_droop_fast_hot`). The crossings' findings stand in the pending list with their figures, and the review table gives each finding as W1 to W3 and X1 to X6. The model's cold start at the crossings comes from the gain bench, which `make crossings` does not run, and was not rerun on the split-starving ring.

### Blocks, schematic, block benches

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| band 0 at the low end of the control range | `vco_bands` | 2.523 GHz | 2.267 GHz | 2.880 GHz |
| band 31 at the high end of the control range | `vco_bands` | 5.940 GHz | 5.465 GHz | 6.356 GHz |
| tuning of band 0 and band 31 over the control range | `vco_bands` | 12.7 %, 11.6 % | 7.4 %, 6.7 % | 17.4 %, 16.3 % |
| ring start from disabled, bias and filter bypass included, to 1 % of the final period | `vco_start` | 173.2 ns | 208.2 ns | 109.1 ns |
| bias unit current and settling | `bias_start` | 10.2 uA, 5.4 ns | 9.3 uA, 7.2 ns | 10.9 uA, 3.5 ns |
| sampling pulse width | `pulser` | 38 ps | 52 ps | 30 ps |
| pump gate in ring periods | `pulser` | 3.95 to 3.97 | 3.93 to 3.96 | 3.96 to 3.97 |
| pump gm at trim 16 | `pump_dc` | 1.870 uA/V | 1.511 uA/V | 2.385 uA/V |
| pump offset current | `pump_dc` | 15.8 nA | 17.9 nA | 21.7 nA |
| held difference droop over a reference period | `pump` | 0.20 mV | 6.00 mV (misses 1 mV) | 0.67 mV |
| filter R, C1, C2 fitted from .ac | `filter` | 6.40 kOhm, 18.6 pF, 1.44 pF | 7.68 kOhm, 20.5 pF, 1.58 pF | 5.12 kOhm, 16.7 pF, 1.30 pF |
| pfd narrow and wide dead zones (up side) | `pfd` | 63 ps, 509 ps | 88 ps, 695 ps | 44 ps, 357 ps |
| fll_pump current, up and down at mid-rail | `fll_pump` | 18.3 uA, 19.3 uA | 16.4 uA, 18.6 uA | 19.2 uA, 19.7 uA |
| divider ratio at code 2, 5.76 GHz clock | `divider` | 14 | 14 | 14 |
| out_buffer duty error on 50 fF, at 4.2 and 4.8 GHz | `out_buffer` | 0.47, 0.54 points | 0.11 points | 0.53 points |

The loop filter's ladder end switches were changed later for the crossings. Its own runs give a preset step of -0.04 to +0.66 % at tt, ss and ff (`signoff sim signoff/chobrel.toml filter` at each corner). The ring rows come from `signoff sim signoff/chobrel.toml vco_bands` at each corner on the tree of 89fc6e6 and from `signoff sim signoff/chobrel.toml vco_start` at each corner on the cells of 7395e8c, which are those of the split-starving ring. The other figures were made by `signoff sim` runs of the block benches before the helper pump's idle path, the pump's mirror-loaded dump follower and the new `fll_kick` and `pump_zero_charge` rows went in. The whole sign-off of 987397c reran every block bench and met every block row except the hold droop at ss (6.00 mV), with the pump's offset at most 21.7 nA and its zero-input charge at most 0.022 fC.

## Tools

The project needs the machine's ngspice 45 with the ASAP7 kit under `PDK_ROOT` (BSIM-CMG through OSDI), xschem, Icarus Verilog 13, Yosys with its built-in `read_slang`, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, g++, GNU make, Python 3.11 and the sign-off command `signoff`. The Python packages, cocotb among them, are listed in `requirements.txt` and installed into `build/venv`. `signoff run signoff/chobrel.toml` judges the project's benches against the specification's locked limits. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` that something failed outside it.

## Set-up and commands

On a fresh machine, run the main job, the typical-corner loop run and its lock-transient plot:

```
make loop-tt
```

Run every test, as CI does (netlists, Python tests, the pending list, the bring-up library's testcases and the whole sign-off):

```
make test
```

Both commands build the netlists and a Python environment in `build/` first. `.ci/run` installs what the machine lacks and calls `make test`. The other targets run one part at a time.

| Target | What it runs |
|---|---|
| `make netlists` | the leaf netlists with their wire loads, and the SPICE levels |
| `make pytest` | the Python tests |
| `make signoff` | the whole sign-off, one job a core |
| `make pending` | prints the pending list |
| `make loop-tt` | the loop bench at tt and the plot `doc/plots/lock_tt.png` |
| `make loop-ff-whole` | the whole transistor deck at ff, outside CI, where the bench would take the two-run form |
| `make osc-tt` | the osc bench at tt and the tuning curves of the bands in `doc/plots/tuning_tt.png` |
| `make logic` | the logic bench, its cocotb cases around the plant and the reset test |
| `make rtl-lint` | synthesises `chobrel_ctrl` with Yosys and checks the result |
| `make capture-tt` | the capture sweep of the schematic at tt, outside CI |
| `make -j 3 wire-loads` | the osc, gain and noise benches at every corner and the loop bench at tt with nominal and doubled wire loads, outside CI, and `doc/wire_loads.rst` with its plot |
| `make crossings` | every block bench at the four crossing corners, outside CI, and `doc/crossings.rst` |
| `make schematic-png` | the ring stage's schematic as `doc/plots/ring_stage.png` |
| `make library` | the bring-up library `build/bringup/libchobrel_bringup.so` |
| `make bringup` | the library's C smoke test and its cocotb testcases around the plant |
| `make flow` | the flow bench, the logic through the OpenROAD flow and its timing |
| `make logic-layout-png` | the routed logic of the last flow run as `doc/plots/logic_layout.png` |
| `make block-diagram` | the datasheet's block diagram `doc/plots/block_diagram.png` |
| `make datasheet RUN="whole sign-off of COMMIT"` | the datasheet's results table `doc/datasheet_table.rst` from that run's `build/signoff/chobrel/spec/values.csv` |

To work on one bench, you can run it alone at one corner, for example `signoff sim signoff/chobrel.toml gain --corner ss`. Each run empties `build/signoff/chobrel.sim.BENCH` first.

## How the design is built

Each leaf is an xschem schematic in `cells/`, drawn as a circuit with its stacks between the rails and its pins on the edges, and with the reason for each size beside the device. `vco` and the top level `chobrel_pll` are hand-written SPICE in `spice/`. `make netlists` netlists every leaf with xschem and adds one `{cwire*cscale}` capacitor to vss on every internal net (`tools/wireload.py`). Resistors and capacitors are written `{value*rscale}` and `{value*cscale}`, so the corners carry the passives' spread. Junction capacitance comes from the BSIM-CMG geometry of each device.

| path | contents |
|---|---|
| `cells/` | the twelve leaf schematics |
| `spice/` | `vco` and `chobrel_pll` |
| `rtl/` | the control logic `chobrel_ctrl` in SystemVerilog |
| `flow/` | the logic's OpenROAD flow settings, SDC and timing script |
| `bringup/` | the bring-up library in C and its header |
| `benches/blocks/` | one short deck for each block, run by `signoff` at every corner |
| `benches/behavioural/` | behavioural blocks and the bring-up loop, outside the IP |
| `chobrel/` | the measurement code, the phase-domain model, the osc, gain, noise, loop, buffer, logic and flow benches, and the runner of the library's testcases |
| `tests/` | the Python tests, the logic's cocotb cases and reset test, the fault patches and the test inputs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table, the guides, design failure notes and plots |

## Bring-up

The loop was first closed on behavioural blocks in `benches/behavioural/`, which stay outside the IP, and the blocks were then exchanged for their transistors one at a time. The document Loop bring-up on behavioural blocks in `doc/` records each step, and every step locked at tt.

## Design notes

The datasheet in `doc/` is the IP's user guide: pins, registers, the start sequence, the bring-up library and the electrical characteristics from the last whole sign-off. The Design review in `doc/` holds the review of the plan and of the first transistor loop, and the faults found later, each with the test or run that covers it. Control logic and registers in `doc/` describes the sequencer and its registers. Each design failure met on the way has a short note in `doc/failures/`, with its cause and fix.
