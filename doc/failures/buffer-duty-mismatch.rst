Buffer duty cycle under mismatch
================================

The buffer bench runs out_buffer on the loaded ring in the band nearest
4.2 GHz at the mid preset, with delvtrand drawn for every device of the deck
from ten fixed seeds. With 2-fin input inverters, 1-fin cross-coupled devices
in the first stage and a 38-fin output pfet, the worst seed was 2.64 points
from 50 % at tt, 2.59 at ss and 2.60 at ff, against the specification's 2
points. Seed 5 was the worst at every corner.

Two causes add up. The first stage converts threshold offsets into edge
timing, because the ring's outputs slew at only about 15 mV/ps at the half
supply. An inverter offset of 16 mV, one sigma of a 2-fin pair, moves each edge
by about 1 ps in opposite directions, so the duty cycle moves by about 0.8
points at 4.2 GHz. Seed 5 read 52.64 % with every device drawn, 52.37 % with the
ring and bias left undrawn, and 50.62 % with the buffer left undrawn. The
second cause is a systematic offset. The output stage had been centred on the
block bench's 15 ps input edges, and on the ring's own 45 ps edges the
undrawn deck read 50.44 % at tt.

The sizing that met the row gave the input inverters 10 fins and the first
cross-coupled pair 5, which cuts their threshold sigma to 10 and 14 mV. It was taken back, for the reason given at the end. Its output pfet had 36 fins, which
centres the undrawn duty cycle on the ring's edges at tt. Each bigger input
adds about 1 fF of gate load to the ring's outputs, which already carry
hundreds of fins of their own devices.

Sizes of 12 and 6 fins gave slightly less error, but with them the osc bench
at tt stopped in its band sweep, where the step collapsed to 6e-24 s at
42 ns (ngspice names node xbias.en_b). The same deck with the first-cut buffer
and with the 10 and 5 fin buffer runs through, so the 12 and 6 fin sizes were
not taken. In the buffer bench's own collapses the divider's internal nodes
were switching at the failing point, as on the cold corner's 4.8 ps steps, so
the buffer's size only moves where such a collapse falls.

The attempts below ran at tt in copies of the bench's seed decks, with each
device keeping its seed's standard normal draw scaled to the new sigma.

.. list-table:: Sizing attempts at tt, duty cycle in % (schematic, scratch seed decks)
   :header-rows: 1

   * - Sizes changed from the first cut
     - Undrawn
     - Seed 5
     - Seed 6
     - Seed 10
     - Reading
   * - none (inputs 2, cross 1, output pfet 38)
     - 50.44
     - 52.64
     - 51.79
     - 51.81
     - first stage and offset
   * - inputs 8, cross 4
     -
     - 51.46
     - 50.86
     - 51.18
     - first stage dominates
   * - inputs 8, cross 4, second stage 12 and 6
     -
     - 51.49
     - 50.99
     - 51.20
     - second stage does not matter
   * - inputs 12, cross 6
     - 50.38
     - 51.22
     - 50.74
     - 51.07
     - offset remains
   * - inputs 12, cross 6, output pfet 34 or 32
     - 49.62, 49.17
     -
     -
     -
     - 0.19 points a fin
   * - inputs 12, cross 6, output nfet 36
     - 49.68
     -
     -
     -
     -
   * - inputs 12, cross 6, output pfet 36
     - 50.02
     - 50.78
     - 50.23
     - 50.67
     - osc bench stops at tt
   * - inputs 10, cross 5, output pfet 36
     - 50.02
     - 50.92
     - 50.27
     - 50.71
     - taken

The whole bench with the taken sizes gives the results below, from
``signoff sim signoff/chobrel.toml buffer`` at each corner on the working tree.
The undrawn figure is the bench's own run with no mismatch. The osc bench at tt
still meets every row with these sizes, and the out_buffer block bench gives
0.05, 0.63 and 0.28 points of duty error at 4.2 GHz at tt, ss and ff, full
swing and 0.138 mW at tt.

.. list-table:: Buffer bench with the taken sizes (schematic)
   :header-rows: 1

   * - Corner
     - Worst seed
     - Worst error (points)
     - Undrawn (%)
     - CPU minutes
   * - tt
     - 5
     - 0.93
     - 50.01
     - 1.47
   * - ss
     - 1
     - 1.14
     - 49.39
     - 1.28
   * - ff
     - 5
     - 1.15
     - 50.27
     - 1.37

At ff the step of seed 5 collapsed at 1.0 ns even with 3 ps steps, and the
bench now runs such a deck once more with 2 ps steps, which it counts in
``step_retries``. The same runs at tt took between 1.26 and 1.47 CPU minutes
on the shared machine.

Note that the drawn bias and ring_control move the ring's frequency at fixed
codes. At tt the ten seeds run between 2.98 and 5.91 GHz in band 21, whose
undrawn ring runs at 4.38 GHz. The duty cycle barely follows the frequency. In
a trial run with the first-cut sizes in which each seed ran in another band,
between 2.1 and 7.8 GHz, no seed's duty cycle moved by more than 0.25 points,
so the bench keeps every seed in the nominal band.

Taken back
----------

The whole sign-off of aa2ff4d, on a clean clone with the widened inputs, failed outside the pending list. The gain bench's charge pre-run at ff found no operating point, and the loop bench's gain step at tt stopped with ``Timestep too small`` at node ``xbias.en_b``, the same node at which the 12-fin inputs had stopped the osc bench at tt. The osc bench at tt, ss and ff and the loop bench at ff had met every row with the 10-fin inputs beforehand. The bias's enable node is on the edge of convergence, and the ring's heavier load tips it over in some decks, so the first-cut sizes are back in the cell until that node is made robust. With them the buffer bench gives 2.64, 2.59 and 2.60 points at tt, ss and ff (``signoff sim signoff/chobrel.toml buffer`` at each corner on the tree of aa2ff4d with the cell restored), and the stretch row stays missed.

Tried again on the split-starving ring
--------------------------------------

The widened inputs (10 fins, the cross-coupled devices at 5 and the output
pfet at 36) were tried again on a scratch copy of 59307de, with the bias and
ring_control of the split-starving ring. The buffer bench at tt gave 0.71
points against 1.26 with the first cut, and the gain bench at ff met every
row (cold start at most 8.84 us, phase margin at least 56.44°), where it had
stopped before. The loop bench at tt passed its gain step and its pre-runs,
but its settling run stopped with ``Timestep too small`` at node ``ref`` at
118 ns (``signoff sim signoff/chobrel.toml buffer``, ``gain`` and ``loop``,
one corner each). So the first cut stays in the cell: with it the stretch row
is met at every corner (1.26, 1.60 and 1.29 points in the whole sign-off of
5d8a939), and the wider inputs wait for a reference input that converges
under their load. The osc, noise and mismatch benches were not run with them.
