# Two crossings of a small test configuration
include = ["signoff/limits.toml", "signoff/benches.toml"]

[[corner]]
name = "cold"
process = "ss"
vdd = 0.665
temp = -40
params = { rscale = 1.2, cscale = 1.1 }

[[corner]]
name = "hot"
process = "ff"
vdd = 0.665
temp = 125
params = { rscale = 0.8, cscale = 0.9 }
