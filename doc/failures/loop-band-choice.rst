Band and control voltage read during the ring's start
=====================================================

The loop bench first chose band 21 at tt and a control voltage of 0.26 V. In the main run the error drifted out to half a ring period and the ring slipped a cycle at 347 ns, with vctrl near the bottom of its range.

The ring's period still fell from 242 ps to 235 ps between 5 and 7.5 ns after the enable, while the bench measured the frequency from 1.5 ns (band search) and from 4 ns (pre-runs). The loop started 1.4 % off frequency, in the wrong band.

The bench now measures the ring in the last 2 ns of a 7 ns run for the search, and over the last 3 ns before a reference edge at 12.5 ns in the pre-runs, where the period has settled to 0.01 %. At tt it chooses band 19 and 0.367 V. Both windows were later moved to the end of 11 ns runs and to 10.8 to 13.8 ns for the slow corner (Ring still settling at the slow corner).

Seen in the loop bench at tt.
