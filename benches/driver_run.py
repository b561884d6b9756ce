# ============================================================================
# driver_run.py
# Loop, drive and ron benches of the switch cell
# ============================================================================

import sys

from grats import driver_benches

if __name__ == "__main__":
    sys.exit(driver_benches.main())
