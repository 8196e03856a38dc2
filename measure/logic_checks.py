"""Checks of one search transient of the logic bench, and the code that the model allows."""

import re

import numpy as np

BITS = 6
CODES = 1 << BITS
TRIM = [f"trim{bit}" for bit in range(BITS)]
SIGNALS = ["clock", "rst_n", "done", "cal_fail", "cmp_clk", "rep_en", *TRIM]
STATES = {"SYNC", "SETTLE", "SEARCH", "CHECK", "RECOVER", "FINISHED"}


def read_waves(path, names):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no wrdata header")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: values not finite or time running back")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def crossings(time, values, level, rising=True):
    """Times where values cross level upwards (or downwards), interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def codes(waves, level):
    """Trim code at every sample."""
    return sum((np.asarray(waves[name]) > level).astype(int) << bit for bit, name in enumerate(TRIM))


def best_code(pins, trip):
    """The code that the search must keep: the largest whose pin lies above the trip point.

    The comparator reports the current as too low while the pin is above the trip, and the
    search keeps a bit on that answer, so with currents rising by code it keeps the last code
    still too low, or 0 where even code 0 is too high.
    """
    pins = np.asarray(pins, dtype=float)
    if pins.shape != (CODES,) or not np.all(np.isfinite(pins)):
        raise ValueError(f"need {CODES} finite pin voltages")
    if not np.isfinite(trip):
        raise ValueError("trip point is not finite")
    above = np.nonzero(pins > trip)[0]
    return int(above[-1]) if above.size else 0


def judge(waves, release, period, expected, level, flag=False, strobes=BITS, cycles_limit=40, watch_cycles=4):
    """Reasons that one search transient failed, empty when it passed.

    release is the time of the last release of reset. The search must make exactly strobes
    strobes (one a bit, and one more where it checks code 0), leave the expected code with the
    last one, switch the replica off with it, raise done within cycles_limit clock edges of the
    release, and raise cal_fail with done exactly when flag is set.
    """
    time = waves["time"]
    reasons = []

    done_rises = crossings(time, waves["done"], level)
    done_rises = done_rises[done_rises > release]
    if done_rises.size == 0:
        return ["done never rose after the release"]
    done_time = done_rises[0]
    if time[-1] < done_time + watch_cycles * period:
        raise ValueError(f"the run ends {time[-1] - done_time:.3g} s after done, too soon to watch it")

    edges = crossings(time, waves["clock"], level)
    cycles = int(np.count_nonzero((edges > release) & (edges <= done_time)))
    if cycles > cycles_limit:
        reasons.append(f"done rose {cycles} cycles after the release")
    if np.any(waves["done"][time >= done_time] < level):
        reasons.append("done fell again")

    # done and cal_fail leave the logic at the same clock edge
    before = (time > release) & (time < done_time - 0.1 * period)
    after = time > done_time + 0.1 * period
    if np.any(waves["cal_fail"][before] > level):
        reasons.append("cal_fail rose before done")
    raised = waves["cal_fail"][after] > level
    if np.any(raised != raised[0]):
        reasons.append("cal_fail moved after done")
    elif raised[0] != bool(flag):
        reasons.append(f"cal_fail {int(raised[0])}, expected {int(bool(flag))}")

    strobe_ends = crossings(time, waves["cmp_clk"], level, rising=False)
    strobe_ends = strobe_ends[strobe_ends > release]
    if strobe_ends.size < strobes:
        reasons.append(f"{strobe_ends.size} strobes after the release, expected {strobes}")
        return reasons
    if strobe_ends.size > strobes or waves["cmp_clk"][-1] > level:
        reasons.append("cmp_clk still runs after the final code")

    # Trim, rep_en and cmp_clk leave the logic at the same clock edge, through buffers of a
    # few ns, so they are read a tenth of a period after the last strobe.
    final = time > strobe_ends[strobes - 1] + 0.1 * period
    trim = codes(waves, level)[final]
    if np.any(trim != trim[0]):
        reasons.append("the code moved after the final strobe")
    if trim[-1] != expected:
        reasons.append(f"code {trim[-1]}, expected {expected}")
    if np.any(waves["rep_en"][final] > level):
        reasons.append("the replica is on after the final code")
    return reasons


def parse_reset_log(log):
    """Counts of the Icarus reset test, and the names of the outputs that were ever unknown."""
    if not re.search(r"^reset test complete$", log, re.MULTILINE):
        raise ValueError("the reset test did not complete")
    values = {}
    for name in ["unknown_outputs", "reset_errors", "search_errors"]:
        found = re.findall(rf"^{name} (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"the reset test printed {len(found)} values of {name}")
        values[name] = int(found[0])
    names = re.findall(r"^unknown output (\S+)$", log, re.MULTILINE)
    if len(names) != values["unknown_outputs"]:
        raise ValueError(f"the reset test named {len(names)} unknown outputs and counted {values['unknown_outputs']}")
    missing = STATES - set(re.findall(r"^reset in state (\w+)$", log, re.MULTILINE))
    if missing:
        raise ValueError(f"the reset test never asserted reset in {', '.join(sorted(missing))}")
    return values, names
