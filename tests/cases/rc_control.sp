RC low-pass on a 4.2 GHz sine, written from a control block
vsig in 0 dc 0 sin(0.35 0.3 4.2g) ac 1
rseries in out 1k
cload out 0 10f
vdd vdd 0 0.7
rload vdd 0 1k
.options method=trap
.control
tran 1p 2n 0 1p
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out) i(vdd)
set filetype=binary
write rc_tran_binary.raw v(in) v(out) i(vdd)
ac dec 5 1meg 10g
set filetype=ascii
write rc_ac_ascii.raw v(out) i(vsig)
set filetype=binary
write rc_ac_binary.raw v(out) i(vsig)
.endc
.end
