"""Soft-error and timing characterisation of ASAP7 combinational cells."""

__version__ = "0.1.0"


class AmquellError(Exception):
    """An input, run or result that the flow refuses, with the reason."""
