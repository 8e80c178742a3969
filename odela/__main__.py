# ----------------------------------------------------------------------------
# __main__.py
# Entry point for python -m odela
# ----------------------------------------------------------------------------

import sys

from odela.cli import main

sys.exit(main())
