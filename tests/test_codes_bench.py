# Codes bench tests on written block runs

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from caval_model import blocks, dac, linearity, noise, tree, trim, tub  # noqa: E402

LSB = 0.25 / 1024
LOW = 0.75
CURRENT = 1e-6
REFERENCE = 1.2
FILTER = 770e3
CAPACITANCE = 217e-12
WHITE = 20e-9
FLICKER = 1.2e-6


def bow(amplitude, codes):
    return amplitude * 4 * codes * (1023 - codes) / 1023**2


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def write_run(folder, amplitude=0.3, offset=1e-3, conductance=0.0, tap_shift=None, window=(0.0, 0.0)):
    """Block runs, a whole DAC and its trim that the model must reproduce exactly, leakage aside.

    window: tap 0 moved and the taps' span stretched, both in LSB.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* written by the test\n.temp 27\n")
    moved, stretch = window
    taps = LOW + (moved + (np.arange(1025) + bow(amplitude, np.arange(1025))) * (1 + stretch / 1023)) * LSB
    low, high = taps[0], taps[-1]
    write(folder / "string.txt", zip(range(1025), taps))
    write(folder / "ladder.txt", [(0, REFERENCE), (1, CURRENT)])

    # tree: junction conductance to each well, per cell of four pairs
    sweep = np.linspace(low, high, 65)
    nwell = 4 * conductance * (high - sweep)
    pwell = 4 * conductance * (sweep - low)
    write(folder / "tree.txt", zip(sweep, pwell - nwell, nwell, pwell, 0 * sweep, 0 * sweep, 8e3 + 0 * sweep))
    sweep = np.linspace(low, high, 17)

    # buffer with a plain offset, post-filter, noise
    divider = 1e9 / (1e9 + FILTER)
    write(folder / "buffer.txt", zip(sweep, sweep + offset, (sweep + offset) * divider, 0 * sweep))
    write(folder / "filter.txt", [(0, 1 + FILTER / 1e9), (1, 2 * np.pi * 100 * FILTER * CAPACITANCE)])
    frequency = np.logspace(0, 7, 71)
    density = np.sqrt(noise.amplifier(frequency, WHITE, FLICKER))
    write(folder / "noise.txt", zip(frequency, density, frequency, density))

    # whole DAC: the model's own taps, so only the leakage equations are under test
    model = dac.Model(blocks.read(folder, 27.0))
    shift = np.zeros(len(linearity.CODES)) if tap_shift is None else tap_shift
    rows = []
    for code, error in zip(linearity.CODES, shift):
        loaded = model.taps(code) + error
        buffered = loaded[code] + offset
        rows.append((code, loaded[code], buffered, buffered * divider, loaded[512], loaded[1024]))
    write(folder / "dac.txt", rows[::-1])

    # trim: the search on the model's own ladder, read back at the same temperature
    rows = []

    def measure(words):
        rows.append((0, *words, *trim.model_ends(model.parameters, words)))
        return rows[-1][3:]

    words, _, _ = trim.search(measure)
    rows.append((1, *words, *trim.model_ends(model.parameters, words)))
    write(folder / "trim.txt", rows)
    return folder


def run(*arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "benches/codes.py", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def assert_fails(result, message):
    assert result.returncode != 0
    assert "error:" in result.stderr and message in result.stderr, result.stderr


# check the figures

@pytest.mark.parametrize("amplitude", [0.3, -0.45])
def test_known_run(tmp_path, amplitude):
    result = figures(run("--from", write_run(tmp_path / "run", amplitude)))
    expected = abs(amplitude) * 4 * 511 * 512 / 1023**2
    assert result["inl_agreement_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["model_inl_lsb"] == pytest.approx(expected, abs=1e-9)
    assert result["transistor_inl_lsb"] == pytest.approx(expected, abs=1e-9)
    assert result["string_inl_lsb"] == pytest.approx(expected, abs=1e-9)
    assert result["tap_difference_uv"] == pytest.approx(0, abs=1e-6)
    assert result["buffer_offset_mv"] == pytest.approx(1.0, abs=1e-9)
    divider = 1e9 / (1e9 + FILTER)
    assert result["divider_pct"] == pytest.approx((divider - 1) * 100, abs=1e-9)
    assert result["offset_mv"] == pytest.approx(((LOW + 1e-3) * divider - LOW) * 1e3, abs=1e-4)
    assert result["transistor_offset_mv"] == pytest.approx(result["offset_mv"], abs=1e-4)
    assert result["gain_error_pct"] == pytest.approx((divider - 1) * 100, abs=1e-4)
    assert result["path_kohm"] == pytest.approx(8.0, abs=1e-9)
    assert result["noise_run_uv"] > 0 and result["model_noise_run_uv"] > 0

    # the output follows the taps with a plain offset and the divider, which add no linearity error
    assert result["dnl_added_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["inl_added_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["added_offset_mv"] == pytest.approx(((LOW + 1e-3) * divider - LOW) * 1e3, abs=1e-9)
    assert result["added_gain_error_pct"] == pytest.approx((divider - 1) * 100, abs=1e-9)
    assert list(result)[:5] == ["dnl_added_lsb", "inl_added_lsb", "inl_agreement_lsb", "offset_mv", "gain_error_pct"]

    # the trim was searched on the model's own ladder
    assert (result["model_trim_lo"], result["model_trim_hi"]) == (result["trim_lo"], result["trim_hi"])
    assert result["trim_agreement_lsb"] == pytest.approx(0, abs=1e-6)


def test_added_error_from_the_sweep(tmp_path):
    folder = write_run(tmp_path / "run")
    rows = np.loadtxt(folder / "dac.txt")
    rows[rows[:, 0] == 575, 3] -= 0.08 * LSB
    write(folder / "dac.txt", rows)
    result = figures(run("--from", folder))
    assert result["inl_added_lsb"] == pytest.approx(0.08, rel=1e-3)
    assert result["dnl_added_lsb"] == pytest.approx(0.08, rel=1e-3)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_offset_sign(tmp_path, offset):
    result = figures(run("--from", write_run(tmp_path / "run", offset=offset)))
    assert result["buffer_offset_mv"] == pytest.approx(offset * 1e3, abs=1e-9)
    assert np.sign(result["offset_mv"]) == np.sign(offset)


def test_noise_figure(tmp_path):
    result = figures(run("--from", write_run(tmp_path / "run")))
    parameters = blocks.read(tmp_path / "run", 27.0)
    model = dac.Model(parameters)
    assert model.buffer_noise == pytest.approx((WHITE, FLICKER), rel=1e-6)
    assert parameters.capacitance == pytest.approx(CAPACITANCE, rel=1e-9)
    assert result["noise_uv"] == pytest.approx(model.noise() * 1e6, rel=1e-6)
    assert 4 < result["noise_uv"] < 9


# check the trim

def ladder_errors(window, offset):
    """Offset and span error in LSB for every pair of words, from the ladder's own equations.

    One count moves the bottom section by +0.2 segment of its 1,536 and the top by -1/7 of its 410.
    """
    moved, stretch = window
    low = LOW + moved * LSB
    string = 1024 * LSB * (1 + stretch / 1023) / CURRENT
    bottom = low / CURRENT * (1536 + 0.2 * (np.arange(128)[:, None] - 62)) / 1536
    top = (REFERENCE / CURRENT - bottom[62, 0] - string) * (410 - (np.arange(128)[None, :] - 49) / 7) / 410
    total = bottom + string + top
    divider = 1e9 / (1e9 + FILTER)
    first = (REFERENCE * bottom / total + offset) * divider
    last = (REFERENCE * (bottom + string * 1023 / 1024) / total + offset) * divider
    return np.stack([(first - LOW) / LSB, (last - first) / LSB - 1023])


@pytest.mark.parametrize("window, offset", [((3.0, -2.0), 0.0), ((-3.0, 2.0), 0.0), ((1.0, 4.0), -1e-3)])
def test_model_trim_known_window(tmp_path, window, offset):
    result = figures(run("--from", write_run(tmp_path / "run", amplitude=0.0, offset=offset, window=window)))
    errors = ladder_errors(window, offset)
    worst = np.abs(errors).max(axis=0)
    best = np.unravel_index(np.argmin(worst), worst.shape)
    words = (int(result["model_trim_lo"]), int(result["model_trim_hi"]))
    print(f"window {window}: words {words}, best of every pair {best}, worst {worst[best]:.4f} LSB")
    assert result["untrimmed_offset_lsb"] == pytest.approx(errors[0, 62, 49], abs=1e-6)
    assert result["untrimmed_span_lsb"] == pytest.approx(errors[1, 62, 49], abs=1e-6)
    assert words == best
    assert result["model_trimmed_offset_lsb"] == pytest.approx(errors[0][best], abs=1e-6)
    assert result["model_trimmed_span_lsb"] == pytest.approx(errors[1][best], abs=1e-6)
    assert worst[best] < 0.1


@pytest.mark.parametrize("errors, lower, upper", [
    ((2.0, 0.0), -1, -1), ((-2.0, 0.0), 1, 1), ((0.0, 2.0), 1, -1), ((0.0, -2.0), -1, 1),
])
def test_model_trim_follows_the_error_sign(tmp_path, errors, lower, upper):
    # A longer bottom section lifts code 0 and shortens the span, and a shorter top section lifts
    # code 0 and lengthens the span. Code 0 high alone lowers both words, and a long span alone
    # raises the bottom word and lowers the top one.
    divider = 1e9 / (1e9 + FILTER)
    window = (errors[0] + LOW * (1 - divider) / LSB) / divider, (errors[1] + 1023) / divider - 1023
    result = figures(run("--from", write_run(tmp_path / "run", amplitude=0.0, offset=0.0, window=window)))
    assert result["untrimmed_offset_lsb"] == pytest.approx(errors[0], abs=1e-6)
    assert result["untrimmed_span_lsb"] == pytest.approx(errors[1], abs=1e-6)
    assert np.sign(result["model_trim_lo"] - trim.RESET[0]) == lower
    assert np.sign(result["model_trim_hi"] - trim.RESET[1]) == upper


@pytest.mark.parametrize("first, last, expected", [
    (0.3, 0.0, 0.3), (-0.3, 0.0, 0.3), (0.0, 0.2, 0.2), (0.0, -0.2, 0.2),
    (0.1, 0.4, 0.3), (0.3, 0.4, 0.3),
])
def test_trim_agreement(tmp_path, first, last, expected):
    folder = write_run(tmp_path / "run")
    known = figures(run("--from", folder))
    rows = np.loadtxt(folder / "trim.txt")
    rows[-1, 3:] += np.array([first, last]) * LSB
    write(folder / "trim.txt", rows)
    result = figures(run("--from", folder))
    assert result["trimmed_offset_lsb"] == pytest.approx(known["trimmed_offset_lsb"] + first, abs=1e-6)
    assert result["trimmed_span_lsb"] == pytest.approx(known["trimmed_span_lsb"] + last - first, abs=1e-6)
    assert result["trim_agreement_lsb"] == pytest.approx(expected, abs=1e-6)
    assert result["model_trim_lo"] == known["model_trim_lo"] and result["model_trim_hi"] == known["model_trim_hi"]


def test_missing_trim(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "trim.txt").unlink()
    assert_fails(run("--from", folder), f"cannot read {folder / 'trim.txt'}")


@pytest.mark.parametrize("case, message", [
    ("trim_text.txt", "'1.00050558x4726' is not a number"),
    ("trim_twice.txt", "the search asks for words (52, 48), where the deck measured words"),
    ("trim_no_readback.txt", "expected search trials and then one readback row"),
    ("trim_not_best.txt", "but the search chose (52, 48)"),
])
def test_garbled_trim(tmp_path, case, message):
    folder = write_run(tmp_path / "run")
    shutil.copy(CASES / "codes" / case, folder / "trim.txt")
    assert_fails(run("--from", folder), message)


# guard the string's draw

def shifts(name):
    """Tap shifts in V at the 32 codes, from a case file of code and microvolts."""
    table = np.loadtxt(CASES / "codes" / name)
    assert list(table[:, 0]) == list(linearity.CODES)
    return table[:, 1] * 1e-6


def test_same_draw_passes(tmp_path):
    # the same units, solved with the spread of another matrix solver (up to 3.25 uV)
    result = run("--from", write_run(tmp_path / "run", tap_shift=shifts("solver_spread.txt")))
    assert "error" not in result.stderr
    assert figures(result)["tap_difference_uv"] == pytest.approx(3.25, abs=1e-6)
    assert figures(result)["inl_agreement_lsb"] < 0.03


def test_other_draw_withholds_the_agreement(tmp_path):
    # another draw of the 1,024 units at 0.74 % moves the taps by a bridge of up to 102 uV
    result = run("--from", write_run(tmp_path / "run", tap_shift=shifts("other_draw.txt")))
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 0
    assert len(lines) == 1 and "error:" in lines[0] and "up to 102.463 uV" in lines[0], result.stderr
    result = figures(result)
    assert "inl_agreement_lsb" not in result
    assert result["dnl_added_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["inl_added_lsb"] == pytest.approx(0, abs=1e-6)
    assert {"offset_mv", "gain_error_pct", "model_inl_lsb", "transistor_inl_lsb"} <= set(result)


@pytest.mark.parametrize("shift, passes", [(9e-6, True), (-9e-6, True), (11e-6, False), (-11e-6, False)])
def test_guard_bound(tmp_path, shift, passes):
    tap_shift = np.zeros(len(linearity.CODES))
    tap_shift[list(linearity.CODES).index(767)] = shift
    result = run("--from", write_run(tmp_path / "run", tap_shift=tap_shift))
    assert ("inl_agreement_lsb" in figures(result)) == passes
    assert ("over 10 uV" in result.stderr) != passes


def test_tub_moves_the_window_ends_alone(tmp_path):
    folder = write_run(tmp_path / "run", amplitude=0.0)
    (folder / "header.spice").write_text("* hot\n.temp 80\n")
    result = figures(run("--from", folder))
    current = tub.leakage(80.0, 0.25 * 1024 / 1024)
    assert result["tub_leakage_na"] == pytest.approx(current * 1e9, rel=1e-6)
    assert 0.05 < result["tub_leakage_na"] < 0.2

    # I from tap 1024 into tap 0 bypasses the string: tap 0 rises by I R_b R_s / R_total,
    # tap 1024 falls by I R_t R_s / R_total, and the taps between stay on a straight line
    bottom, string, top = LOW / CURRENT, 0.25 / CURRENT, (REFERENCE - LOW - 0.25) / CURRENT
    total = bottom + string + top
    low, high = current * bottom * string / total, -current * top * string / total
    divider = 1e9 / (1e9 + FILTER)
    assert result["tub_offset_uv"] == pytest.approx(low * divider * 1e6, rel=1e-3)
    span = (high - low) * 1023 / 1024 * divider
    assert result["tub_gain_error_pct"] == pytest.approx(span / (1023 * LSB) * 100, rel=1e-3)
    assert result["tub_gain_error_pct"] < 0 < result["tub_offset_uv"]
    assert result["tub_inl_lsb"] < 1e-6
    assert "inl_agreement_lsb" in result


def test_leakage_against_a_nodal_solve(tmp_path):
    # junctions of 1 pS to each well, as the simulator's gmin gives at the typical corner
    conductance = 1e-12
    parameters = blocks.read(write_run(tmp_path / "run", conductance=conductance), 27.0)
    model = dac.Model(parameters)
    units = parameters.units
    bottom, top = parameters.ends
    for code in (0, 512, 1023):
        pairs = tree.junction_pairs(code).astype(float)
        resistors = np.concatenate(([bottom], units, [top]))
        matrix = np.zeros((1025, 1025))
        source = np.zeros(1025)
        for node in range(1025):
            matrix[node, node] = 1 / resistors[node] + 1 / resistors[node + 1]
            if node:
                matrix[node, node - 1] = -1 / resistors[node]
            if node < 1024:
                matrix[node, node + 1] = -1 / resistors[node + 1]
        source[1024] += REFERENCE / top
        for tap in range(1024):
            for well in (0, 1024):
                matrix[tap, tap] += pairs[tap] * conductance
                matrix[well, well] += pairs[tap] * conductance
                matrix[tap, well] -= pairs[tap] * conductance
                matrix[well, tap] -= pairs[tap] * conductance
        exact = np.linalg.solve(matrix, source)
        shift = model.taps(code) - model.levels
        print(f"code {code}: shift at tap 512 {shift[512] * 1e6:.3f} uV, worst {np.abs(shift).max() * 1e6:.3f} uV")
        assert np.abs(shift).max() > 20e-6
        assert model.taps(code) == pytest.approx(exact, abs=0.1e-6)


def test_leakage_scale_and_sign(tmp_path):
    model = dac.Model(blocks.read(write_run(tmp_path / "once", conductance=1e-12), 27.0))
    twice = dac.Model(blocks.read(write_run(tmp_path / "twice", conductance=2e-12), 27.0))
    shift = model.taps(512) - model.levels
    assert twice.taps(512) - twice.levels == pytest.approx(2 * shift, rel=1e-3, abs=1e-9)

    # the n-well on tap 1024 loses current to the p-well on tap 0: the top falls, the bottom rises
    assert shift[1024] < 0 < shift[0]


# reject bad input

@pytest.mark.parametrize("name", ["string.txt", "ladder.txt", "tree.txt", "buffer.txt", "filter.txt", "noise.txt", "dac.txt", "header.spice"])
def test_missing_file(tmp_path, name):
    folder = write_run(tmp_path / "run")
    (folder / name).unlink()
    assert_fails(run("--from", folder), f"cannot read {folder / name}")


@pytest.mark.parametrize("name, case, message", [
    ("string.txt", "empty.txt", "string.txt is empty"),
    ("string.txt", "garbage.bin", "cannot read"),
    ("string.txt", "model/string_short.txt", "string.txt: 3 rows, expected 1025"),
    ("string.txt", "model/string_order.txt", "string.txt: row 2 is 2, expected 1"),
    ("ladder.txt", "model/ladder_negative.txt", "ladder current -1e-06 A is not positive"),
    ("tree.txt", "model/tree_fields.txt", "tree.txt:2: 6 fields, expected 7"),
    ("tree.txt", "model/tree_nan.txt", "'nan' is not finite"),
    ("buffer.txt", "model/buffer_text.txt", "'0.7x5' is not a number"),
    ("buffer.txt", "model/buffer_short.txt", "buffer.txt: 2 rows, expected 17"),
    ("filter.txt", "model/filter_flat.txt", "is no low-pass divider"),
    ("noise.txt", "model/noise_short.txt", "expected 71 frequencies"),
    ("dac.txt", "model/dac_codes.txt", "the codes are not the 32 of the sweep"),
    ("dac.txt", "model/dac_fields.txt", "dac.txt:1: 4 fields, expected 6"),
])
def test_garbled_file(tmp_path, name, case, message):
    folder = write_run(tmp_path / "run")
    shutil.copy(CASES / case, folder / name)
    assert_fails(run("--from", folder), message)


def test_header_without_temperature(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "header.spice").write_text("* no temperature\n")
    assert_fails(run("--from", folder), "holds no .temp line")


def test_sweep_must_span_the_window(tmp_path):
    folder = write_run(tmp_path / "run")
    rows = np.loadtxt(folder / "tree.txt")
    rows[:, 0] += 1e-3
    write(folder / "tree.txt", rows)
    assert_fails(run("--from", folder), "the swept voltages do not run from tap 0")


def test_needs_signoff_environment():
    assert_fails(run(), "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP not set")


# check the datasheet page

def test_report_names_its_runs(tmp_path):
    layout = ROOT / "build" / "layout"
    if not (layout / "caval_string.jumps").exists():
        pytest.fail(f"{layout} has no jump report; run make layout first")
    from caval_model import report
    for corner, temperature in (("tt", 27), ("ss_cold", -40), ("ff_hot", 80)):
        tap_shift = shifts("other_draw.txt") if corner == "ss_cold" else None
        folder = write_run(tmp_path / "runs" / "spec" / "codes" / f"{corner}_sample_1", tap_shift=tap_shift)
        (folder / "header.spice").write_text(f"* {corner}\n.temp {temperature}\n")
        (folder / "command.log").write_text(run("--from", folder).stdout)
    text = report.write([tmp_path / "runs"], layout, "Run T is this test.")
    assert "Run T is this test." in text
    assert "comes from the model" in text
    for heading in ("## Model against the transistors", "## Linearity yield", "## Gradients and wiring of the drawn string",
                    "## Offset, gain and the error at the SiPM", "Worst error, trimmed, mV"):
        assert heading in text
    assert text.count("_sample_1 |") == 15
    assert "| tt | 0.068 | 10,000 of 10,000 | 0.013 |" in text
    assert text.count("| withheld |") == 1 and "| ss_cold | 1 |" in text


def test_report_needs_every_corner(tmp_path):
    from caval_model import report
    from caval_model.runs import RunError
    write_run(tmp_path / "runs" / "spec" / "codes" / "tt_sample_1")
    with pytest.raises(RunError, match="no codes bench run at ss_cold, ff_hot"):
        report.write([tmp_path / "runs"], ROOT / "build" / "layout", "")


def write_corners(root, readbacks):
    """Codes bench runs at the three corners, each sample's readback moved by (code 0, code 1023) in LSB."""
    folders = []
    for corner, temperature in (("tt", 27), ("ss_cold", -40), ("ff_hot", 80)):
        for number, moved in enumerate(readbacks.get(corner, [(0.0, 0.0)]), 1):
            folder = write_run(root / "spec" / "codes" / f"{corner}_sample_{number}")
            (folder / "header.spice").write_text(f"* {corner}\n.temp {temperature}\n")
            rows = np.loadtxt(folder / "trim.txt")
            rows[-1, 3:] += np.array(moved) * LSB
            write(folder / "trim.txt", rows)
            (folder / "command.log").write_text(run("--from", folder).stdout)
            folders.append(folder)
    return folders


