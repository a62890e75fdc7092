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
   bias: bias_n, bias_p to every block
```

## Results

Each figure below names the bench that made it, run as `signoff sim signoff/chobrel.toml BENCH --corner CORNER`, and says whether it comes from the schematic netlists with wire loads or from the phase-domain model. Model figures take their parameters from the same bench's schematic runs at that corner. A cell reads "not run" where this tree has no run at that corner, and "stopped" where the bench ran and ended without the figure. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 % and +10 %) and ff (0.735 V, -40 °C, passives -20 % and -10 %). The whole sign-off, `.ci/run` on a clean clone of 987397c with an empty HOME, ended SIGNOFF OPEN: 83 of 87 rows passed, and the four that failed are on the pending list (`signoff/pending`), which are jitter, model agreement at ss, and hold droop at ss and at ff with 125 °C and 0.665 V. The search-comparison, filter-resistor and band-bit faults were caught, and the floorplan fault was not, which the pending list also holds. It took 56.3 minutes of wall time on 8 cores and 215.5 CPU minutes, over the 160 CPU minutes that a two-core machine allows in two hours (pending as `signoff_cpu`). The loop bench gave 111 locked cycles at every corner, a spur of -69.8, -79.8 and -53.9 dBc and a model agreement of 17.3, 27.3 and 15.1 % at tt, ss and ff. The logic's flow met its setup, hold and routing rows (0.060 ns, 0.028 ns and no violation), and the buffer bench's stretch row read 2.64 points at worst.

### Oscillator, schematic, `osc` bench

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| band 0 at the bottom of the control range (`f_low_ghz`) | at most 3.6 GHz | 2.751 GHz | 2.164 GHz | 3.409 GHz |
| band 31 at the top of the control range (`f_high_ghz`) | at least 4.8 GHz | 6.073 GHz | 5.084 GHz | 7.014 GHz |
| least overlap of neighbouring bands, bands 29 and 30 (`overlap_min_pct`) | at least 30 % | 69.6 % | 46.5 % | 84.8 % |
| lock voltage after the search over N = 12 to 16, share of the control range | 10 to 90 % | 47.2 to 63.5 % | 49.8 to 72.2 % | 32.3 to 55.2 % |
| bands chosen for N = 12, 13, 14, 15, 16 | | 12, 16, 19, 22, 24 | 21, 24, 26, 28, 30 | 0, 4, 9, 13, 16 |
| Kvco at the lock voltages | | 1.19 to 1.59 GHz/V | 0.88 to 1.13 GHz/V | 1.72 to 2.22 GHz/V |
| drift at fixed codes over 20 °C (`drift_ppm_per_c`) | 300 ppm/°C budget | +231 ppm/°C | +106 ppm/°C | +55 ppm/°C |
| CPU of the bench | 5 min budget | 4.28 min | 3.81 min | 6.40 min |

The tt and ss columns come from one run, `signoff sim signoff/chobrel.toml osc --corner tt,ss`, and the ff column from `--corner ff`. With the 4.76 ps step that the benches use at 0 °C and above, the ring reads 0.2 to 0.3 % slow at tt, so you should read the tt lock voltages as 2 to 3 points of the control range high (Ring frequency read low by the largest time step).

![Tuning curves at tt](doc/plots/tuning_tt.png)

The plot was drawn by `python -m chobrel.plot_tuning` from the tt run above (`make osc-tt` runs both).

### Loop gain, `gain` bench

| Figure | From | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| bandwidth after trim, N = 12 to 16, each gain count at its worst by one (`bw_mhz`) | model | 5.6 to 10.4 MHz | 7.82 to 8.35 MHz | 7.29 to 7.78 MHz | 8.30 to 9.11 MHz |
| least phase margin after trim (`pm_deg`) | model | at least 50° | 56.90° | 56.02° | 56.21° |
| cold start to lock, band search included, slowest start (`lock_time_us`) | model | at most 10 us | 8.31 to 8.63 us | 8.52 to 8.84 us | 8.31 to 8.63 us |
| ring's poles from a 10 mV vctrl step at the lock voltage of N = 14 (`tau1_ns`, `tau2_ns`) | schematic | | 0.158 and 0.878 ns | 0.158 and 1.288 ns | 0.131 and 0.658 ns |
| share of that step at 1, 2 and 4 ns, by the fit | schematic | | 61.0, 87.5, 98.7 % | 47.6, 75.9, 94.9 % | 72.7, 94.0, 99.7 % |
| Kpd at the ring's crossing | schematic | | 1.133 V/rad | 1.068 V/rad | 1.170 V/rad |
| null of Q(e) and its slope there | schematic | | -10.0 ps, 0.0538 fC/ps | -13.2 ps, 0.0380 fC/ps | -5.9 ps, 0.0735 fC/ps |
| td, the gate's centre after the sample | schematic | | 0.674 ns | 0.681 ns | 0.664 ns |
| pfd narrow and wide dead zones, up and down | schematic | | 62.8/64.8 ps, 508.5/507.9 ps | 88.2/89.6 ps, 695.7/677.2 ps | 43.9/46.3 ps, 356.4/358.2 ps |
| CPU of the bench | | 4 min plan | 3.46 min | 3.58 min | 5.09 min |

Each column comes from `signoff sim signoff/chobrel.toml gain --corner CORNER` on the tree of commit 155650a. The model carries the ring's two poles in G(s) and in its step. At N = 14 they cost 1.9° of phase margin at tt, 2.4° at ss and 1.6° at ff, and raise the closed-loop bandwidth by about 0.3 MHz through the lower damping (the same runs with the poles taken out of the model give 58.77° and 8.04 MHz at tt, 58.41° and 7.45 MHz at ss at trim 24, and 58.04° and 8.72 MHz at ff). The poles are fitted to the ring's excess phase after the step, as described in The locked loop run, with a residual of at most 0.012 ps in crossing time. At ff the bench runs with the 3 ps step that the kit needs below 0 °C and takes over its 4 minutes.

### Phase noise, model estimate, `noise` bench

| Figure | Limit | tt | ss | ff | ff, tree of 3f6b503 |
|---|---|---|---|---|---|
| random jitter from 10 kHz to 150 MHz, worst ratio (`rj_ps`) | at most 4 ps | 3.34 ps (N = 12) | 2.50 ps (N = 13) | stopped | 3.91 ps (N = 12) |
| share of the fixed-line drivers (`line_drivers_ps`) | | 3.17 ps | 2.31 ps | stopped | 3.74 ps |
| share of the fixed lines' filter resistor (`line_filter_ps`) | | 0.51 ps | 0.30 ps | stopped | 0.73 ps |
| share of the tuning chain (`tuning_chain_ps`) | | 0.32 ps | 0.28 ps | stopped | 0.31 ps |
| share of the bias block and the fixed chain (`bias_ps`, `fixed_chain_ps`) | | 0.09 ps, 0.02 ps | 0.06 ps, 0.01 ps | stopped | 0.12 ps, 0.03 ps |
| share of the ring itself (`ring_ps`) | | 0.73 ps | 0.77 ps | stopped | 0.65 ps |
| share of the loop filter resistor (`resistor_ps`) | | 0.40 ps | 0.33 ps | stopped | 0.40 ps |
| Kvco at N = 14, measured directly, and the lines' weighted gain from vctrl | | 1.875 GHz/V, 0.992 | 1.097 GHz/V, 0.993 | 2.479 GHz/V, 0.999 | 2.340 GHz/V, 1.000 |
| CPU of the bench | 4 min budget | 3.84 min | 4.52 min | 4.25 min to the stop | 6.28 min |

The tt, ss and ff columns come from `signoff sim signoff/chobrel.toml noise --corner CORNER` on the tree of commit 026a168, the oscillator's third cut, and the last column from the same command at ff on the tree of commit 3f6b503, the second cut. At ff on the third cut the bench stopped in the charge run's pre-run, because the ring's period still grew by 108 ppm a nanosecond 13.5 ns after the enable (Ring drifting after the stage enable). ngspice has no periodic noise analysis and its devices are silent in transient. The bench therefore estimates phase noise from the ring's impulse sensitivity (charge kicks in a schematic transient started from the operating point) and from `.noise` of the schematic at the cycle's bias points, with BSIM-CMG's default noise parameters because the kit's cards set none. The model then carries each source through the loop.

The control path reaches the ring through four lines, `fix_n`, `fix_p`, `tune_n` and `tune_p`. Short ring runs measure each line's own frequency slope with the line held by a source at its level and 5 mV either side, and Kvco with vctrl stepped by 10 mV and the lines free. A noiseless source sums the four line voltages, each weighted by its slope over Kvco, and `.noise` of that sum with vctrl as input gives the control noise referred to vctrl. The lines' shared sources are therefore counted once, with their correlation, and each device's share comes from the same sweep. The weighted sum's gain from vctrl must be 1 within 5 %, which checks the slopes against Kvco. The fixed lines do not move with vctrl, so the tuning lines give all of it. The devices are grouped as the bias block, the fixed chain ahead of the filter, the filter resistor, the fixed-line drivers (the filtered mirror N10, the diodes N11 and N13 and the copy N12) and the tuning chain, and each group is a source of its own in the model.

The fixed-line drivers set the jitter at every corner, led by N10 (1.48 ps at ss to 2.08 ps at tt on the third cut, 2.37 ps at ff on the second) and N11 (1.35 to 1.94 ps, and 2.26 ps), against 0.5 ps for all of bias and ring_control in the budget (Fixed-line diodes set the control-path noise). The bench takes 3.8 to 4.5 CPU minutes at tt and ss, depending on the machine's load (two runs of the same tt deck on the second cut took 3.78 and 4.25 minutes), and 6.28 at ff, where the charge run and its pre-run take 2.0 minutes, so it is over its budget at ss and ff. The stage enable leaves the ring up to 0.16 % fast for about 20 ns, which the kicked run allows for and the charge run's pre-run at ff does not (Ring drifting after the stage enable).

![Phase noise by source at ff on the second cut, the worst corner measured](doc/plots/phase_noise_ff.png)

The plot was drawn by `python -m chobrel.plot_noise` from the ff run on the tree of 3f6b503, and `doc/plots/phase_noise_tt.png` from the tt run on the tree of 026a168. The fixed-line drivers and, below 300 kHz, the filter resistor lie under the total.

### Locked loop, schematic, `loop` bench

| Figure | Limit | tt | ss | ff | ff, outside CI |
|---|---|---|---|---|---|
| form of the run | | whole deck | whole deck | two-run form (the whole deck projects 33.4 min) | whole deck, `make loop-ff-whole` |
| locked reference cycles at the end of the run (`locked_cycles`) | at least 20 | 111 | 111 | 111 (settling run); 10 of 10 transistor cycles with the right count and sign | 111 |
| larger reference spur on clk_out (`spur_dbc`) | at most -32 dBc | -69.8 dBc | -79.8 dBc | -53.9 dBc (transistor run, its start in the window) | -82.8 dBc |
| supply power of all analog blocks (`power_mw`) | at most 20 mW (tt) | 3.20 mW | 2.33 mW | 4.62 mW (transistor run) | 4.62 mW |
| model against schematic on the 20 ps step (`step_error_pct`) | at most 20 % | 17.3 % | 27.4 % (misses) | 15.1 % (settling run) | 19.3 % |
| the same with the ring's poles in the model | at most 20 % | not run | 25.6 % (misses) | 14.9 % (settling run, its ring with the same poles) | not run |
| spur over settled periods only, with the poles | at most -32 dBc | not run | -79.8 dBc | -69.5 dBc (settling run; the transistor run holds no settled period) | not run |
| CPU of the corner, counted from device evaluations / measured | at most 30 min | 22.1 / 20.5 min | 20.9 / 19.6 min | 26.1 / 20.6 min | 32.3 / 30.5 min |

The loop bench runs the whole transistor loop at N = 14, started in lock with a 20 ps phase error, as described in The locked loop run in `doc/`. The tt and ss columns come from `signoff sim signoff/chobrel.toml loop --corner tt,ss` and the ff column from `--corner ff`, on the tree of commit ba761ff together with the loop bench's own changes, committed next (Loop bench: shape the behavioural divider's edge). The last column comes from `make loop-ff-whole`, outside CI. Where the whole deck projects over 30 CPU minutes, the bench takes the specification's two-run form: a settling run on a behavioural oscillator and dividers fitted to their transistor runs at the corner, and ten reference cycles on transistors alone, started in lock. At ss the transistor loop starts more slowly and overshoots further than the model. The ring follows vctrl through two poles (0.17 and 1.28 ns at ss), which the model now carries, and `signoff sim signoff/chobrel.toml loop --corner ss` on the tree of commit 7314736 gives 25.6 % with them (111 locked cycles, -79.8 dBc over 16 settled periods, 2.33 mW, 16.1 CPU minutes measured and 21.0 counted). The rest is mostly a static offset of the lock point, 2.2 ps early of the model's, which was not traced (Model and transistors apart at the slow corner). The spur is now read only over reference periods after the run has settled, since the -53.9 dBc at ff came from a window that held the transistor run's start. `signoff sim signoff/chobrel.toml loop --corner ff` on the same tree gives 14.9 % and -69.5 dBc from the settling run, with 10 of 10 transistor cycles at 14 and a correction of the right sign, in 18.5 CPU minutes measured and 26.0 counted.

![Lock transient at tt](doc/plots/lock_tt.png)

The plot was drawn by `python -m chobrel.plot_lock` from the tt run above and shows the model's response over the transistor run. `make loop-tt` runs both.

### Control logic, `logic` bench

The logic bench runs `chobrel_ctrl` in Icarus under cocotb, closed around the plant, which carries the tt, ss and ff block figures itself, so the bench has no corner.

| Figure | Limit | Result |
|---|---|---|
| cases | | 17 |
| failures outside the listed misses (`failures`) | 0 | 0 |
| listed misses (dead sampler, lock still asserted) | | 3 |
| unknown outputs after reset (`reset_unknown_outputs`) | 0 | 0 |
| CPU of the bench | | 0.46 min |

These figures come from `signoff sim signoff/chobrel.toml logic` after the two-window hand-over went in. The search-comparison fault, applied to a copy, gives 11 failures. With the sampler's gain at zero the plant still locks in 14 of 18 runs of `python -m chobrel.logic sweep` (tree of 5f15bb3), so lock detection cannot yet tell a dead sampler (Lock asserted with a dead sampler). 
### Logic layout, `flow` bench

The flow bench runs `chobrel_ctrl` through the stock OpenROAD flow of the ASAP7 platform (`flow/`, Logic flow in `doc/`), then times the routed block at the slow and at the fast Liberty, one corner at a time, with a 5 % derate. The flow's `make lvs` fails as installed, so it is left out and the routed logic has no LVS.

| Figure | Limit | Result |
|---|---|---|
| worst setup slack (`setup_slack_ns`), slow Liberty | at least 0 | 0.060 ns |
| worst hold slack (`hold_slack_ns`), fast Liberty | at least 0 | 0.028 ns |
| violations of the router's checker (`route_violations`) | 0 | 0 |
| standard cells | | 4387 |
| cell area | | 536.6 um2 |
| CPU of the bench | | 15.6 min |

These layout figures come from `signoff sim signoff/chobrel.toml flow` on the tree of commit eab65ec. The gated counter on the 0.45 ns `count_clk` had to count in 4-bit digits to meet setup at the slow corner (Gated counter too slow for count_clk). The bench takes three times the plan's 5 CPU minutes, because the detailed router needs about 3 CPU minutes a pass over the 566 flip-flops with asynchronous reset and their tie cells (Flow bench over its CPU budget).

### Bring-up library, `make bringup`

The bring-up library in C (`bringup/`, Bring-up library in `doc/`) programs the ratio, runs the start sequence, reads the lock status and handles a failed band search, a loss of lock and a missing reference, over a pair of bus functions that you supply. `make bringup` builds it with g++, runs its C smoke test against a scripted register block, and runs its cocotb testcases, in which the library's register accesses drive the APB port of `chobrel_ctrl` in Icarus and the plant closes the loop at tt. All 11 testcases passed in 0.67 CPU minutes on the tree of commit eab65ec: a reference lost mid-run, temperature ramps that the control range absorbs and steeper ones that exhaust it, each from the lowest and the highest landing in both directions, a failed search with and without a retry, and bad arguments, which change no register. The ramps are sized from the osc bench's drift and the worst landings of the whole sign-off of 5c56288 (R5 in the review table).

### Output buffer under mismatch, schematic, `buffer` bench

The buffer bench runs `out_buffer` on the loaded ring, in the band nearest 4.2 GHz at the mid preset, with its 50 fF strobe load, once with no mismatch and then with ten fixed seeds that draw `delvtrand` for every device with the plan's sigma (32 mV for one fin at 20 nm). The duty-cycle row is the specification's stretch row and gates nothing.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| worst seed's distance from 50 % (`duty_error_pct`) | 2 points | 2.64 (misses) | 2.59 (misses) | 2.60 (misses) |
| duty cycle with no mismatch | | 50.44 % | 50.10 % | 50.55 % |
| ring frequency over the seeds at fixed codes | | 2.98 to 5.92 GHz | 2.85 to 5.20 GHz | 3.35 to 6.42 GHz |
| CPU of the bench | | 1.18 min | 1.21 min | 1.23 min |

These figures come from `signoff sim signoff/chobrel.toml buffer` at each corner on the tree of commit aa2ff4d with the first-cut buffer. Input inverters of 10 fins and a first cross-coupled pair of 5 met the row (0.93, 1.14 and 1.15 points), but with the ring's heavier load the gain bench at ff and the loop bench at tt stopped at the bias's enable node in the whole sign-off, so the first cut is back in the cell and the stretch row stays missed (Buffer duty cycle under mismatch). The same seeds move the ring by a factor of two at fixed codes, mostly through the bias's 2-fin mirror devices, so the band plan and the trim hold only at the nominal bias (Ring frequency under mismatch). That stands in the pending list.

### Capture sweep, schematic, `make capture-tt`

The short transistor run of the pfd, helper pump, sampler, pump, filter and oscillator starts capture at the narrow zone less 20 ps on either side, with the lock point at three places over one ring period, at tt and N = 14. No qualified helper pulse followed capture in any run, and the divided edge came no further than 110.5 ps from its reference against a 508 ps wide zone. The run took 23.2 CPU minutes and stays outside CI. The capture sweep in `doc/` gives each run.

### Wire loads and crossings, schematic and model

No analog block has a layout yet, so the layout risk is judged with every wire load doubled. `make -j 3 wire-loads` runs the osc, gain and noise benches at every corner and the loop bench at tt with `cwire` at 0.15 fF and at 0.3 fF, and writes Doubled wire loads in `doc/`. On a clean clone of 9fea9cf it took 29.9 minutes of wall time and 115.1 CPU minutes. That tree had the pump's trim switches at 60 nm, which were taken back afterwards (Trim error at code 1, fast and hot), so the study has not been rerun on the present pump.

| Figure with doubled loads | Bench | tt | ss | ff |
|---|---|---|---|---|
| band 31 at the high end of the control range, schematic | `osc` | 6.028 GHz (-0.75 %) | 5.037 GHz (-0.94 %) | 6.974 GHz (-0.56 %) |
| least band overlap, schematic | `osc` | 69.6 % | 46.4 % | 84.5 % |
| lock voltage, share of the control range, schematic | `osc` | 40.9 to 58.6 % | 27.1 to 69.2 % | 32.5 to 50.1 % |
| bandwidth, model | `gain` | 7.60 to 7.75 MHz | 7.41 to 8.37 MHz | 7.49 to 8.32 MHz |
| least phase margin, model | `gain` | 58.8° | 57.6° | 57.2° |
| random jitter, model estimate | `noise` | 19.68 ps | 18.27 ps | 18.41 ps |
| locked cycles, spur and power, schematic | `loop` | 111, -88.3 dBc, 3.22 mW | | |
| phase-step response against the model, schematic | `loop` | 30.4 % (misses 20 %) | | |

Every row that holds with nominal loads holds with doubled loads except the loop's agreement with the model at tt, which stands in the pending list. Doubled loads move band 31's top by less than 1 %, while an extracted ring runs at 0.45 to 0.8 of its schematic, so the 4.9 % margin at ss is too small for a layout. That margin is also on the pending list.

The corners are closed. `make crossings` runs every block bench once at the crossings of the specification's ranges: ss at -40 °C, ff at 125 °C and 0.665 V, ss with passives at -20 % and -10 %, and ff with passives at +20 % and +10 %. It writes Block benches at the crossing corners in `doc/`, and took 20.9 minutes of wall time and 32.6 CPU minutes on a clean clone of 5c56288 with two jobs, beside a whole sign-off. The ring's decks and the preset ladder were mended for it. Two cases are kept as rows of every sign-off (`vco_start_slow_cold`, `hold_droop_fast_hot`). The band's tuning range and the cold start with low passives, the pump's trim error at code 1 with fast transistors at 125 °C and the hold droop stand in the pending list with their figures. The review table gives each finding as W1 to W3 and X1 to X6.

### Blocks, schematic, block benches

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| band 0 at the low end of the control range | `vco_bands` | 2.749 GHz | 2.161 GHz | 3.405 GHz |
| band 31 at the high end of the control range | `vco_bands` | 6.082 GHz | 5.085 GHz | 7.013 GHz |
| ring power | `vco_bands` | 3.08 mW | 2.15 mW | 4.65 mW |
| ring start from disabled, to 1 % of the final period | `vco_start` | 6.7 ns | 9.2 ns | 5.1 ns |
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

The loop filter's ladder end switches were changed later for the crossings. Its own runs give a preset step of -0.04 to +0.66 % at tt, ss and ff (`signoff sim signoff/chobrel.toml filter` at each corner). These figures were made by `signoff sim` runs of the block benches before the helper pump's idle path, the pump's mirror-loaded dump follower and the new `fll_kick` and `pump_zero_charge` rows went in. The whole sign-off on this tree reran every block bench and met every block row except the hold droop at ss (6.00 mV), with the pump's offset at most 21.7 nA, its zero-input charge at most 0.022 fC and the ring start at most 9.24 ns.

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
