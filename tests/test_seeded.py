import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("seeded", BENCHES / "seeded.py")
seeded = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seeded)

WRNODEV = """* Intermediate Transient Solution
* Circuit: loop
* Recorded at simulation time: 1e-05
.ic v(vdd) = 1.14
.ic v(xdut.c1) = 0.525221
.ic v(xdut.xcore.xq1a.t) = 0.0494605
"""

DECK = """loop: a title
.include ip/umabias.spice
.param code=42 drive=0.8
vdd vdd 0 {vdd}
r1 vdd a 1k
.control
op
.endc
.end
"""


def test_nodesets_from_every_wrnodev_line():
    lines = seeded.nodesets(WRNODEV)
    assert lines == [".nodeset v(vdd)=1.14", ".nodeset v(xdut.c1)=0.525221", ".nodeset v(xdut.xcore.xq1a.t)=0.0494605"]
    assert seeded.node_values(lines)["xdut.c1"] == pytest.approx(0.525221)


def test_garbled_or_empty_node_file_fails():
    with pytest.raises(ValueError, match="unparsed"):
        seeded.nodesets(WRNODEV + ".ic v(a = 1\n")
    with pytest.raises(ValueError, match="no node"):
        seeded.nodesets("* Intermediate Transient Solution\n")
    with pytest.raises(ValueError):
        seeded.node_values([".ic v(a) = 1"])


def test_deck_split_and_its_checks():
    title, circuit, control = seeded.deck_parts(DECK)
    assert title == "loop: a title"
    assert circuit[-1] == "r1 vdd a 1k"
    assert control == [".control", "op", ".endc"]
    with pytest.raises(ValueError, match=".end"):
        seeded.deck_parts(DECK.replace(".end\n", ""))
    with pytest.raises(ValueError, match="one .control"):
        seeded.deck_parts(DECK.replace(".endc\n", ".endc\n.control\n.endc\n"))
    with pytest.raises(ValueError, match="supply"):
        seeded.deck_parts(DECK.replace("vdd vdd 0 {vdd}", "vdd vdd 0 1.2"))


def test_params_are_replaced_by_name():
    circuit = seeded.deck_parts(DECK)[1]
    changed = seeded.with_params(circuit, {"code": 17, "drive": "0.795"})
    assert ".param code=17 drive=0.795" in changed
    assert changed[0] == circuit[0]
    with pytest.raises(ValueError, match="ratio"):
        seeded.with_params(circuit, {"ratio": 2})


def test_header_moved_to_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n.param vdd=1.2\n")
    assert seeded.at_temperature(tmp_path, header, None) == header
    moved = seeded.at_temperature(tmp_path, header, 85).read_text()
    assert ".temp 85\n" in moved and ".temp 27" not in moved
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(ValueError, match="temp"):
        seeded.at_temperature(tmp_path, header, 0)


def test_state_must_stay_at_the_seeds():
    seeds = {"xdut.vb": 0.700, "xdut.c1": 0.500}
    nodes = {"vb_v": "xdut.vb", "c1_v": "xdut.c1"}
    seeded.same_state({"vb_v": 0.7015, "c1_v": 0.4990}, seeds, nodes)
    with pytest.raises(ValueError, match="xdut.c1"):
        seeded.same_state({"vb_v": 0.700, "c1_v": 0.026}, seeds, nodes)
    with pytest.raises(ValueError, match="xdut.vb"):
        seeded.same_state({"vb_v": 0.754, "c1_v": 0.500}, seeds, nodes)
    with pytest.raises(ValueError, match="printed no c1_v"):
        seeded.same_state({"vb_v": 0.700}, seeds, nodes)
    with pytest.raises(ValueError, match="nan"):
        seeded.same_state({"vb_v": float("nan"), "c1_v": 0.5}, seeds, nodes)


def test_failed_runs_are_seen():
    assert seeded.failed("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n") is None
    assert seeded.failed("x\nNote: Transient op started\nTransient op finished successfully\n").startswith("Note: Transient")
    assert "operating point" in seeded.failed("Error: The operating point could not be simulated successfully.\n")
    assert seeded.failed("doAnalyses: TRAN:  Timestep too small\n") is not None
    assert seeded.failed("clean\n", returncode=1) == "exit code 1"


def test_failed_line_after_a_blank_line():
    log = "Note: Starting source stepping\n\nError: The operating point could not be simulated successfully.\n"
    assert seeded.failed(log) == "Error: The operating point could not be simulated successfully."
    assert seeded.failed("nominal_ua = 0\n\n   \nop simulation(s) aborted\n") == "op simulation(s) aborted"


def test_figures_keep_names_and_numbers_only():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nugf_hz              =  2.488500e+06\n" \
          "v(xdut.vb) = 7.6e-01\npm_deg = 79.158\nstart = \n"
    assert seeded.figures(log) == [("ugf_hz", 2.4885e6), ("pm_deg", 79.158)]


def test_columns_in_either_sweep_direction(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vforce)\n 0.8 -1e-4\n 0.79 -1.01e-4\n 0.78 -1.02e-4\n")
    columns = seeded.read_columns(path, ["v-sweep", "i(vforce)"])
    assert np.allclose(columns["v-sweep"], [0.8, 0.79, 0.78])
    assert np.allclose(columns["i(vforce)"], [-1e-4, -1.01e-4, -1.02e-4])
    with pytest.raises(ValueError, match="no column"):
        seeded.read_columns(path, ["i(vmeas)"])
    path.write_text(" v-sweep i(vforce)\n 0.8 x\n")
    with pytest.raises(ValueError, match="unparsed"):
        seeded.read_columns(path, ["i(vforce)"])
    path.write_text(" v-sweep i(vforce)\n")
    with pytest.raises(ValueError, match="no data"):
        seeded.read_columns(path, ["i(vforce)"])


def test_kit_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        seeded.kit()
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="no ihp-sg13g2"):
        seeded.kit()


def test_start_up_file_turns_the_fallback_off(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    seeded.spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "optran 0 1 1 0 0 0" in lines
    assert any(line.endswith("psp103.osdi") for line in lines)


def test_start_up_leaves_the_sinks_isolated_nodes_free():
    kept = [".nodeset v(xdut.nbias)=0.5", ".nodeset v(xdut.xcore.mid)=0.3"]
    dropped = [".nodeset v(xdut.xout3.botgate)=0.5", ".nodeset v(xdut.xreplica.cascodefeed)=0.7",
               ".nodeset v(xsink.mid)=0.3"]
    assert [line for line in kept + dropped if not seeded.ISOLATED.search(line)] == kept
