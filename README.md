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

Every figure below comes from the schematic netlists with wire loads, run by `signoff sim signoff/chobrel.toml BENCH --corner CORNER` on this tree, and the tt and ss loop figures were repeated, identical, by the whole sign-off run of CI on a clean clone. The loop figures come from the `loop` bench, the whole transistor loop started 20 ps off lock at N = 14, as described in The locked loop run in `doc/`. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 % and +10 %) and ff (0.735 V, -40 °C, passives -20 % and -10 %).

### Locked loop, schematic, `loop` bench

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| locked reference cycles at the end of the run | at least 20 | 111 | 111 | 111 |
| larger reference spur on clk_out | at most -32 dBc | -70.5 dBc | -80.5 dBc | -85.9 dBc |
| supply power of all analog blocks | at most 20 mW (tt) | 3.20 mW | 2.33 mW | 4.61 mW |
| settling to 2 % of the step | | 273 ns | 293 ns | 273 ns |
| first and final timing error | | 19.96 ps, -10.53 ps | 19.81 ps, -15.24 ps | 19.97 ps, -5.72 ps |
| helper pulses after the start (`fired_events`) | | 0 | 0 | 0 |
| band, trim, lock voltage | | 19, 16, 0.367 V | 26, 23, 0.387 V | 9, 11, 0.356 V |
| Kvco between the outer presets | | 1.372 GHz/V | 0.983 GHz/V | 1.965 GHz/V |
| Kpd at the ring's crossing | | 1.139 V/rad | 1.077 V/rad | 1.177 V/rad |
| transient CPU per simulated ns, last pre-run | | 2.58 s | 2.21 s | 3.21 s |
| CPU of the corner from device evaluations, projected before the main run (CI) | at most 30 min | 22.2 min | 20.7 min | 32.6 min |
| CPU of the corner from device evaluations, counted (CI) | | 21.9 min | 20.2 min | stopped |
| measured CPU of the corner, main run in brackets (CI) | | 21.0 min (16.4) | 19.5 min (15.2) | stopped |
| measured CPU of the corner, run outside CI | | 21.3 min (16.8) | 20.6 min (16.3) | 31.0 min (25.2) |

In both sets of runs other simulations shared the 8-core machine. A whole sign-off took 22 minutes of wall time in CI. The final error is the loop's own lock point. The loop nulls the held difference at the instant the switches open, which comes before the 50 % point of `sample` that the bench takes as the sampling instant.

At ff the decks need a 3 ps step below 0 °C. From its device evaluations the bench projects 32.6 CPU minutes for the whole deck, over the specification's 30 minutes a corner, where its two-run form serves, and that form is not built yet. In CI the bench therefore stops at ff before its main run, and the ff rows are on the pending list. The ff column comes from a run outside CI, made with the bench's earlier projection from measured CPU time, which let the main run go on.

![Lock transient at tt](doc/plots/lock_tt.png)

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
| out_buffer duty error on 50 fF | `out_buffer` | 0.47 points | 0.11 points | 0.53 points |

The rows of the specification that are not met yet, and every part that is not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Tools

The project needs the machine's ngspice 45 with the ASAP7 kit under `PDK_ROOT` (BSIM-CMG through OSDI), xschem, GNU make, Python 3.11 and the sign-off command `signoff`. `signoff run signoff/chobrel.toml` judges the project's benches against the specification's locked limits. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Set-up and commands

On a fresh machine, run the main job, the typical-corner loop run and its lock-transient plot:

```
make loop-tt
```

Run every test, as CI does (netlists, Python tests, the pending list and the whole sign-off):

```
make test
```

Both commands build the netlists and a Python environment in `build/` first. `.ci/run` installs what the machine lacks and calls `make test`.

## How the design is built

Each leaf is an xschem schematic in `cells/`, with the reason for each size beside the device. `vco` and the top level `chobrel_pll` are hand-written SPICE in `spice/`. `make netlists` netlists every leaf with xschem and adds one `{cwire*cscale}` capacitor to vss on every internal net (`tools/wireload.py`). Resistors and capacitors are written `{value*rscale}` and `{value*cscale}`, so the corners carry the passives' spread. Junction capacitance comes from the BSIM-CMG geometry of each device.

| path | contents |
|---|---|
| `cells/` | the twelve leaf schematics |
| `spice/` | `vco` and `chobrel_pll` |
| `benches/blocks/` | one short deck for each block, run by `signoff` at every corner |
| `benches/behavioural/` | behavioural blocks and the bring-up loop, outside the IP |
| `chobrel/` | measurement code and the loop bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table, design failure notes and plots |

## Bring-up

The loop was first closed on behavioural blocks in `benches/behavioural/`, which stay outside the IP, and the blocks were then exchanged for their transistors one at a time. The document Loop bring-up on behavioural blocks in `doc/` records each step, and every step locked at tt.

## Design notes

The Design review in `doc/` holds the review of the plan, each finding with the test or run that covers it. Each design failure met on the way has a short note in `doc/failures/`, with its cause and fix.
