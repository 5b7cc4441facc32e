"""A machine-wide cap on the simulations that run at once.

signoff runs eight benches side by side, and the model, heated, lock and DLL benches each run
several decks of their own on threads, so without a cap some twenty simulations share the eight
cores. On this machine sixteen copies of one transistor deck of the spur bench (28 s alone)
took 70.8 s side by side against 29.1 s for eight, 18 % less work done a second, because the
copies take turns on each core and lose their caches. Eight of them beside eight more at
nice 19 ended after 31.3 s, and all sixteen after 57.7 s, with nothing lost.

When SIM_SLOTS names a folder, each ngspice or Icarus run first takes one of SIM_SLOT_COUNT
lock files there (the cores, by default) and holds it until the run ends, so the benches of
one sign-off never run more simulations than that at once. The lock is the kernel's, so a run
that dies frees its slot. CI gives the loop's and the ring's sign-offs one folder and the
DLL's, which runs at nice 19 on the cycles that the others leave, another. The cap chooses
only when a run starts, never what it simulates.
"""

import contextlib
import fcntl
import os
import time
from pathlib import Path

ENVIRONMENT = "SIM_SLOTS"
COUNT = "SIM_SLOT_COUNT"
WAIT_S = 0.2


def count():
    value = os.environ.get(COUNT, "").strip()
    if not value:
        return os.cpu_count() or 1
    number = int(value)
    if number < 1:
        raise ValueError(f"{COUNT} must be 1 or more, not {value}")
    return number


@contextlib.contextmanager
def slot():
    """Hold one slot of the folder in SIM_SLOTS while the body runs; no cap without it."""
    value = os.environ.get(ENVIRONMENT, "").strip()
    if not value:
        yield None
        return
    folder = Path(value)
    folder.mkdir(parents=True, exist_ok=True)
    slots = count()
    held = None
    while held is None:
        for index in range(slots):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            held = (index, handle)
            break
        else:
            time.sleep(WAIT_S)
    try:
        yield held[0]
    finally:
        fcntl.flock(held[1], fcntl.LOCK_UN)
        held[1].close()
