import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "post" / "track_hold.py"
CASES = ROOT / "tests" / "cases" / "track_hold"

PERIOD = 100e-9
AMPLITUDE = 1.6


def tone(cycles=31, samples=64, phase=0.3):
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + phase
    return AMPLITUDE * np.sin(angle), angle


def spur(level_db, bin, samples=64, phase=1.1):
    angle = 2 * np.pi * bin * np.arange(samples) / samples + phase
    return AMPLITUDE * 10 ** (level_db / 20) * np.cos(angle)


def held_file(folder, values, first=840e-9, rows=None):
    lines = [" time              held"]
    for index, value in enumerate(values):
        lines.append(f" {first + index * PERIOD:.10e} {value: .10e}")
    if rows is not None:
        lines = rows(lines)
    (folder / "track_hold_held.txt").write_text("\n".join(lines) + "\n")


def idd_file(folder, source="idd_pulses.txt"):
    shutil.copy(CASES / source, folder / "track_hold_idd.txt")


def run(folder):
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60, cwd=ROOT,
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
    )
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return result.returncode, figures, result.stdout + result.stderr


def measured(folder):
    code, figures, output = run(folder)
    assert code == 0, output
    return figures, output


def refused(folder, message):
    code, figures, output = run(folder)
    assert code != 0, output
    assert figures == {}, output
    assert message in output, output


@pytest.fixture
def folder(tmp_path):
    held_file(tmp_path, tone()[0])
    idd_file(tmp_path)
    return tmp_path


# sfdr

def test_third_harmonic_70db_down(tmp_path):
    fundamental, angle = tone()
    held_file(tmp_path, fundamental + AMPLITUDE * 10 ** (-70 / 20) * np.sin(3 * angle + 0.7))
    idd_file(tmp_path)
    figures, output = measured(tmp_path)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert "spur in bin 29 at -70.00 dBc" in output


@pytest.mark.parametrize("first, second", [(10, 20), (20, 10)])
def test_larger_of_two_spurs_decides(tmp_path, first, second):
    held_file(tmp_path, tone()[0] + spur(-65, first) + spur(-75, second))
    idd_file(tmp_path)
    figures, output = measured(tmp_path)
    assert figures["sfdr_db"] == pytest.approx(65.0, abs=0.01)
    assert f"spur in bin {first} at -65.00 dBc" in output


def test_nyquist_spur_reads_its_amplitude(tmp_path):
    held_file(tmp_path, tone()[0] + spur(-66, 32, phase=0))
    idd_file(tmp_path)
    figures, _ = measured(tmp_path)
    assert figures["sfdr_db"] == pytest.approx(66.0, abs=0.01)


