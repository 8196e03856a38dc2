import importlib.util
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_misses_keeps_rows_not_met_and_failed_runs():
    output = "\n".join([
        "startup ss_bcs_hot: core_ua=26.7",
        "row startup, met on the schematic: 16.5 uA (at least 10) at ff_wcs_cold",
        "row tempco, missed on the schematic: 1.45 (1.20 to 1.42) at ss_bcs_hot",
        "calibrate fast_hot_low: err_pct=0.3, cal_cycles=36",
        "recovery ss_bcs_hot: ramp_ua=26.7, error_pct=1.3e-07",
        "tempco slow_cold_high: run failed, see its log",
        "output ff_wcs_hot: ngspice: Error: The operating point could not be simulated successfully.",
    ])
    assert crossings.misses(output) == [
        "row tempco, missed on the schematic: 1.45 (1.20 to 1.42) at ss_bcs_hot",
        "tempco slow_cold_high: run failed, see its log",
        "output ff_wcs_hot: ngspice: Error: The operating point could not be simulated successfully.",
    ]


def test_config_adds_every_crossing_as_a_corner(tmp_path):
    config = tomllib.loads(crossings.write_config(tmp_path).read_text())
    added = {corner["name"]: corner for corner in config["corner"]}
    assert len(added) >= len(crossings.CROSSINGS)
    hot = added["fast_hot_low"]
    assert (hot["process"], hot["vdd"], hot["temp"], hot["hbt"]) == ("ff", 1.14, 85, "bcs")
    cold = added["slow_cold_high"]
    assert (cold["process"], cold["vdd"], cold["temp"], cold["res"]) == ("ss", 1.32, 0, "wcs")
    assert config["include"] == "signoff/umabias.limits.toml"
