"""Checks of one search transient of the logic bench, and the code that the model allows."""

import re

import numpy as np

BITS = 6
CODES = 1 << BITS
TRIM = [f"trim{bit}" for bit in range(BITS)]
SIGNALS = ["clock", "rst_n", "pd", "done", "cal_fail", "hold", "cmp_clk", "rep_en", *TRIM]
STATES = {"SYNC", "SETTLE", "SEARCH", "CHECK", "FINAL", "RECOVER", "FINISHED"}
RESET_COUNTS = ["unknown_outputs", "reset_errors", "search_errors", "powerdown_errors"]

# The cycle table, in rising clock edges after a release. The first trial code is applied at
# TRIAL_EDGE, each strobe is sampled STEPS edges after the one before (bits 5 to 0, then c - 1 and
# c + 2, and the same again in a second search), and done rises DONE_AFTER edges after the last.
# After a power-down the first trial, or hold for a kept code, comes at WAKE_EDGE instead.
TRIAL_EDGE = 6
WAKE_EDGE = 20
STEPS = (4, 4, 4, 4, 3, 3, 3, 3)
DONE_AFTER = 5
STROBES = len(STEPS)
CYCLES_LIMIT = 40


def sample_edges(count, trial_edge=TRIAL_EDGE):
    """Edges that end each of count strobes, for a search whose first trial comes at trial_edge."""
    edges, edge = [], trial_edge
    for index in range(count):
        edge += STEPS[index % STROBES]
        edges.append(edge)
    return edges


def done_edge(strobes, trial_edge=TRIAL_EDGE):
    """Edge at which done rises after a search of strobes strobes, or after a wake with none."""
    if strobes == 0:
        return trial_edge + 1
    return sample_edges(strobes, trial_edge)[-1] + DONE_AFTER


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


