pulse schedule used by the events tests
.param p1_start = 0.2  p1_freq = 1  p1_amp = 0.35m
.param p2_start = 3.2  p2_freq = 1  p2_amp = -0.35m
.param p3_start = 6    p3_freq = 0.15  p3_amp = 150u
.end
