"""pinch-shift: level-shifter cells for IHP SG13G2."""

__version__ = "0.1.0"


class PinchError(Exception):
    """An error the user can act on; the CLI prints its message without a traceback."""


def cores() -> int:
    """Cores this process may run on (``taskset`` and cgroup limits count, unlike
    os.cpu_count()): what pools of ngspice, DRC and LVS runs share."""
    import os
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)
