# Block rows of the datasheet case

[[spec]]
name = "hold_droop"
figure = "pump.droop_mv"
max = 1
unit = "mV"
about = "schematic: held difference over one reference period"

[[spec]]
name = "hold_droop_fast_hot"
figure = "pump.droop_mv"
max = 1
unit = "mV"
corners = ["ff"]
at = { temp = 125, vdd = 0.665 }
about = "schematic: as hold_droop, with fast transistors at 125 C and 0.665 V"
