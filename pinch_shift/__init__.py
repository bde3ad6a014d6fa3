"""pinch-shift: level-shifter cells for IHP SG13G2."""

__version__ = "0.1.0"


class PinchError(Exception):
    """An error the user can act on; the CLI prints its message without a traceback."""
