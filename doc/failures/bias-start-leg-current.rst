Start-up leg drew 7.5 uA for good
=================================

The first start-up leg pulled its sense node up with one pmos of 200 nm,
gated only by the enable. Once the core ran, the sense nmos held that node
low against the pmos, and the leg drew about 7.5 uA, almost as much as a
core branch.

A second pmos of 100 nm in series now has its gate on bias_n, so the pull-up
fades as the core comes up. The sense node sits at 6 mV at tt, the inject
device is off, and the leg's current is negligible. At zero current bias_n
is at vss, the pull-up is fully on and the inject device starts the core.

Seen in a scratch operating point of the bias at tt, from the supply current
against the branch currents.
