class MeasurementError(Exception):
    """A bench output that cannot give a trustworthy figure."""


class DeadStart(MeasurementError):
    """A bias that settled far from its design value."""
