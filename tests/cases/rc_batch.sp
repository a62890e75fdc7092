RC low-pass on a 4.2 GHz sine, written with -r
vsig in 0 dc 0 sin(0.35 0.3 4.2g) ac 1
rseries in out 1k
cload out 0 10f
vdd vdd 0 0.7
rload vdd 0 1k
.options method=trap
.op
.ac dec 5 1meg 10g
.tran 1p 2n 0 1p
.end
