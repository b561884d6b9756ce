# ============================================================================
# run.py
# One run of the ron or ac bench at a signoff corner
# ============================================================================

import sys

from grats import benches

if __name__ == "__main__":
    sys.exit(benches.main())
