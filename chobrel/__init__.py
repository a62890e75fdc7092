"""Chobrel measurement package."""


class MeasurementError(Exception):
    """A figure that cannot be measured from the data given."""
