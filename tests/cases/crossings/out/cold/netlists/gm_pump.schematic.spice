* pump
.subckt gm_pump vdd vss in out
r1 in out {1k*rscale}
.ends gm_pump
