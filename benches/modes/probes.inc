* probes.inc
*------------------------------------------------------------
* train of 1 Hz probe pulses of alternating sign
*------------------------------------------------------------
* The deck sets probe_first, probe_every, probe_count, probe_freq
* and probe_amp. Burst k starts at probe_first + k * probe_every
* with the sign (-1)^k.

.func probe_k(t) {floor((t - probe_first) / probe_every)}
.func probe_age(t) {t - probe_first - probe_k(t) * probe_every}
.func probe_sign(t) {1 - 2 * (probe_k(t) - 2 * floor(probe_k(t) / 2))}
.func train(t) {probe_amp * probe_sign(t) * sin(2 * pi * probe_freq * probe_age(t))
+ * u(t - probe_first) * u(probe_count - 0.5 - probe_k(t)) * u(1 / probe_freq - probe_age(t))}
