"""abbrix sizes and draws the comparator slice of a flash ADC on open PDKs."""

__version__ = "0.1.0"


class AbbrixError(Exception):
    """A failure that the command line reports in one line and exits non-zero."""
