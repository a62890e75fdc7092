Model and transistors apart with doubled wire loads
===================================================

With every wire load doubled, the loop bench at tt (whole transistor deck, ``make -j 3 wire-loads`` on a clean clone of 9fea9cf) reads a phase-step response 30.4 % of the step from the model's, against 20 %. With nominal loads the same call reads 16.8 %. The loop locks at both loads, with 111 locked cycles.

An earlier run of the same call on the tree of 62a075b read 30.1 %. In its doubled run the transistor loop settles at about -11.5 ps, while the model ends at about -9.5 ps, and it starts more slowly: at cycle 10 it reads 7.8 ps against the model's 5.8 ps. This is the pattern of the ss corner with nominal loads (Model and transistors apart at the slow corner), where the ring follows vctrl in the loop with about 0.83 of its static Kvco and about 2 ns late. The extra load on the ring's and the pulser's nets moved the sampling instant later by about 6 ps at tt in that run and slows the ring's response further.

Not fixed. The model has no dynamic Kvco and no term for the offset between the charge run's null and the closed loop's lock point. The case stands in the pending list.
