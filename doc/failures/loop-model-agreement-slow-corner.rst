Model and transistors apart at the slow corner
==============================================

The loop bench at ss gives ``step_error_pct`` 25.6 %, over the specification's 20 %, while the loop locks for 111 cycles. It gave 27.4 % before the model carried the ring's poles.

The ring follows a vctrl step through two poles, because its starving lines carry the gates of the whole ring. The loop bench's own step of 20 mV around the lock voltage at ss (band 26) fits 0.166 and 1.283 ns, and the gain bench's step of 10 mV up from 0.3851 V fits 0.158 and 1.288 ns, with 47.6 % of the step at 1 ns, 75.9 % at 2 ns and 94.9 % at 4 ns. The static Kvco is reached, so there is no loss of gain at loop frequencies. An earlier least-squares fit of frequency against vctrl over each cycle of the main run had read 0.83 of the static Kvco, because vctrl's ripple within the cycle entered that fit. The model now carries Kvco / ((1 + s τ1)(1 + s τ2)), and no scaling of Kvco.

Replayed on the same transistor run, the model reads 27.5 % without the poles and 25.6 % with them. The rest has two parts.

1. A static offset of the lock point. The transistor loop ends at -15.4 ps, still moving toward about -15.1 ps by the trend of its last 60 cycles, and the model settles to the null of Q(e) at -13.2 ps. With the difference at the end of the run taken out of every cycle the figure is 17.5 %. With a constant charge of -0.136 fC a cycle added to Q(e), so that its null sits at -15.4 ps, the model reads 16.6 %. The offset is equivalent to about 40 nA into vctrl.
2. The large-signal response. The transistor loop overshoots to -23.3 ps at cycle 40, the model to -18.9 ps. Q(e) is measured at eight distinct errors between -56 and +50 ps, and the overshoot lies in the 16 ps gap between -30.6 and -14.9 ps, where the model interpolates linearly. A loop gain 0.9 of the model's (Kvco or pump) reads 22.7 %, and a td moved by 0.3 ns either way changes the figure by less than 0.5 points.

What the offset is not:

- The trim. Q(e) is measured at trim 16 and scaled by trim / 16, while the loop at ss runs at trim 24. A charge run at trim 24 puts the null at -13.09 ps and the slope at 0.0581 fC/ps, against -13.19 ps and 0.0576 fC/ps scaled, so the scaling holds.
- A DC current into vctrl. In the last pre-run, with the reference idle and the helper off, vctrl moves by 1.3 uV from 5 to 13 ns, a few picoamperes.
- The helper. With the sampler pump disabled, eight cycles of the loop deck give the same vctrl to 0.01 uV with the helper pump on and off.

With the sampler pump disabled, each gate opening still moves about 0.2 fC into vctrl (90 uV on C2 within 100 ps of the gate's opening, 140 uV by its close). That is the same order as the offset. The charge run measures the pump into an ideal source at the lock voltage, so this charge is in Q(e) as far as it does not depend on the impedance at the pump's output. The dependence was not measured.

Not fixed. The next steps are a charge run that drives the loop filter in place of an ideal source, so that Q(e) sees the pump's real load, and more levels of Q(e) between -30 and -15 ps.

Seen in ``signoff sim signoff/chobrel.toml loop --corner ss`` and ``signoff sim signoff/chobrel.toml gain --corner ss`` on the schematic, on the tree of commit 7314736, with the model replayed on the loop run's own files for the figures without poles, with the offset removed and with the gain changed. The charge run at trim 24 and the two runs with the sampler pump disabled were made from the loop run's own decks outside the bench.
