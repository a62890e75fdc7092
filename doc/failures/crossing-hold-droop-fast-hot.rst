Hold droop worst with fast transistors at 125 °C
================================================

The pump bench's held difference droops 10.52 mV over one reference period with ff transistors at 125 °C and 0.665 V, and 6.58 mV with ss transistors and low passives, against 1 mV (``make crossings`` on 5c56288). The ss sign-off corner reads 6.00 mV. The off sampling switches leak toward the ring while the held nodes sit near the rails, and fast transistors at 125 °C leak most.

Not fixed. The ten sampler variants recorded in Stacked sampling switches trade droop for the sampling instant each broke the sign of the early pump charge at ss when they met the droop. The case is kept as the row ``hold_droop_fast_hot``, which runs the pump bench at ff, 125 °C and 0.665 V in every sign-off, and stands in the pending list with ``hold_droop``. A sampler candidate must now be judged at this crossing as well.
