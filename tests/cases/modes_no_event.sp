probe schedule without its event, for the modes tests
.param probe_first = 5  probe_every = 3  probe_count = 4
.param probe_freq = 1  probe_amp = 0.35m
.end
