pulse schedule with a pulse that lacks its amplitude
.param p1_start = 0.2  p1_freq = 1  p1_amp = 0.35m
.param p2_start = 3.2  p2_freq = 1
.end
