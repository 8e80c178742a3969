# ----------------------------------------------------------------------------
# noise.py
# Short noise bench of signoff, one corner per run
# ----------------------------------------------------------------------------

import sys

from odela.measure import decisions

if __name__ == "__main__":
    sys.exit(decisions.main())
