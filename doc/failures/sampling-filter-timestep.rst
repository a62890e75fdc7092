Filter transient stalled at the preset edge
===========================================

With the tee switches at the ladder ends, the filter's settling transient
stopped with "timestep too small" a few hundred picoseconds after a preset
rose. Trap and gear integration, a larger gmin and a looser tolerance all
failed in the same place.

The transient runs when the step is limited to 10 ps. The filter bench uses
``tran 10p 300n``, which takes about 7 s for each preset at tt.

Seen in a scratch settling run of the filter at tt.
