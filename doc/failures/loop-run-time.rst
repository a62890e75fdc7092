Loop bench over its time limit
==============================

The first loop bench at tt was stopped by signoff after 30 minutes, before its main run ended.

The deck held about 600 BSIM-CMG devices and ran at 3.3 to 4.3 CPU seconds a simulated nanosecond. ngspice spends about 80 % of its time evaluating devices, 4.4 us per device and Newton iteration, at about 4.2 iterations a time point whatever the tolerances. A static device costs as much as a switching one. The set-up runs took another 10 minutes.

The pump, pulser, divider, prescaler and pfd were redrawn with fewer devices (474 in all), the search and the gain step now share short ring runs, two pre-runs usually suffice, and the main run lasts 112 reference cycles, 10 more than the slowest settling seen plus 20.

The bench now sets one thread in every deck, measures the transient's CPU time per simulated ns apart from the operating point from ngspice's own account, and projects the corner's whole CPU time before the main run. It stops a corner projected over 30 minutes, where the two-run form must serve. The KLU solver halves the matrix factor time and the operating point's iterations against ngspice's default solver (a 6 ns stretch of the tt pre-run took 18.5 s of CPU against 23.8 s). A tt run with the default solver took 28.4 CPU minutes and 33 minutes of wall time on a busy machine, and one with KLU 21.3 CPU minutes. Signoff's wall-clock guard for the bench is 40 minutes.

Seen in the loop bench at tt.
