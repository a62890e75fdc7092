Slow sample_b edge from the pass gate
=====================================

The first single-stage pulse generator drove sample through an inverter and
sample_b through an always-on pass gate, both from the nand output. At ss the
charge sunk for a ring 20 ps early fell from 0.54 fC to 0.24 fC, close to the
0.2 fC limit, and the held difference for a late ring moved from -0.287 V to
-0.313 V.

The nand followed the slow edge of the 340 nm delay stage, and the pass gate
has no gain, so sample_b rose over 25 ps from 10 % to 90 % and began to rise
15 ps before sample fell. The sampler's pfets opened early, which moved the
effective sampling instant.

An inverter now sharpens the delayed edge before it reaches a nor, which
makes the pulse. sample_b comes from an inverter and sample through a 1-fin
pass gate, so both edges are sharp and close within 1.4 ps. The early charge
at ss is 0.40 fC.

Seen in the pump bench at ss, and in a scratch transient of the sample edges
at ss.
