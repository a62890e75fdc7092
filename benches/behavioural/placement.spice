* Edge placement
.param ref_delay=4.037726e-09 divider_start=7.857143e-10
.param stop_time=4.540377e-07 max_step=1.000000e-12
