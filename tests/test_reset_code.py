import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def rtl_reset_code():
    match = re.search(r"RESET_CODE\s*=\s*6'd(\d+)", (ROOT / "rtl" / "umabias_sar.sv").read_text())
    assert match, "RESET_CODE not found in the RTL"
    return int(match.group(1))


def deck_code(text):
    # trim buffer inputs tied to ground are 0, any other net is a logic 1
    bits = dict(re.findall(r"^xb(\d) trim\1 (\S+) ", text, re.MULTILINE))
    if sorted(bits) != [str(bit) for bit in range(6)]:
        raise ValueError("the deck does not tie all six trim buffers")
    return sum(1 << int(bit) for bit, net in bits.items() if net != "0")


@pytest.mark.parametrize("deck", ["tempco.sp", "startup.sp", "loop.sp", "recovery.sp", "core.sp"])
def test_benches_hold_the_logic_reset_code(deck):
    assert deck_code((ROOT / "benches" / deck).read_text()) == rtl_reset_code()


def test_deck_code_reads_bits_in_order():
    text = "".join(f"xb{bit} trim{bit} {'high' if bit in (0, 5) else '0'} vdd 0 sg13g2_buf_2\n" for bit in range(6))
    assert deck_code(text) == 33
    with pytest.raises(ValueError):
        deck_code(text.replace("xb4 trim4", "xb9 trim9"))
