Bring-up runs aborted at the loop bench's time step
===================================================

Two bring-up runs stopped with "timestep too small" at the loop bench's
largest step of 4.76 ps. Step 4, before the top level's wire loads were added,
stopped at 337.2 ns naming node ``high``, the static level that feeds the
enables, ``wide``, ``trim4`` and ``ratio1``. Step 7 stopped at 261.6 ns naming
node ``ref``. In both the loop had been locked for over 150 ns, and the step
fell from 4.76 ps to 6e-24 s within one time point rather than through a
series of shrinking steps.

No cause was found in the circuit, as with the oscillator's aborts at steps
over 1 ps. Neither node was switching at the time, and step 4 ran through at
4.76 ps once the wire loads were in the deck.

Step 4 ran at 4 ps before the wire loads were added, and step 7 runs at 4 ps.
A run at 4 ps costs about 20 % more CPU time than one at 4.76 ps.

Seen in ``run_loop.py`` at steps 4 and 7 at tt.
