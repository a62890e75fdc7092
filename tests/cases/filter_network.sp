Ideal R-C1-C2 network for the filter fit
iprobe 0 vctrl dc 0 ac 1
rzero vctrl c1_top 5k
cintegrate c1_top 0 20p
cshunt vctrl 0 2p
rhold vctrl 0 1t
.ac dec 10 10k 10g
.end
