import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "post" / "stress.py"
CASES = ROOT / "tests" / "cases" / "stress"


def run(folder, schematic=None):
    schematic = schematic or folder / "cells.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--schematic", str(schematic)],
        capture_output=True, text=True, timeout=60, cwd=ROOT,
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
    )
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = (float(words[2]), words[2])
    return found


def worst(stdout, figure):
    for line in stdout.splitlines():
        if line.startswith(f"stress: {figure} at "):
            return line.split(" at ", 1)[1]
    raise AssertionError(f"no device line for {figure} in:\n{stdout}")


def ranks(stdout):
    found = []
    for line in stdout.splitlines():
        if line.startswith("stress: rank "):
            number, entry = line[len("stress: rank "):].split(": ", 1)
            assert int(number) == len(found) + 1, stdout
            found.append(entry)
    return found


def run_folder(tmp_path, deck="over_limit", cells=None, raw=None):
    shutil.copy(CASES / deck / "run.sp", tmp_path / "run.sp")
    shutil.copy(cells or CASES / deck / "cells.spice", tmp_path / "cells.spice")
    if raw is not False:
        shutil.copy(raw or CASES / deck / "stress.raw", tmp_path / "stress.raw")
    return tmp_path


# class maxima

@pytest.mark.parametrize("order", ["worse_first", "worse_second"])
def test_both_orders_gate_drain(order):
    code, out, err = run(CASES / order)
    assert code == 0, out + err
    values = figures(out)
    assert values["vgate_v"][0] == pytest.approx(1.5, abs=1e-9)
    assert worst(out, "vgate_v") == "xdut.xmn2 (nfet) g-s"
    assert values["vds_v"][0] == pytest.approx(1.7, abs=1e-9)
    assert worst(out, "vds_v") == "xdut.xmn1 (nfet) d-s"
    assert values["vjunction_v"][0] == pytest.approx(1.6, abs=1e-9)
    assert worst(out, "vjunction_v") == "xdut.xmn3 (nfet) b-d"


@pytest.mark.parametrize("order", ["worse_first", "worse_second"])
def test_mim_counts_and_wiring_capacitor_skipped(order):
    code, out, err = run(CASES / order)
    assert code == 0, out + err
    values = figures(out)
    assert values["vmim_v"][0] == pytest.approx(2.0, abs=1e-9)
    assert worst(out, "vmim_v") == "xdut.xb1.xc (mim) c0-c1"
    assert values["vmax_v"][0] == pytest.approx(2.0, abs=1e-9)
    assert worst(out, "vmax_v") == "xdut.xb1.xc (mim) c0-c1"
    assert (values["n_nfet"][0], values["n_pfet"][0], values["n_mim"][0]) == (3, 2, 2)
    assert "skipped 1 plain capacitor lines and 0 junction diodes" in out


def test_extracted_cell_skips_capacitors_and_diodes():
    code, out, err = run(CASES / "extracted", CASES / "over_limit" / "cells.spice")
    assert code == 0, out + err
    values = figures(out)
    assert values["vmax_v"][0] == pytest.approx(1.72, abs=1e-9)
    assert worst(out, "vmax_v") == "xdut.x0 (nfet) g-s"
    assert values["vds_v"][0] == pytest.approx(0.9, abs=1e-9)
    assert worst(out, "vds_v") == "xdut.x1 (pfet) d-s"
    assert values["vmim_v"][0] == pytest.approx(1.7, abs=1e-9)
    assert "skipped 2 plain capacitor lines and 1 junction diodes" in out


def test_1mv_over_limit_prints_in_full():
    code, out, err = run(CASES / "over_limit")
    assert code == 0, out + err
    values = figures(out)
    assert values["vmax_v"][1] == "1.951"
    assert values["vds_v"][1] == "1.951"
    assert worst(out, "vds_v") == "xdut.xmn (nfet) d-s"
    assert values["vgate_v"][0] == pytest.approx(1.3, abs=1e-9)
    assert worst(out, "vgate_v") == "xdut.xmp (pfet) g-s"


# ranked devices

WORSE_RANKS = [
    "2.0000 V xdut.xb1.xc (mim) c0-c1 at 1.000 ns",
    "1.9000 V xdut.xb2.xc (mim) c0-c1 at 2.000 ns",
    "1.7000 V xdut.xmn1 (nfet) d-s at 1.000 ns",
    "1.6500 V xdut.xs2.xp2 (pfet) d-s at 2.000 ns",
    "1.6000 V xdut.xmn3 (nfet) b-d at 3.000 ns",
    "1.5000 V xdut.xmn2 (nfet) g-s at 2.000 ns",
    "1.4500 V xdut.xp1 (pfet) g-d at 1.000 ns",
]


