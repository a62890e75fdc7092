# Specification rows of the datasheet case
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "range_low"
figure = "osc.f_low_ghz"
max = 3.6
unit = "GHz"
about = "schematic: band 0 with the control voltage at the bottom of its range"

[[spec]]
name = "range_high"
figure = "osc.f_high_ghz"
min = 4.8
unit = "GHz"
about = "schematic: band 31 with the control voltage at the top of its range"

[[spec]]
name = "bandwidth"
figure = "gain.bw_mhz"
min = 5.6
max = 10.4
unit = "MHz"
about = "model: closed-loop -3 dB bandwidth after trim, each ratio"

[[spec]]
name = "jitter"
figure = "noise.rj_ps"
max = 4.0
unit = "ps"
about = "model estimate: integrated random jitter from 10 kHz to 150 MHz"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
about = "schematic: supply power of every analog block in the locked loop run"

[[spec]]
name = "lock"
figure = "loop.locked_cycles"
min = 20
about = "schematic: final consecutive reference cycles in lock"

[[spec]]
name = "duty_cycle"
figure = "buffer.duty_error_pct"
max = 2
stretch = true
unit = "points"
about = "schematic: duty cycle's distance from 50%, worst fixed mismatch seed"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failed checks of the self-checking logic bench"

[[spec]]
name = "logic_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "routed logic: worst setup slack, slow and fast Liberty"
