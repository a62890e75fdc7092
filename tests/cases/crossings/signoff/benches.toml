# Test deck benches

[[bench]]
name = "pump_dc"
deck = "benches/pump_dc.sp"

[[bench]]
name = "fll_pump"
deck = "benches/fll_pump.sp"

[[bench]]
name = "osc"
command = "python3 -m osc"
cell = ["bias"]

[[spec]]
name = "pump_offset"
figure = "pump_dc.offset_na"
max = 100
unit = "nA"
about = "schematic: output current at zero input"

[[spec]]
name = "pump_disabled_hot"
figure = "pump_dc.disabled_output_na"
max = 50
unit = "nA"
at = {temp = 125}
about = "schematic: current into vctrl with en low at 125 C"

[[spec]]
name = "fll_pump_up_mid"
figure = "fll_pump.up_ua_mid"
min = 12
max = 28
unit = "uA"
about = "schematic: current sourced into vctrl at 1/2 of the supply"

[[spec]]
name = "fll_pump_power"
figure = "fll_pump.power_mw"
max = 0.01
unit = "mW"
corners = ["tt"]
reason = "the power budget is stated at the typical corner"
about = "schematic: idle supply power"
