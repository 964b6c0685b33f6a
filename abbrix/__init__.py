"""abbrix sizes and draws the comparator slice of a flash ADC on open PDKs."""

import os

# the ladder model solves small networks, where BLAS threads only contend with the ngspice runs
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"


class AbbrixError(Exception):
    """A failure that the command line reports in one line and exits non-zero."""
