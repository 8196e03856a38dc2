#!/usr/bin/env python3
"""pin_fault bench: the whole macro and its search with the rext pin open and shorted."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calibrate_post import figures  # noqa: E402
from measure.figures import worst_current  # noqa: E402
from seeded import run, spiceinit, stdcells  # noqa: E402

LIBRARY = ROOT / "build" / "umabias_sar_cosim.so"
TARGET = 100e-6

# An open pin keeps only its 5 pF pad. A shorted one sits on its 1.2 V reference through 1 ohm.
PINS = {
    "open": ["cpin rext 0 5p"],
    "short": ["vrextref rextref 0 {vref_rext}", "rpin rextref rext 1", "cpin rext 0 5p"],
}
OUTPUTS = " ".join(f"i(vmeas{index})" for index in range(8))
TRIMS = " ".join(f"v(trim{bit})" for bit in range(6))


def deck(header, cells, pin):
    lines = [
        f"pin_fault: the whole macro with the search logic in d_cosim, rext {pin}",
        f".include {header}",
        f".include {cells}",
        f".include {stdcells()}",
        f".include {ROOT / 'ip' / 'umabias.spice'}",
        f".include {ROOT / 'benches' / 'cml_load.spice'}",
        "",
        "* supply ramp in 2 us, bench logic and drivers on it",
        ".param t0 = {2u * 1.14 / vdd}",
        "vdd vdd 0 pwl(0 0 2u {vdd})",
        "vlane lane 0 1.2",
        "vgate vgate 0 1.0",
        "",
        "* pin, and the reference through 50 ohm onto a 5 pF pad",
        *PINS[pin],
        "vrefsrc vrefsrc 0 {vref_cmp}",
        "rref vrefsrc vref 50",
        "cref vref 0 5p",
        "",
        "* clock, 4 MHz through 50 ohm with 2 ns edges",
        "vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 123n 250n)",
        "rclk clk_src clk_pad 50",
        "xclk1 clk_b clk_pad vdd 0 sg13g2_inv_1",
        "xclk2 clk clk_b vdd 0 sg13g2_inv_1",
        "",
        "* reset released at t0, when the ramp passes 1.14 V",
        "vrst rst_src 0 pwl(0 {vdd} {t0} {vdd} {t0 + 2n} 0)",
        "xrst rst_n rst_src vdd 0 sg13g2_inv_1",
        "xcmpbuf cmp_sense cmp_out vdd 0 sg13g2_buf_2",
        "",
        "* search logic",
        ".model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})",
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)",
        f'.model sar d_cosim simulation="{LIBRARY}"',
        "abridge_in [cmp_sense rst_n clk] [cmp_d rst_d clk_d] logic_in",
        "asar [cmp_d rst_d clk_d] [fail_d done_d strobe_d rep_d t5_d t4_d t3_d t2_d t1_d t0_d] sar",
        "abridge_out [fail_d done_d strobe_d rep_d t5_d t4_d t3_d t2_d t1_d t0_d]",
        "+ [fail_a done_a strobe_a rep_a t5_a t4_a t3_a t2_a t1_a t0_a] logic_out",
        "",
        "* kit buffers on vdd between the bridges and the analog inputs",
        "xbfail cal_fail fail_a vdd 0 sg13g2_buf_2",
        "xbdone done done_a vdd 0 sg13g2_buf_2",
        "xbstrobe cmp_clk strobe_a vdd 0 sg13g2_buf_2",
        "xbrep rep_en rep_a vdd 0 sg13g2_buf_2",
        *[f"xbt{bit} trim{bit} t{bit}_a vdd 0 sg13g2_buf_2" for bit in reversed(range(6))],
        "",
        "* outputs into CML pair stand-ins",
        *[f"vmeas{index} tail{index} out{index} 0" for index in range(8)],
        *[f"xload{index} tail{index} lane vgate 0 cml_load" for index in range(8)],
        "",
        "xdut vdd 0 out0 out1 out2 out3 out4 out5 out6 out7 rext vref",
        "+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en cmp_clk cmp_out umabias",
        "",
        ".control",
        f"save v(clk) v(done) v(cal_fail) v(rep_en) i(vdd) {OUTPUTS} {TRIMS}",
        "tran 1n 13u uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {pin}.txt v(clk) v(done) v(cal_fail) v(rep_en) i(vdd) {OUTPUTS} {TRIMS}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def case(folder, header, cells, pin, t0):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    run(folder, pin, deck(header, cells, pin), bench="pin_fault")
    try:
        return figures(folder / f"{pin}.txt", t0, 0.6)
    except (OSError, ValueError) as error:
        raise SystemExit(f"pin_fault: {pin}: {error}") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not LIBRARY.is_file():
        raise SystemExit(f"pin_fault: {LIBRARY} is missing, run make library")
    t0 = 2e-6 * 1.14 / float(os.environ["SIGNOFF_VDD"])

    with ThreadPoolExecutor(len(PINS)) as pool:
        results = dict(zip(PINS, pool.map(lambda pin: case(folder / pin, header, cells, pin, t0), PINS)))

    for pin, result in results.items():
        worst = worst_current([result["out_min_ua"], result["out_max_ua"]], TARGET * 1e6)
        print(f"{pin}_flag = {result['cal_fail']}")
        print(f"{pin}_code = {result['code']}")
        print(f"{pin}_ua = {worst:.2f}")
        print(f"{pin}_cycles = {result['cal_cycles']}")
        print(f"{pin}_done_us = {result['done_us']:.3f}")


if __name__ == "__main__":
    main()
