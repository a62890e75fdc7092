Transistor run of the two-run form too short
============================================

The first ff run of the loop bench to reach the transistor run of the two-run form stopped with "the transistor run ends before the last gate has closed". The run lasted ten reference periods and 2.5 ns from its first reference edge, but the check counts from the eleventh sample, which closes one pulser delay (46.5 ps at ff) after its reference edge. The run was therefore short by that delay at every corner. The test's synthetic run placed its samples on the reference edges, so it could not show this.

The transistor run now lasts ten reference periods, the pulser delay measured in the last pre-run, the 2.5 ns gate wait and 0.1 ns more. A test holds a run with 60 ps of pulser delay to the check, and the same run cut at the old length must fail. In the next ff run the transistor run held 14 ring cycles in each of its ten cycles, and its error came from 5.62 ps to 1.72 ps late of the lock point with vctrl rising 0.26 mV after the first gate.

Seen in ``signoff sim signoff/chobrel.toml loop --corner ff``, and fixed in the run after it.
