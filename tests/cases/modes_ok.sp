probe schedule used by the modes tests
.param t_event = 1
.param probe_first = 5  probe_every = 3  probe_count = 4
.param probe_freq = 1  probe_amp = {small}
.param small = 0.35m
.end
