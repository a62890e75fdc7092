Kit flip-flop missing from the bring-up deck
============================================

The first run of bring-up step 2, with the pfd as transistors, stopped in its
first probe with "incorrect model type" on the first device of
``DFFASRHQNx1_ASAP7_75t_L``.

The pfd instantiates two of the kit's flip-flops, and ``select.spice`` held
only the project's own netlists. The flop has to come from the kit's extracted
cell netlist, whose devices are M elements with a W parameter, while BSIM-CMG
through OSDI takes only N instances sized by nfin.

``choose_blocks.py`` now finds every kit cell that a chosen netlist
instantiates, cuts it from the kit's netlist of its threshold flavour, joins
its continuation lines, turns each M device into an N instance without W, and
writes the text into ``select.spice``. The pfd then ran in steps 2 to 7.

Seen in ``run_loop.py bias out_buffer prescaler divider pfd fll_pump`` at tt.
