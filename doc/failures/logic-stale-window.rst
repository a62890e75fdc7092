Pull-in ended on a stale window
===============================

After the reference returned, the second search ended its pull-in one cycle after it began. Capture then started 1.5 ns off the reference, the helper fired at once and the attempt failed.

The divided-cycle windows run freely on ``ref_clk``, and a window had ended on the very edge at which the sequencer entered pull-in. Its count, made during the trim step with the mid preset held, was within 1 of 32, and the sequencer took it as the first window of pull-in.

The sequencer now restarts the windows on entry and ignores any window that ends before the restart has taken effect. The same holds for capture, confirmation and lock.

Seen in the logic bench, case reference_lost at tt (``python -m chobrel.logic``).
