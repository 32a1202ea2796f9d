import os

# numpy's openblas starts a thread on every core at import, which costs each post run over a second of cpu;
# the arrays here are small, so one thread does
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")


class MeasurementError(Exception):
    """A bench output that cannot give a trustworthy figure."""


class DeadStart(MeasurementError):
    """A bias that settled far from its design value."""
