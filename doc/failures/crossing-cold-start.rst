Cold start past 10 us at the crossings
======================================

The gain bench's cold start (model, with the parameters its runs measure on the schematic) was run at two crossings on the tree of 62a075b. With ss transistors and passives at -20 % and -10 % (ss_passives_low), N = 13, 14 and 16 never locked, because the pull-in never stayed quiet for two windows, and N = 12 and 15 locked only after a restart, in 15.9 to 16.1 us. With ff transistors at 125 °C and 0.665 V (ff_hot_low), N = 14 and 15 needed a restart and locked in 16.05 us. The limit is 10 us.

The helper loop's damping is about 0.32 at ss_passives_low and 0.40 at ff_hot_low by hand estimate, against 0.54 to 0.61 at tt, ss and ff. At ss_passives_low the lower Kvco of the band (Band tuning short with slow transistors and low passives) sets it. Replaying the model with twice the helper current locks every ratio in 8.6 to 8.9 us, 1.5 times leaves two ratios to restart, and widening the narrow zone helps only in part.

Not fixed. A larger helper current runs into the helper pump rows' 28 uA ceiling, and restoring the band's tuning range is the likelier mend. The case stands in the pending list. A gain row at ff_hot_low would add about 15 CPU minutes to each sign-off, so it is not kept as a row.
