"""Characterisation of the alstave_jm cells with ngspice."""

__version__ = "0.1.0"


class AlstaveError(Exception):
    """A failure that stops a build, with a message meant for the user."""
