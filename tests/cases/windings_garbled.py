# ==========================================================================
# windings_garbled.py  writes the garbled GDS the tracer must refuse
# ==========================================================================
"""python3 tests/cases/windings_garbled.py writes windings_garbled.gds beside it.

The file is a valid GDS HEADER record followed by 4092 random bytes from a
fixed seed, so the reader gets past the header check and fails inside it.
"""

import random
from pathlib import Path

HEADER = b"\x00\x06\x00\x02"
SEED = 2024
LENGTH = 4092

TARGET = Path(__file__).with_name("windings_garbled.gds")


def garbled() -> bytes:
    return HEADER + random.Random(SEED).randbytes(LENGTH)


if __name__ == "__main__":
    TARGET.write_bytes(garbled())
