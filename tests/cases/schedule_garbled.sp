pulse schedule with an amplitude that is not a number
.param p1_start = 0.2  p1_freq = 1  p1_amp = 0.35mm
.end
