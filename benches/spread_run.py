# ============================================================================
# spread_run.py
# Linearised driver mismatch and the Monte Carlo record
# ============================================================================

import sys

from grats import spread

if __name__ == "__main__":
    sys.exit(spread.main())
