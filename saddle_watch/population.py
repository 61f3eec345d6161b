# ----------------------------------------------------------------
# population.py  trim population bench, thresholds before and after
# ----------------------------------------------------------------
import sys

from saddle_watch import threshold

# Untrimmed searches at the corner add up to six pulses to the trim's budget
TRANSIENT_LIMIT = 30

if __name__ == "__main__":
    sys.exit(threshold.main(untrimmed_everywhere=True, limit=TRANSIENT_LIMIT))
