"""Bias circuit sizing for sky130"""

import os

__version__ = "0.1.0"


def cores() -> int:
    """Give the cores that this process may run on."""
    # A run held to some cores by taskset or a container sees all the machine's in os.cpu_count().
    return len(os.sched_getaffinity(0))
