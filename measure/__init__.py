"""Post-processing of the horizon-lna testbenches: ngspice output in, figures out."""


class MeasureError(Exception):
    """An input that is missing, garbled or out of range, so no figure can be given."""
