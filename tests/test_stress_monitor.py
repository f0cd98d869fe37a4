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