def test_ranks_same_in_both_orders():
    found = {}
    for order in ("worse_first", "worse_second"):
        code, out, err = run(CASES / order)
        assert code == 0, out + err
        found[order] = ranks(out)
    assert found["worse_first"] == WORSE_RANKS
    assert found["worse_second"] == WORSE_RANKS


@pytest.mark.parametrize("order", ["worse_first", "worse_second"])
def test_smaller_device_ranks_later(order):
    code, out, err = run(CASES / order)
    assert code == 0, out + err
    paths = [entry.split()[2] for entry in ranks(out)]
    assert paths.index("xdut.xb1.xc") < paths.index("xdut.xb2.xc")
    assert paths.index("xdut.xmn3") < paths.index("xdut.xmn2")


def test_ranks_follow_class_lines_and_hold_no_figure():
    code, out, err = run(CASES / "worse_first")
    assert code == 0, out + err
    lines = out.splitlines()
    first = lines.index("stress: rank 1: " + WORSE_RANKS[0])
    assert lines[first - 1] == "stress: vmim_v at xdut.xb1.xc (mim) c0-c1"
    assert all(" = " not in line for line in lines[first:])


def test_ranks_stop_at_twelve():
    code, out, err = run(CASES / "many_devices")
    assert code == 0, out + err
    found = ranks(out)
    assert len(found) == 12
    assert found[:6] == [
        "1.9000 V xdut.xmim (mim) c0-c1 at 1.100 ns",
        "1.8000 V xdut.xmp (pfet) g-d at 1.000 ns",
        "1.7000 V xdut.xmc (nfet) g-d at 2.000 ns",
        "1.6500 V xdut.xmd (nfet) g-d at 1.100 ns",
        "1.5000 V xdut.xma (nfet) g-d at 2.000 ns",
        "1.5000 V xdut.xmb (nfet) g-d at 1.000 ns",
    ]
    assert found[11] == "0.9000 V xdut.xmj (nfet) g-d at 2.000 ns"
    assert "xdut.xmk" not in out


# bad waveforms

def test_missing_waveform_fails(tmp_path):
    code, out, err = run(run_folder(tmp_path, raw=False))
    assert code != 0
    assert "stress.raw is missing" in err
    assert "vmax_v" not in out


@pytest.mark.parametrize("name, message", [
    ("truncated", "holds 21 numbers, 3 points of 7 variables need 24"),
    ("variable_count", "lists 7 variables, its header says 8"),
    ("not_a_number", "not a number"),
    ("missing_node", "node xdut.top is not in the waveform"),
])
def test_bad_waveform_fails(tmp_path, name, message):
    code, out, err = run(run_folder(tmp_path, raw=CASES / "waveforms" / f"{name}.raw"))
    assert code != 0
    assert message in err
    assert "vmax_v" not in out
    assert "stress: rank" not in out


# counts and netlists

def test_count_differs_from_schematic_fails():
    code, out, err = run(CASES / "over_limit", CASES / "netlists" / "extra_nfet.spice")
    assert code != 0
    assert "1 nfet instances simulated, 2 in bootswitch" in err


def test_zero_count_fails():
    code, out, err = run(CASES / "no_pfet")
    assert code != 0
    assert "no pfet instance" in err


def test_missing_netlist_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "cells.spice").unlink()
    code, out, err = run(folder, CASES / "over_limit" / "cells.spice")
    assert code != 0
    assert "cells.spice is missing" in err


@pytest.mark.parametrize("name, message", [
    ("three_terminals", "xmn has 3 terminals"),
    ("unknown_model", "names sky130_fd_pr__nfet_01v8_lvt"),
])
def test_garbled_netlist_fails(tmp_path, name, message):
    code, out, err = run(run_folder(tmp_path, cells=CASES / "netlists" / f"{name}.spice"),
                         CASES / "over_limit" / "cells.spice")
    assert code != 0
    assert message in err


def test_missing_schematic_fails():
    code, out, err = run(CASES / "over_limit", CASES / "netlists" / "absent.spice")
    assert code != 0
    assert "absent.spice is missing" in err
