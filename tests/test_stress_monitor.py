import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "post" / "stress.py"
CASES = ROOT / "tests" / "cases" / "stress"


def run(folder, schematic=None, windows=None):
    schematic = schematic or folder / "cells.spice"
    extra = [] if windows is None else ["--windows", str(windows)]
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--schematic", str(schematic)] + extra,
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


# time windows

WINDOWS = CASES / "windows"

WINDOW_WORST = {
    "early": (1.5, "xdut.xc (mim) c0-c1"),
    "middle": (1.2, "xdut.xmn (nfet) d-s"),
    "late": (1.4, "xdut.xmp (pfet) g-s"),
}


def windows_file(tmp_path, text):
    path = tmp_path / "stress.windows"
    path.write_text(text)
    return path


def window_lines(stdout, names):
    marks = tuple(f"vmax_{name}_v " for name in names)
    marks += tuple(f"stress: vmax_{name}_v at " for name in names)
    return [line for line in stdout.splitlines() if line.startswith(marks)]


@pytest.mark.parametrize("cells", ["cells.spice", "reversed.spice"])
@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_windows_pick_their_own_device(tmp_path, cells, order):
    folder = run_folder(tmp_path, "windows", cells=WINDOWS / cells)
    code, out, err = run(folder, windows=WINDOWS / f"{order}.windows")
    assert code == 0, out + err
    values = figures(out)
    for name, (value, device) in WINDOW_WORST.items():
        assert values[f"vmax_{name}_v"][0] == pytest.approx(value, abs=1e-9)
        assert worst(out, f"vmax_{name}_v") == device
    names = ["early", "middle", "late"]
    expected = names if order == "forward" else names[::-1]
    printed = [line.split()[0] for line in window_lines(out, names) if " = " in line]
    assert printed == [f"vmax_{name}_v" for name in expected]


@pytest.mark.parametrize("start, stop, value, device", [
    ("3.9989", "4.5", 1.95, "xdut.xc (mim) c0-c1"),
    ("3.999", "4.5", 1.95, "xdut.xc (mim) c0-c1"),
    ("3.9991", "4.5", 1.45, "xdut.xmn (nfet) d-s"),
    ("4", "4.0005", 1.45, "xdut.xmn (nfet) d-s"),
    ("4.9995", "5", 1.7, "xdut.xmp (pfet) g-s"),
    ("4.5", "5.0009", 1.7, "xdut.xmp (pfet) g-s"),
    ("4.5", "5.001", 1.9, "xdut.xc (mim) c0-c1"),
    ("4.5", "5.0011", 1.9, "xdut.xc (mim) c0-c1"),
])
def test_window_edges(tmp_path, start, stop, value, device):
    windows = windows_file(tmp_path, f"edge {start} {stop}\n")
    code, out, err = run(WINDOWS, windows=windows)
    assert code == 0, out + err
    assert figures(out)["vmax_edge_v"][0] == pytest.approx(value, abs=1e-9)
    assert worst(out, "vmax_edge_v") == device


def test_window_over_the_whole_run_matches_vmax(tmp_path):
    code, out, err = run(WINDOWS, windows=windows_file(tmp_path, "all 0 6\n"))
    assert code == 0, out + err
    values = figures(out)
    assert values["vmax_all_v"] == values["vmax_v"]
    assert values["vmax_v"][0] == pytest.approx(1.95, abs=1e-9)
    assert worst(out, "vmax_all_v") == worst(out, "vmax_v") == "xdut.xc (mim) c0-c1"


@pytest.mark.parametrize("case, text, names", [
    ("windows", "early 0.5 2.5\nmiddle 1.5 2.5\nlate 2.5 3.5\n", ["early", "middle", "late"]),
    ("worse_first", "first 0 1.5\nsecond 1.5 3\n", ["first", "second"]),
])
def test_whole_run_unchanged_by_windows(tmp_path, case, text, names):
    code, plain, err = run(CASES / case)
    assert code == 0, plain + err
    code, out, err = run(CASES / case, windows=windows_file(tmp_path, text))
    assert code == 0, out + err
    assert len(window_lines(out, names)) == 2 * len(names)
    rest = [line for line in out.splitlines() if line not in window_lines(out, names)]
    assert rest == plain.splitlines()


def test_missing_windows_file_fails(tmp_path):
    code, out, err = run(WINDOWS, windows=tmp_path / "absent.windows")
    assert code != 0
    assert "absent.windows is missing" in err
    assert out == ""


@pytest.mark.parametrize("text, message", [
    ("", "holds no window"),
    ("# none yet\n\n", "holds no window"),
    ("early 0.5\n", "a window is 'name start stop', not 'early 0.5'"),
    ("early 0.5 2.5 3.5\n", "a window is 'name start stop'"),
    ("early 0.5 2.5n\n", "2.5n is not a time in ns"),
    ("early nan 2.5\n", "nan is not a time in ns"),
    ("early 0.5 1e999\n", "1e999 is not a time in ns"),
    ("early 2.5 2.5\n", "window early stops at 2.5 ns, not after its start at 2.5 ns"),
    ("early 2.5 0.5\n", "window early stops at 0.5 ns"),
    ("early-1 0.5 2.5\n", "window name early-1 is not letters"),
    ("früh 0.5 2.5\n", "window name früh is not letters"),
    ("early 0.5 2.5\nearly 1 2\n", "stress.windows:2: window early is given twice"),
    ("early 0.5 2.5\nEarly 1 2\n", "window Early is given twice"),
    ("early -0.5 2.5\n", "window early (-0.5 to 2.5 ns) is not within the simulated 0 to 6 ns"),
    ("late 5.5 6.5\n", "window late (5.5 to 6.5 ns) is not within"),
    ("after 7 8\n", "window after (7 to 8 ns) is not within"),
    ("early 0.5 2.5\ngap 4.2 4.4\n", "window gap (4.2 to 4.4 ns) holds no time point"),
])
def test_bad_windows_fail(tmp_path, text, message):
    code, out, err = run(WINDOWS, windows=windows_file(tmp_path, text))
    assert code != 0
    assert message in err
    assert out == ""


def test_windows_on_time_out_of_order_fail(tmp_path):
    folder = run_folder(tmp_path, "windows", raw=WINDOWS / "backwards.raw")
    code, out, err = run(folder, windows=WINDOWS / "forward.windows")
    assert code != 0
    assert "time runs backwards at point 2" in err
    assert out == ""
