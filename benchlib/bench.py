"""Bench basics"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


def speaker(name):
    """A function that prints progress lines under the given name."""
    def say(message):
        print(f"{name}: {message}", file=sys.stderr, flush=True)
    return say