def edges_between(waves, level, start, stop):
    """Rising clock edges after start and up to stop."""
    edges = crossings(waves["time"], waves["clock"], level)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def judge(waves, release, period, expected, level, flag=False, strobes=STROBES, cycles_limit=CYCLES_LIMIT,
          watch_cycles=4, quiet_edges=0):
    """Reasons that one search transient failed, empty when it passed.

    release is the time of the last release of reset or power-down. The search must make exactly
    strobes strobes (the bits and the final check, once or twice), none within quiet_edges clock
    edges of the release, leave the expected code with the last one, raise hold once the final
    code has settled and before the replica switches off, raise done within cycles_limit clock
    edges of the release, and raise cal_fail with done exactly when flag is set.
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

    cycles = edges_between(waves, level, release, done_time)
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

    strobe_starts = crossings(time, waves["cmp_clk"], level)
    strobe_starts = strobe_starts[strobe_starts > release]
    if strobe_starts.size and edges_between(waves, level, release, strobe_starts[0] + 0.1 * period) <= quiet_edges:
        reasons.append(f"a strobe within {quiet_edges} edges of the release")
    strobe_ends = crossings(time, waves["cmp_clk"], level, rising=False)
    strobe_ends = strobe_ends[strobe_ends > release]
    if strobe_ends.size < strobes:
        reasons.append(f"{strobe_ends.size} strobes after the release, expected {strobes}")
        return reasons
    if strobe_ends.size > strobes or waves["cmp_clk"][-1] > level:
        reasons.append("cmp_clk still runs after the final code")

    # Trim, rep_en and cmp_clk leave the logic at the same clock edge, through buffers of a
    # few ns, so they are read a tenth of a period after the last strobe.
    last_strobe = strobe_ends[strobes - 1]
    final = time > last_strobe + 0.1 * period
    trim = codes(waves, level)[final]
    if np.any(trim != trim[0]):
        reasons.append("the code moved after the final strobe")
    if trim[-1] != expected:
        reasons.append(f"code {trim[-1]}, expected {expected}")
    if np.any(waves["rep_en"][time > done_time - 0.1 * period] > level):
        reasons.append("the replica is on after the final code")
    reasons += judge_hold(waves, release, period, level, last_strobe, done_time)
    return reasons


def judge_hold(waves, release, period, level, last_strobe, done_time):
    """Reasons that hold was wrong: it must stay low through the search, rise two cycles after
    the final code is applied, one cycle or more before the replica switches off, and stay high."""
    time = waves["time"]
    hold = waves["hold"]
    searching = (time > release) & (time < last_strobe + 0.1 * period)
    if np.any(hold[searching] > level):
        return ["hold rose during the search"]
    rises = crossings(time, hold, level)
    rises = rises[rises > release]
    if rises.size == 0 or rises[0] > done_time:
        return ["hold never rose before done"]
    reasons = []
    if rises[0] < last_strobe + 1.5 * period:
        reasons.append("hold rose before the final code settled")
    if np.any(hold[time > rises[0] + 0.01 * period] < level):
        reasons.append("hold fell again")
    replica_off = crossings(time, waves["rep_en"], level, rising=False)
    replica_off = replica_off[replica_off > release]
    if replica_off.size and replica_off[-1] < rises[0] + 0.5 * period:
        reasons.append("the replica switched off before hold rose")
    return reasons


def judge_powerdown(waves, start, stop, period, level, delay=10e-9):
    """Reasons that the outputs were wrong while pd was high from start to stop.

    The replica, the strobe, hold and done must all be low from delay after pd rises until it
    falls. The default covers the kit buffer, the bridges and the output buffers, about 4 ns.
    """
    time = waves["time"]
    inside = (time > start + delay) & (time < stop)
    if not np.any(inside):
        raise ValueError("no samples while pd is high")
    return [f"{name} high in power-down" for name in ("rep_en", "cmp_clk", "hold", "done")
            if np.any(waves[name][inside] > level)]


def judge_wake(waves, down, release, period, expected, level, flag=False, watch_cycles=4):
    """Reasons that the wake from a power-down after done was wrong, empty when it passed.

    done must have been high before pd rose at down. After the release at release, no strobe
    runs and the replica stays off, hold rises on edge WAKE_EDGE and done on the edge after it,
    and the code and cal_fail are the ones kept from before the power-down.
    """
    time = waves["time"]
    before = (time > down - 0.2 * period) & (time < down)
    if not np.any(before):
        raise ValueError("no samples before the power-down")
    reasons = []
    if np.any(waves["done"][before] < level):
        reasons.append("done was low before the power-down")

    kept = (time > down - 0.2 * period)
    trim = codes(waves, level)[kept]
    if np.any(trim != expected):
        reasons.append(f"code {trim[trim != expected][0]} through the power-down, expected {expected}")
    raised = waves["cal_fail"][kept] > level
    if np.any(raised != bool(flag)):
        reasons.append(f"cal_fail not held at {int(bool(flag))} through the power-down")

    woken = time > release
    if np.any(waves["cmp_clk"][woken] > level) or np.any(waves["rep_en"][woken] > level):
        reasons.append("a search ran in the wake")

    done_rises = crossings(time, waves["done"], level)
    done_rises = done_rises[done_rises > release]
    if done_rises.size == 0:
        return reasons + ["done never rose after the wake"]
    if time[-1] < done_rises[0] + watch_cycles * period:
        raise ValueError(f"the run ends {time[-1] - done_rises[0]:.3g} s after done, too soon to watch it")
    done_at = edges_between(waves, level, release, done_rises[0])
    if done_at != WAKE_EDGE + 1:
        reasons.append(f"done rose on edge {done_at} after the release, expected {WAKE_EDGE + 1}")
    hold_rises = crossings(time, waves["hold"], level)
    hold_rises = hold_rises[hold_rises > release]
    if hold_rises.size == 0:
        reasons.append("hold never rose in the wake")
    elif edges_between(waves, level, release, hold_rises[0]) != WAKE_EDGE:
        reasons.append(f"hold rose on edge {edges_between(waves, level, release, hold_rises[0])} after the "
                       f"release, expected {WAKE_EDGE}")
    if np.any(waves["done"][time > done_rises[0] + 0.01 * period] < level):
        reasons.append("done fell again")
    return reasons


def parse_reset_log(log):
    """Counts of the Icarus reset test, and the names of the outputs that were ever unknown."""
    if not re.search(r"^reset test complete$", log, re.MULTILINE):
        raise ValueError("the reset test did not complete")
    values = {}
    for name in RESET_COUNTS:
        found = re.findall(rf"^{name} (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"the reset test printed {len(found)} values of {name}")
        values[name] = int(found[0])
    names = re.findall(r"^unknown output (\S+)$", log, re.MULTILINE)
    if len(names) != values["unknown_outputs"]:
        raise ValueError(f"the reset test named {len(names)} unknown outputs and counted {values['unknown_outputs']}")
    for event in ["reset", "power-down"]:
        missing = STATES - set(re.findall(rf"^{event} in state (\w+)$", log, re.MULTILINE))
        if missing:
            raise ValueError(f"the reset test never asserted {event} in {', '.join(sorted(missing))}")
    return values, names