def test_dc_is_not_a_spur(tmp_path):
    held_file(tmp_path, tone()[0] + 0.2 + spur(-80, 5))
    idd_file(tmp_path)
    figures, _ = measured(tmp_path)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["held_offset_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["held_amplitude_v"] == pytest.approx(AMPLITUDE, abs=1e-9)


# tone on its bin

def test_tone_off_bin_by_2e_4_is_refused(tmp_path):
    held_file(tmp_path, tone(31 + 2e-4)[0] + spur(-90, 7))
    idd_file(tmp_path)
    refused(tmp_path, "off its bin")


def test_tone_off_bin_by_5e_5_is_measured(tmp_path):
    held_file(tmp_path, tone(31 + 5e-5)[0] + spur(-90, 7))
    idd_file(tmp_path)
    measured(tmp_path)


def test_tone_below_its_bin_is_refused(tmp_path):
    held_file(tmp_path, tone(31 - 2e-4)[0] + spur(-90, 7))
    idd_file(tmp_path)
    refused(tmp_path, "off its bin")


def test_tone_in_another_bin_is_refused(tmp_path):
    held_file(tmp_path, tone(29)[0])
    idd_file(tmp_path)
    refused(tmp_path, "largest tone is in bin 29")


# sample count

@pytest.mark.parametrize("samples", [63, 65])
def test_sample_count_other_than_64_is_refused(tmp_path, samples):
    held_file(tmp_path, tone(samples=samples)[0][:samples])
    idd_file(tmp_path)
    refused(tmp_path, f"holds {samples} held values, not 64")


def test_64_samples_are_measured(folder):
    figures, _ = measured(folder)
    assert set(figures) == {"sfdr_db", "idd_avg_ua", "held_amplitude_v", "held_offset_mv"}


# read times

def test_read_in_track_is_refused(tmp_path):
    held_file(tmp_path, tone()[0], first=890e-9)
    idd_file(tmp_path)
    refused(tmp_path, "read 90.000 ns after its sampling edge, outside hold")


def test_read_late_in_hold_is_measured(tmp_path):
    held_file(tmp_path, tone()[0], first=849e-9)
    idd_file(tmp_path)
    measured(tmp_path)


def test_reads_not_a_period_apart_are_refused(tmp_path):
    held_file(tmp_path, tone()[0], rows=lambda lines: lines[:40] + [
        line.replace(line.split()[0], f"{float(line.split()[0]) + 2e-12:.10e}") for line in lines[40:]])
    idd_file(tmp_path)
    refused(tmp_path, "not read once a period")


# garbled or missing held values

def replace_row(number, text):
    return lambda lines: lines[:number] + [text] + lines[number + 1:]


@pytest.mark.parametrize("row, message", [
    (" 3.3400000000e-06 nan", "not finite"),
    (" 3.3400000000e-06 -inf", "not finite"),
    (" 3.3400000000e-06 held", "is not a row of numbers"),
    (" 3.3400000000e-06", "1 columns, not 2"),
    (" 3.3400000000e-06 1.0e-01 2.0e-01", "3 columns, not 2"),
])
def test_garbled_held_value_is_refused(tmp_path, row, message):
    held_file(tmp_path, tone()[0], rows=replace_row(26, row))
    idd_file(tmp_path)
    refused(tmp_path, message)


def test_held_file_cut_inside_a_row_is_refused(tmp_path):
    held_file(tmp_path, tone()[0], rows=lambda lines: lines[:-1] + [lines[-1][:14]])
    idd_file(tmp_path)
    refused(tmp_path, "1 columns, not 2")


def test_held_file_without_header_is_refused(tmp_path):
    held_file(tmp_path, tone()[0], rows=lambda lines: lines[1:])
    idd_file(tmp_path)
    refused(tmp_path, "does not start with the columns time held")


def test_missing_held_file_is_refused(folder):
    (folder / "track_hold_held.txt").unlink()
    refused(folder, "track_hold_held.txt is missing")


def test_empty_held_file_is_refused(folder):
    shutil.copy(CASES / "empty.txt", folder / "track_hold_held.txt")
    refused(folder, "track_hold_held.txt is empty")


def test_held_file_with_header_only_is_refused(tmp_path):
    held_file(tmp_path, [])
    idd_file(tmp_path)
    refused(tmp_path, "holds no rows")


def test_run_folder_not_set_is_refused():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            timeout=60, cwd=ROOT, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


# supply current

def test_current_against_hand_average(folder):
    # 2 uA throughout, and a triangle of 100 uA over 2 ns in each of the two periods,
    # 100 fC a period: 2 + 100f / 100n = 3 uA
    figures, output = measured(folder)
    assert figures["idd_avg_ua"] == pytest.approx(3.0, abs=1e-9)
    assert "current over 2 periods" in output


def test_current_drawn_reads_positive_and_returned_negative(folder):
    text = (CASES / "idd_pulses.txt").read_text()
    (folder / "track_hold_idd.txt").write_text(text.replace(" 2.0000", "-2.0000").replace(" 1.0200", "-1.0200"))
    figures, _ = measured(folder)
    assert figures["idd_avg_ua"] == pytest.approx(-3.0, abs=1e-9)


def shifted_end(folder, seconds):
    lines = (CASES / "idd_pulses.txt").read_text().splitlines()
    last = lines[-1].split()
    lines[-1] = f" {float(last[0]) + seconds:.10e}  {last[1]}"
    (folder / "track_hold_idd.txt").write_text("\n".join(lines) + "\n")


def test_window_2_ps_past_whole_periods_is_refused(folder):
    shifted_end(folder, 2e-12)
    refused(folder, "spans 2.000020 clock periods")


def test_window_2_ps_short_of_whole_periods_is_refused(folder):
    shifted_end(folder, -2e-12)
    refused(folder, "spans 1.999980 clock periods")


def test_window_half_a_ps_past_whole_periods_is_measured(folder):
    shifted_end(folder, 0.5e-12)
    measured(folder)


def test_window_cut_at_half_a_period_is_refused(folder):
    idd_file(folder, "idd_cut.txt")
    refused(folder, "spans 0.500000 clock periods")


def test_missing_current_file_is_refused(folder):
    (folder / "track_hold_idd.txt").unlink()
    refused(folder, "track_hold_idd.txt is missing")


def test_empty_current_file_is_refused(folder):
    idd_file(folder, "empty.txt")
    refused(folder, "track_hold_idd.txt is empty")


@pytest.mark.parametrize("old, new, message", [
    (" 1.0200000000e-04", " nan", "not finite"),
    (" 1.0200000000e-04", " idd", "is not a row of numbers"),
    (" 9.0100000000e-07", " 8.0100000000e-07", "time does not rise"),
])
def test_garbled_current_is_refused(folder, old, new, message):
    text = (CASES / "idd_pulses.txt").read_text()
    (folder / "track_hold_idd.txt").write_text(text.replace(old, new, 1))
    refused(folder, message)
