# SAR and EF control tests

import json
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jelsa.rtlparams import main as rtlparams

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SIZING = ROOT / "sizing" / "dac.json"
FAULTS = ROOT / "tests" / "faults"
TOP = "tb_sar_ef_ctrl"
BITS = 12
ALL_ONES = (1 << BITS) - 1
TOOL_TIMEOUT = 120


def progress(message):
    print(f"  {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so the control cannot be checked"
    return path


# reference codes
def conversion_line(decisions, dout):
    return f"{decisions:0{BITS}b} {dout}"


def signed_code(decisions, bits):
    return sum((1 if (decisions >> index) & 1 else -1) << index for index in range(bits))


def vector_lines(blocks):
    lines = ["# reference vectors from tests/test_rtl.py"]
    for mode, conversions in blocks:
        lines.append(f"reset {mode}")
        previous_lsb = 0
        for decisions in conversions:
            dout = signed_code(decisions, BITS) - mode * previous_lsb
            lines.append(conversion_line(decisions, dout))
            previous_lsb = signed_code(decisions, BITS - 1)
    return lines


def patterns(rng):
    codes = [ALL_ONES] * 12 + [0] * 12
    codes += [0xAAA, 0x555] * 10 + [0x555] * 6
    codes += [0x800, 0x7FF] * 8 + [0x000, 0xFFF] * 4
    codes += [0x03F, 0xFC0, 0x040, 0xFBF] * 4
    codes += [rng.getrandbits(BITS) for _ in range(40)]
    return codes


def random_codes(rng, count):
    return [rng.getrandbits(BITS) for _ in range(count)]


def long_blocks():
    rng = random.Random(2024)
    return [
        (1, random_codes(rng, 700)),
        (0, random_codes(rng, 350)),
        (1, patterns(rng)),
        (0, patterns(rng)),
        (1, random_codes(rng, 600)),
    ]


def short_blocks():
    rng = random.Random(7)
    return [
        (1, random_codes(rng, 40)),
        (0, random_codes(rng, 20)),
        (1, patterns(rng)[:60]),
    ]


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# build and run the bench
def parameter_flags(sizing):
    result = subprocess.run(
        [sys.executable, "-m", "jelsa.rtlparams", str(sizing), "--top", TOP],
        capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")},
        timeout=TOOL_TIMEOUT)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def build_bench(folder, rtl=RTL, sizing=SIZING, extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{TOP}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", *parameter_flags(sizing), *extra,
               "-s", TOP, "-o", str(output), str(rtl / "sar_ef_ctrl.v"), str(rtl / "tb_sar_ef_ctrl.v")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not result.stderr.strip(), result.stderr
    progress(f"built {output.name} in {folder.name} with {' '.join(extra) or 'the default TDEC'}")
    return output


def run_bench(bench, vectors=None):
    command = [tool("vvp"), "-n", str(bench)]
    if vectors is not None:
        command.append(f"+vectors={vectors}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    lines = (result.stdout + result.stderr).strip().splitlines()
    for line in lines[-3:]:
        progress(line)
    return result.returncode, lines


def assert_pass(bench, vectors, conversions, blocks):
    code, lines = run_bench(bench, vectors)
    assert code == 0, "\n".join(lines[-4:])
    assert lines[-1] == f"sar_ef_ctrl: PASS, {conversions} conversions in {blocks} blocks"


def assert_fail(bench, vectors, *expected):
    code, lines = run_bench(bench, vectors)
    assert code != 0
    assert "FAIL" in lines[-1]
    assert "PASS" not in "\n".join(lines)
    reason = next(line for line in lines if "FATAL" in line)
    for text in expected:
        assert text in reason, reason
    return reason


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return build_bench(tmp_path_factory.mktemp("bench"))


@pytest.fixture(scope="module")
def short_vectors(tmp_path_factory):
    blocks = short_blocks()
    path = write_lines(tmp_path_factory.mktemp("short") / "vectors.txt", vector_lines(blocks))
    return path, sum(len(codes) for _, codes in blocks), len(blocks)


# reference model against hand values
def test_reference_hand_case():
    lines = vector_lines([(1, [ALL_ONES, ALL_ONES, 0x800, 0x000]), (0, [ALL_ONES, ALL_ONES])])
    assert lines[1:] == [
        "reset 1", "111111111111 4095", "111111111111 2048", "100000000000 -2046", "000000000000 -2048",
        "reset 0", "111111111111 4095", "111111111111 4095",
    ]


# parameter flags
def test_rtlparams_default_sizing(capsys):
    assert rtlparams([str(SIZING), "--top", TOP]) == 0
    flags = capsys.readouterr().out.split()
    progress(" ".join(flags))
    assert flags == [
        f"-P{TOP}.BITS=12", f"-P{TOP}.SAMPLE_CYCLES=10", f"-P{TOP}.RESET_CYCLES=4",
        f"-P{TOP}.EVALUATE_CYCLES=4", f"-P{TOP}.SETTLE_CYCLES=3", f"-P{TOP}.OUTPUT_CYCLES=5",
        f"-P{TOP}.CLOCK_MHZ=200",
    ]


def test_rtlparams_control_top_has_no_clock(capsys):
    assert rtlparams([str(SIZING), "--top", "sar_ef_ctrl"]) == 0
    flags = capsys.readouterr().out.split()
    assert len(flags) == 6
    assert not any("CLOCK_MHZ" in flag for flag in flags)


def edit_sizing(data, keys, value):
    node = data
    for key in keys[:-1]:
        node = node[key]
    if value is None:
        del node[keys[-1]]
    else:
        node[keys[-1]] = value


SIZING_CASES = {
    "settle_missing": (("timing", "cycles", "settle"), None, "missing field timing.cycles.settle"),
    "timing_missing": (("timing",), None, "missing field timing"),
    "bits_missing": (("bits",), None, "missing field bits"),
    "sample_float": (("timing", "cycles", "sample"), 10.0, "timing.cycles.sample must be an integer"),
    "evaluate_text": (("timing", "cycles", "evaluate"), "4", "timing.cycles.evaluate must be an integer"),
    "output_bool": (("timing", "cycles", "output"), True, "timing.cycles.output must be an integer"),
    "settle_zero": (("timing", "cycles", "settle"), 0, "timing.cycles.settle must be at least 1"),
    "sample_negative": (("timing", "cycles", "sample"), -10, "timing.cycles.sample must be at least 1"),
    "reset_one": (("timing", "cycles", "reset"), 1, "timing.cycles.reset must be at least 2"),
    "clock_zero": (("timing", "clock_mhz"), 0, "timing.clock_mhz must be at least 1"),
    "clock_float": (("timing", "clock_mhz"), 200.5, "timing.clock_mhz must be an integer"),
    "bits_one": (("bits",), 1, "bits must be at least 2"),
    "bits_large": (("bits",), 40, "bits must be at most 24"),
}


@pytest.mark.parametrize("name", SIZING_CASES)
def test_rtlparams_rejects(tmp_path, capsys, name):
    keys, value, message = SIZING_CASES[name]
    data = json.loads(SIZING.read_text())
    edit_sizing(data, keys, value)
    path = tmp_path / "dac.json"
    path.write_text(json.dumps(data))
    assert rtlparams([str(path)]) == 2
    captured = capsys.readouterr()
    progress(captured.err.strip())
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert message in captured.err


@pytest.mark.parametrize("content", [None, "", "{\"bits\": 12,", "[12]"])
def test_rtlparams_unreadable_file(tmp_path, capsys, content):
    path = tmp_path / "dac.json"
    if content is not None:
        path.write_text(content)
    assert rtlparams([str(path)]) == 2
    captured = capsys.readouterr()
    progress(captured.err.strip())
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1


# good vectors
def test_long_run_both_modes(tmp_path, bench):
    blocks = long_blocks()
    conversions = sum(len(codes) for _, codes in blocks)
    path = write_lines(tmp_path / "vectors.txt", vector_lines(blocks))
    progress(f"{conversions} conversions in {len(blocks)} blocks")
    assert_pass(bench, path, conversions, len(blocks))


def test_comments_and_blank_lines(tmp_path, bench):
    lines = vector_lines(short_blocks()[:1])
    lines[5:5] = ["", "# comment inside a block", "   "]
    path = write_lines(tmp_path / "vectors.txt", lines)
    assert_pass(bench, path, 40, 1)


def test_comparator_late_in_window_passes(tmp_path, short_vectors):
    late = build_bench(tmp_path, extra=[f"-P{TOP}.TDEC=19.5"])
    assert_pass(late, *short_vectors)


def test_changed_timing_passes(tmp_path, short_vectors):
    data = json.loads(SIZING.read_text())
    data["timing"]["clock_mhz"] = 100
    data["timing"]["cycles"].update({"sample": 12, "reset": 2, "evaluate": 3, "settle": 4, "output": 1})
    sizing = tmp_path / "dac.json"
    sizing.write_text(json.dumps(data))
    changed = build_bench(tmp_path, sizing=sizing)
    assert_pass(changed, *short_vectors)


# wrong vectors
def test_dout_one_count_off_fails(tmp_path, bench):
    lines = vector_lines(short_blocks())
    decisions, dout = lines[20].split()
    lines[20] = f"{decisions} {int(dout) + 1}"
    path = write_lines(tmp_path / "vectors.txt", lines)
    assert_fail(bench, path, "conversion 19 ", "line 21", "dout")


def test_flipped_decision_fails(tmp_path, bench):
    lines = vector_lines(short_blocks())
    decisions, dout = lines[30].split()
    flipped = decisions[:7] + ("1" if decisions[7] == "0" else "0") + decisions[8:]
    lines[30] = f"{flipped} {dout}"
    path = write_lines(tmp_path / "vectors.txt", lines)
    assert_fail(bench, path, "conversion 29 ", "dout")


GARBLED = {
    "short_decisions": "10110011101 -12",
    "long_decisions": "1011001110101 -12",
    "digit_two": "101100211010 -12",
    "no_dout": "101100111010",
    "extra_field": "101100111010 -12 7",
    "dout_text": "101100111010 -12a",
    "dout_sign_only": "101100111010 -",
    "dout_too_large": "101100111010 99999",
    "reset_two": "reset 2",
    "reset_alone": "reset",
    "other_word": "sample 1",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_line_fails(tmp_path, bench, name):
    lines = vector_lines(short_blocks())
    lines[10] = GARBLED[name]
    path = write_lines(tmp_path / "vectors.txt", lines)
    assert_fail(bench, path, "line 11")


def test_conversion_before_reset_fails(tmp_path, bench):
    lines = vector_lines(short_blocks())
    lines.insert(1, lines[2])
    path = write_lines(tmp_path / "vectors.txt", lines)
    assert_fail(bench, path, "line 2", "before the first reset")


def test_last_block_without_conversions_fails(tmp_path, bench):
    lines = vector_lines(short_blocks()) + ["reset 1"]
    path = write_lines(tmp_path / "vectors.txt", lines)
    assert_fail(bench, path, "no conversions")


def test_inner_block_without_conversions_fails(tmp_path, bench):
    lines = vector_lines(short_blocks())
    lines.insert(1, "reset 0")
    path = write_lines(tmp_path / "vectors.txt", lines)
    assert_fail(bench, path, "line 3", "no conversions")


def test_missing_file_fails(tmp_path, bench):
    assert_fail(bench, tmp_path / "absent.txt", "cannot open")


def test_empty_file_fails(tmp_path, bench):
    path = write_lines(tmp_path / "vectors.txt", ["# no conversions"])
    assert_fail(bench, path, "no conversions")


def test_no_vectors_argument_fails(bench):
    assert_fail(bench, None, "+vectors=PATH")


def test_comparator_after_window_fails(tmp_path, short_vectors):
    late = build_bench(tmp_path, extra=[f"-P{TOP}.TDEC=25"])
    assert_fail(late, short_vectors[0], "conversion 1 ", "bit")


# planted bugs
PLANTED = {
    "rtl_lsb_code_current": ([], "dout"),
    "rtl_lsb_release_early": ([], "cycle 10: bit"),
    "rtl_decision_early": ([f"-P{TOP}.TDEC=17"], "bit"),
}


@pytest.mark.parametrize("name", PLANTED)
def test_planted_bug_fails(tmp_path, short_vectors, name):
    extra, expected = PLANTED[name]
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(RTL, tmp_path / "rtl")
    with patch.open() as stream:
        result = subprocess.run([tool("patch"), "-p1", "--quiet"], stdin=stream, cwd=tmp_path,
                                capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    progress(f"applied {patch.name}")
    planted = build_bench(tmp_path / "build", rtl=tmp_path / "rtl", extra=extra)
    assert_fail(planted, short_vectors[0], expected)

