* Edge placement
.param ref_delay=4.035202e-09 divider_start=7.857143e-10
.param stop_time=3.773685e-07 max_step=4.761905e-12