def trimmed_row(text, corner):
    """Fields of the corner's row in the table of the trimmed budget."""
    table = text.split("Worst error, trimmed, mV")[1].split("\n\n")[0]
    rows = [line for line in table.splitlines() if line.startswith(f"| {corner} |")]
    assert len(rows) == 1, table
    return [field.strip() for field in rows[0].strip("|").split("|")]


@pytest.mark.parametrize("readbacks", [[(-0.7, -0.4), (0.0, 0.45)], [(0.0, 0.45), (-0.7, -0.4)]])
def test_report_trimmed_budget(tmp_path, readbacks):
    layout = ROOT / "build" / "layout"
    if not (layout / "caval_string.jumps").exists():
        pytest.fail(f"{layout} has no jump report; run make layout first")
    from caval_model import report
    write_corners(tmp_path / "runs", {"ss_cold": readbacks})
    text = report.write([tmp_path / "runs"], layout, "")
    plain = report.printed(tmp_path / "runs" / "spec" / "codes" / "tt_sample_1")
    base = plain["trimmed_offset_lsb"], plain["trimmed_span_lsb"]

    # Both ends down 0.7 and 0.4 give the worst offset and the worse end at code 0, and code 1023
    # up 0.45 in the other sample gives the worst span.
    row = trimmed_row(text, "ss_cold")
    print(row)
    worst = readbacks.index((-0.7, -0.4))
    assert row[1] == "2"
    assert float(row[4]) == pytest.approx(base[0] - 0.7, abs=1e-3)
    assert float(row[5]) == pytest.approx(base[1] + 0.45, abs=1e-3)
    assert float(row[6]) == pytest.approx(abs(base[0] - 0.7), abs=1e-3)
    assert row[-1].endswith(f"ss_cold_sample_{worst + 1}")

    # the bound at the SiPM: the worse end and the model's INL, times the gain
    inl = float(row[7])
    error = (float(row[6]) + inl) * LSB * 1e3
    assert float(row[8]) == pytest.approx(error, abs=1e-4)
    assert float(row[10].split(" mV")[0]) == pytest.approx(30 * error, abs=0.01)
    assert float(row[11].split(" mV")[0]) == pytest.approx(50 * error, abs=0.01)
    assert trimmed_row(text, "tt")[4] == f"{base[0]:.3f}"


@pytest.mark.parametrize("garble, message", [
    ("trim.txt", "holds no trim.txt, so its codes bench ran without the window-end trim"),
    ("command.log", "prints no trim_lo, trim_hi, trimmed_offset_lsb, trimmed_span_lsb"),
])
def test_report_needs_the_trim(tmp_path, garble, message):
    from caval_model import report
    from caval_model.runs import RunError
    folders = write_corners(tmp_path / "runs", {})
    if garble == "trim.txt":
        (folders[1] / "trim.txt").unlink()
    else:
        text = (folders[1] / "command.log").read_text()
        (folders[1] / "command.log").write_text("".join(line + "\n" for line in text.splitlines() if "trim" not in line))
    with pytest.raises(RunError, match=message):
        report.write([tmp_path / "runs"], ROOT / "build" / "layout", "")
