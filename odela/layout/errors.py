# ----------------------------------------------------------------------------
# errors.py
# Layout generator error type
# ----------------------------------------------------------------------------

from odela.kit import OdelaError


class LayoutError(OdelaError):
    """A bad input or a failed Magic run, reported on one line."""
