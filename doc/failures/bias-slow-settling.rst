Bias settled too slowly for the band bench
==========================================

The first band bench enabled bias and ring together and read band 0 at the
low end as 1.87 GHz against 2.75 GHz from a settled run. With 200 fF on
bias_n, the bias current needed 22 ns to come within 1%, and the ring's
starve nodes needed about 5 ns more.

The capacitor on bias_n was cut to 50 fF. Neither value filters noise at
the 1 MHz offset that sets phase noise, so nothing is lost. The bias now
settles in 5.4 ns at tt, 7.2 ns at ss and 3.5 ns at ff. The band bench now
starts with the bias running, measures band 0 from 9 ns and waits 4.5 ns
after each change of band or control voltage, because ring_control settles
slowest at ss.

Seen in ``signoff sim signoff/chobrel.toml vco_bands --corner tt`` and in
the bias_start bench.
