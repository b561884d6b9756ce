# ============================================================================
# mc_run.py
# Pair statistic of the mc bench against its linearised figure
# ============================================================================

import sys

from grats import pair

if __name__ == "__main__":
    sys.exit(pair.main())
