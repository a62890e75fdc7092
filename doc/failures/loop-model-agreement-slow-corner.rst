Model and transistors apart at the slow corner
==============================================

The loop bench at ss gave ``step_error_pct`` 27.4 %, over the specification's 20 %, while the loop locked for 111 cycles. tt gave 17.3 % and ff 15.1 %. Before the helper pump's enable kick was removed, the same benches gave 24.6 % at ss and 14.9 % at tt, because the kick moved the ring about 3 ps early in the fourth cycle and so hid part of the slower start.

Two differences add up at ss. The transistor loop falls more slowly than the model for the first 20 cycles and then overshoots to -23.4 ps against the model's -18.7 ps, which is the response of a loop with less gain and more delay than the model's. A least-squares fit of the ring's frequency over each reference cycle of the main run against the mean of vctrl over the same cycle gives 0.84 GHz/V at ss and 1.17 GHz/V at tt, about 2 ns late. That is 0.83 and 0.86 of the Kvco that the ring runs give with vctrl held by a source, which is the Kvco the model takes. With Kvco scaled to the fitted values, the model reads 24.6 % at ss and 14.7 % at tt against the same transistor runs. At ff the whole transistor deck (``make loop-ff-whole``) gives 19.3 %, against 15.1 % for the settling run, whose behavioural ring follows vctrl at once with the static Kvco. The rest at ss is a static offset. The transistor loop settles to -15.4 ps and the model to the null of Q(e), -13.2 ps. At the end of the run the two lie 1.6 ps apart, and with that difference taken out of every cycle the figure is 19.4 %. The offset was not traced. A DC run of the filter, the helper pump and ring_control held at the lock voltage shows hundreds of picoamperes of switch leakage, far more than the 10 to 20 uV of vctrl ripple in lock allows, so that run does not represent the loop and leakage is not yet ruled in or out.

Not fixed. The model needs the ring's response to vctrl over time, as the loop sees it, in place of the static Kvco, and the bench the cause of the offset.

Seen in ``signoff sim signoff/chobrel.toml loop --corner tt,ss``, on the schematic, with the model replayed on the runs' own files for the Kvco check.
