#!/usr/bin/env python3
"""tempco bench: I(85 C) / I(0 C) of one output at the reset code, each from a settled start-up."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from seeded import cold_and_hot  # noqa: E402

if __name__ == "__main__":
    cold_and_hot("tempco", ROOT / "benches" / "tempco.sp", "output_ua", {"vb_v": "xdut.vb", "c1_v": "xdut.c1"})
