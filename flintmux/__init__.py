"""flintmux: a transmit-cell kit for the IHP SG13G2 open PDK."""

__version__ = "0.1.0"


def usable_cpus() -> int:
    """CPUs this process may run on (its affinity set, e.g. under taskset), not the machine's."""
    import os
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1
