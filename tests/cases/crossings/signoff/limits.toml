# Test limits
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0 }

[[spec]]
name = "range_low"
figure = "osc.f_low_ghz"
max = 3.6
about = "model bench row that no deck carries"
