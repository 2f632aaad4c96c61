"""Bench post scripts"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lusgen.benches import glitch, linearity, multiplier, settling

ROOT = Path(__file__).resolve().parents[1]
GARBLED = ROOT / "tests" / "cases" / "bench_linearity_garbled.txt"
VDD = 3.3
CODES = 256
FIGURE = re.compile(r"^(\w+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)$")


def write_wrdata(path, scale, *vectors):
    """A file as ngspice's wrdata writes it, the scale before every vector."""
    lines = []
    for row in range(len(scale)):
        values = []
        for vector in vectors:
            values += [scale[row], vector[row]]
        lines.append(" ".join(f"{value: .8e}" for value in values) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def figures_of(output):
    """The figures printed, checking that every line is one."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        assert match, f"line {line!r} is not a figure"
        figures[match.group(1)] = float(match.group(2))
    return figures


def run_main(module, folder, capsys, vdd=VDD):
    """Exit status, stdout and stderr of a bench's main, the test's own lines kept apart."""
    earlier = capsys.readouterr().out
    code = module.main(["--dir", str(folder), "--vdd", str(vdd)])
    captured = capsys.readouterr()
    print(earlier + captured.err, end="")
    return code, captured.out, captured.err


def measured(module, folder, capsys, vdd=VDD):
    code, output, error = run_main(module, folder, capsys, vdd)
    assert code == 0, error
    return figures_of(output)


def refused(module, folder, capsys, message, vdd=VDD):
    code, output, error = run_main(module, folder, capsys, vdd)
    assert code != 0
    assert output == ""
    assert re.search(message, error), error
    return error


# linearity

LINEARITY_NAMES = {"dnl_max_lsb", "dnl_worst_code", "inl_max_lsb", "inl_worst_code", "inl_bsl_lsb",
                   "inl_bsl_worst_code", "gain_error_lsb", "gain_error_signed_lsb", "monotonic",
                   "iref_max_ua", "iref_worst_code"}


def ideal_ladder(vdd=VDD):
    return np.arange(CODES) / CODES * vdd


def peaked_current():
    """VREFH current of 50 uA at code 100, falling by 0.1 uA a code each side, as i(vrefh)."""
    codes = np.arange(CODES)
    return -(50.0 - 0.1 * np.abs(codes - 100)) * 1e-6


def ramp_with_steps(errors, vdd=VDD):
    """Output voltages whose DNL at each given code is exactly the given error.

    The other steps shrink together so that the full-scale span stays 255 ideal LSB.
    """
    steps = np.ones(CODES - 1)
    others = np.ones(CODES - 1, dtype=bool)
    for code, error in errors.items():
        steps[code] += error
        others[code] = False
    steps[others] -= sum(errors.values()) / others.sum()
    return np.concatenate([[0.0], np.cumsum(steps)]) * vdd / CODES


def write_linearity(folder, volts, current=None, codes=None):
    codes = np.arange(len(volts), dtype=float) if codes is None else codes
    current = peaked_current()[:len(volts)] if current is None else current
    write_wrdata(folder / "linearity.txt", codes, volts, current)


def test_linearity_ideal_ladder(tmp_path, capsys):
    print("checking that an ideal 8-bit ladder gives zero DNL and INL and the peak VREFH current")
    write_linearity(tmp_path, ideal_ladder())
    figures = measured(linearity, tmp_path, capsys)
    assert set(figures) == LINEARITY_NAMES

    # wrdata keeps 9 digits, about 1e-6 LSB at this LSB
    for name in ("dnl_max_lsb", "inl_max_lsb", "inl_bsl_lsb", "gain_error_lsb"):
        assert figures[name] < 1e-5, name
    assert figures["monotonic"] == 1
    assert figures["iref_max_ua"] == pytest.approx(50.0, abs=1e-4)
    assert figures["iref_worst_code"] == 100


def test_linearity_short_step_by_hand(tmp_path, capsys):
    # V(k) = k L up to code 127 and (k - 0.6) L from code 128, with L = VDD/256. The span is
    # 254.4 L, so V_LSB = 254.4 L / 255. The step from 127 to 128 is 0.4 L, so
    # DNL(127) = 0.4 x 255 / 254.4 - 1 = -0.599057 and every other DNL is
    # 255 / 254.4 - 1 = +0.002358. The largest |DNL| is 0.599057 at code 127. The gain error
    # is (254.4 L - 255 L) / L = -0.6 LSB.
    print("checking a step 0.6 LSB short from code 127 to 128: DNL 0.599057 LSB at code 127")
    step = VDD / CODES
    codes = np.arange(CODES)
    volts = np.where(codes <= 127, codes, codes - 0.6) * step
    write_linearity(tmp_path, volts)
    figures = measured(linearity, tmp_path, capsys)
    assert figures["dnl_max_lsb"] == pytest.approx(1 - 0.4 * 255 / 254.4, abs=1e-5)
    assert figures["dnl_max_lsb"] == pytest.approx(0.599057, abs=1e-5)
    assert figures["dnl_worst_code"] == 127
    assert figures["gain_error_signed_lsb"] == pytest.approx(-0.6, abs=1e-5)
    assert figures["gain_error_lsb"] == pytest.approx(0.6, abs=1e-5)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("first, second, code", [(0.30, -0.45, 200), (-0.45, 0.30, 40)])
def test_linearity_worst_of_two(tmp_path, capsys, first, second, code):
    print(f"checking DNL errors {first} at code 40 and {second} at code 200: worst at {code}")
    write_linearity(tmp_path, ramp_with_steps({40: first, 200: second}))
    figures = measured(linearity, tmp_path, capsys)
    assert figures["dnl_worst_code"] == code
    assert figures["dnl_max_lsb"] == pytest.approx(0.45, abs=1e-5)


def test_linearity_codes_out_of_order(tmp_path, capsys):
    print("checking that a sweep with codes 10 and 11 swapped is refused")
    codes = np.arange(CODES, dtype=float)
    codes[[10, 11]] = codes[[11, 10]]
    write_linearity(tmp_path, ideal_ladder(), codes=codes)
    refused(linearity, tmp_path, capsys, r"row 11: code 11 where code 10 belongs")


def test_linearity_scale_columns_differ(tmp_path, capsys):
    print("checking that a file whose two scale columns differ is refused")
    write_linearity(tmp_path, ideal_ladder())
    path = tmp_path / "linearity.txt"
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[2] = "6.00000000e+00"
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    refused(linearity, tmp_path, capsys, r"row 6: the scale before i\(vrefh\) is 6")


def test_linearity_garbled(tmp_path, capsys):
    print(f"checking that {GARBLED.name}, with a word for V(OUT) at code 128, is refused")
    (tmp_path / "linearity.txt").write_text(GARBLED.read_text())
    refused(linearity, tmp_path, capsys, r"line 129: 'open' is not a number")


def test_linearity_not_finite(tmp_path, capsys):
    print("checking that a NaN for V(OUT) at code 7 is refused")
    volts = ideal_ladder()
    volts[7] = np.nan
    write_linearity(tmp_path, volts)
    refused(linearity, tmp_path, capsys, r"line 8: ' ?nan' is not a finite number")


def test_linearity_missing_file(tmp_path, capsys):
    print("checking that a run folder without linearity.txt is refused")
    refused(linearity, tmp_path, capsys, r"linearity.txt is missing")


def test_linearity_short_file(tmp_path, capsys):
    print("checking that a file of 255 rows is refused")
    write_linearity(tmp_path, ideal_ladder()[:255])
    refused(linearity, tmp_path, capsys, r"255 rows where 256 belong")


def test_linearity_wrong_columns(tmp_path, capsys):
    print("checking that a file of two columns is refused")
    write_wrdata(tmp_path / "linearity.txt", np.arange(CODES, dtype=float), ideal_ladder())
    refused(linearity, tmp_path, capsys, r"line 1: 2 columns where 4 belong")


# settling

TAU = 150e-9
RISE_MIDDLE = 50.5e-9
FALL_MIDDLE = 1.5515e-6


def single_pole(rise_tau, fall_tau, stop=3.1e-6, high=VDD * 255 / 256, low=0.0):
    """Time every 1 ns and OUT of a single pole that starts at the middle of each input edge."""
    time = np.arange(int(round(stop / 1e-9)) + 1) * 1e-9
    rising = high - (high - low) * np.exp(-np.clip(time - RISE_MIDDLE, 0, None) / rise_tau)
    at_fall = high - (high - low) * math.exp(-(FALL_MIDDLE - RISE_MIDDLE) / rise_tau)
    falling = low + (at_fall - low) * np.exp(-np.clip(time - FALL_MIDDLE, 0, None) / fall_tau)
    return time, np.where(time < FALL_MIDDLE, rising, falling)


def write_settling(folder, time, volts):
    write_wrdata(folder / "settling.txt", time, volts)


def test_settling_single_pole(tmp_path, capsys):
    # A step of 255 LSB enters the band of 0.5 LSB when 255 e^(-t/tau) = 0.5, at
    # t = tau ln(510) = 150 ns x 6.23441 = 0.935162 us. The final values are taken at the end of
    # each hold, where OUT still lies 4.5e-5 (rising) and 3.3e-5 (falling) of the step short of
    # its asymptote, so the crossings come a little earlier, at 0.9317 and 0.9327 us.
    expected = TAU * math.log(510) * 1e6
    print(f"checking a single pole of 150 ns on both edges: t_settle within 1 % of {expected:.6f} us")
    write_settling(tmp_path, *single_pole(TAU, TAU))
    figures = measured(settling, tmp_path, capsys)
    assert set(figures) == {"t_settle_us", "t_settle_rise_us", "t_settle_fall_us"}
    print(f"rising {figures['t_settle_rise_us']:.6f} us, falling {figures['t_settle_fall_us']:.6f} us")
    assert figures["t_settle_us"] == pytest.approx(expected, rel=0.01)
    assert figures["t_settle_rise_us"] == pytest.approx(0.9317, abs=5e-4)
    assert figures["t_settle_fall_us"] == pytest.approx(0.9327, abs=5e-4)
    assert figures["t_settle_us"] == max(figures["t_settle_rise_us"], figures["t_settle_fall_us"])


@pytest.mark.parametrize("rise_tau, fall_tau, slower", [(TAU, 100e-9, "rise"), (100e-9, TAU, "fall")])
def test_settling_slower_edge(tmp_path, capsys, rise_tau, fall_tau, slower):
    print(f"checking time constants of {rise_tau * 1e9:g} ns rising and {fall_tau * 1e9:g} ns "
          f"falling: the {slower} edge sets t_settle")
    write_settling(tmp_path, *single_pole(rise_tau, fall_tau))
    figures = measured(settling, tmp_path, capsys)
    assert figures["t_settle_us"] == figures[f"t_settle_{slower}_us"]
    assert figures["t_settle_us"] == pytest.approx(TAU * math.log(510) * 1e6, rel=0.01)
    other = "fall" if slower == "rise" else "rise"
    assert figures[f"t_settle_{other}_us"] == pytest.approx(100e-9 * math.log(510) * 1e6, rel=0.01)


@pytest.mark.parametrize("rise_tau, fall_tau, edge", [(400e-9, TAU, "rising"), (TAU, 400e-9, "falling")])
def test_settling_not_settled(tmp_path, capsys, rise_tau, fall_tau, edge):
    # 400 ns needs 6.23 x 400 ns = 2.49 us, longer than the hold of 1.5 us
    print(f"checking that a {edge} edge of 400 ns, still moving at the end of its hold, is refused")
    write_settling(tmp_path, *single_pole(rise_tau, fall_tau))
    refused(settling, tmp_path, capsys, rf"not settled after the {edge} edge")


def test_settling_run_ends_early(tmp_path, capsys):
    print("checking that a run that ends at 2.5 us is refused")
    write_settling(tmp_path, *single_pole(TAU, TAU, stop=2.5e-6))
    refused(settling, tmp_path, capsys, r"ends at 2.5 us, before its stop time of 3.1 us")


def test_settling_no_step(tmp_path, capsys):
    print("checking that an OUT that never leaves code 0 is refused")
    time, _ = single_pole(TAU, TAU)
    write_settling(tmp_path, time, np.full_like(time, 1e-3))
    refused(settling, tmp_path, capsys, r"no full-scale step")


# glitch

STEP = VDD / CODES
SAMPLE = 0.1e-9


def mid_scale(bumps=(), stop=2.1e-6, flat=False):
    """Time every 0.1 ns and OUT stepping with the input from 127 to 128 and back.

    Each bump (start, end, height) adds height to OUT at the samples from start to end.
    """
    time = np.arange(int(round(stop / SAMPLE)) + 1) * SAMPLE
    up = np.clip((time - 100e-9) / 1e-9, 0, 1)
    down = np.clip((time - 1.101e-6) / 1e-9, 0, 1)
    volts = (127 + (np.zeros_like(time) if flat else up - down)) * STEP
    for start, end, height in bumps:
        volts = volts + np.where((time >= start - SAMPLE / 2) & (time <= end + SAMPLE / 2), height, 0.0)
    return time, volts


def write_glitch(folder, time, volts):
    write_wrdata(folder / "glitch.txt", time, volts)


@pytest.mark.parametrize("side", ["above", "below"])
def test_glitch_rectangle(tmp_path, capsys, side):
    # 30 mV outside the band for 40 ns is 1.2 nV*s. Linear interpolation adds a ramp of one
    # sample at each side, 30 mV x 0.1 ns = 0.003 nV*s, or 0.25 %. The band of the up
    # transition runs from code 127 to 128, so a dip from code 128 must go one LSB further.
    height = 30e-3 if side == "above" else -(30e-3 + STEP)
    print(f"checking a rectangle 30 mV {side} the band for 40 ns after the up edge: 1.2 nV*s")
    write_glitch(tmp_path, *mid_scale([(300e-9, 340e-9, height)]))
    figures = measured(glitch, tmp_path, capsys)
    assert set(figures) == {"energy_nvs", "energy_up_nvs", "energy_down_nvs"}
    assert figures["energy_up_nvs"] == pytest.approx(1.2, rel=0.005)
    assert figures["energy_down_nvs"] == 0
    assert figures["energy_nvs"] == figures["energy_up_nvs"]


def test_glitch_monotonic_step(tmp_path, capsys):
    print("checking that monotonic steps, one exponential, give no glitch")
    time, volts = mid_scale()
    approach = (time > 101e-9) & (time < 1.101e-6)
    volts[approach] = (128 - np.exp(-(time[approach] - 101e-9) / 50e-9)) * STEP

    # a dip that stays inside the band is no glitch either
    dip = (time > 1.2e-6) & (time < 1.3e-6)
    volts[dip] += 0.5 * STEP
    write_glitch(tmp_path, time, volts)
    figures = measured(glitch, tmp_path, capsys)
    assert figures["energy_up_nvs"] == 0
    assert figures["energy_down_nvs"] == 0
    assert figures["energy_nvs"] == 0


@pytest.mark.parametrize("up, down", [(30e-3, -15e-3), (15e-3, -30e-3)])
def test_glitch_larger_of_two(tmp_path, capsys, up, down):
    # 40 ns each, so 1.2 and 0.6 nV*s
    print(f"checking bumps of {up * 1e3:g} mV up and {down * 1e3:g} mV down: the larger is reported")
    write_glitch(tmp_path, *mid_scale([(300e-9, 340e-9, up), (1.2e-6, 1.24e-6, down)]))
    figures = measured(glitch, tmp_path, capsys)
    assert figures["energy_up_nvs"] == pytest.approx(abs(up) * 40, rel=0.005)
    assert figures["energy_down_nvs"] == pytest.approx(abs(down) * 40, rel=0.005)
    assert figures["energy_nvs"] == pytest.approx(1.2, rel=0.005)


def test_glitch_no_step(tmp_path, capsys):
    print("checking that an OUT that stays at code 127 is refused")
    write_glitch(tmp_path, *mid_scale(flat=True))
    refused(glitch, tmp_path, capsys, r"did not follow the code")


def test_glitch_run_ends_early(tmp_path, capsys):
    print("checking that a run that ends at 1.5 us is refused")
    write_glitch(tmp_path, *mid_scale(stop=1.5e-6))
    refused(glitch, tmp_path, capsys, r"ends at 1.5 us")


# multiplier

FRACS = np.arange(41) * 0.025


def write_multiplier(folder, errors=None, vdd=VDD, fracs=FRACS, default=0.0, shift=None):
    """Both runs of a linear transfer with the given gain error in LSB at each sweep index."""
    errors = errors or {}
    vrefh = vdd * fracs
    span = vrefh - vdd / 2
    error = np.array([errors.get(index, default) for index in range(len(fracs))])
    low = np.full_like(fracs, vdd / 2)
    high = vdd / 2 + (CODES - 1 + error) * span / CODES
    write_wrdata(folder / "multiplier0.txt", fracs, vrefh, low)
    high_vrefh = vrefh if shift is None else vrefh + shift
    write_wrdata(folder / "multiplier255.txt", fracs, high_vrefh, high)


def test_multiplier_known_gain_error(tmp_path, capsys):
    print("checking a linear transfer with a gain error of -0.35 LSB at every VREFH")
    write_multiplier(tmp_path, default=-0.35)
    figures = measured(multiplier, tmp_path, capsys)
    assert set(figures) == {"gain_error_lsb", "gain_error_worst_vrefh_v", "gain_error_signed_lsb"}
    assert figures["gain_error_lsb"] == pytest.approx(0.35, abs=1e-5)
    assert figures["gain_error_signed_lsb"] == pytest.approx(-0.35, abs=1e-5)


@pytest.mark.parametrize("errors, vrefh, signed", [({36: 0.45, 2: -0.3}, 2.97, 0.45),
                                                   ({36: 0.3, 2: -0.45}, 0.165, -0.45)])
def test_multiplier_worst_point(tmp_path, capsys, errors, vrefh, signed):
    print(f"checking gain errors {errors} by sweep index: worst {signed} at VREFH {vrefh} V")
    write_multiplier(tmp_path, errors, default=0.1)
    figures = measured(multiplier, tmp_path, capsys)
    assert figures["gain_error_lsb"] == pytest.approx(abs(signed), abs=1e-5)
    assert figures["gain_error_signed_lsb"] == pytest.approx(signed, abs=1e-5)
    assert figures["gain_error_worst_vrefh_v"] == pytest.approx(vrefh, abs=1e-6)


def test_multiplier_skips_small_spans(tmp_path, capsys):
    # At 3.34 V VREFL is 1.67 V. Sweep 0.625 puts VREFH at 2.0875 V, 0.4175 V above VREFL, and
    # sweep 0.375 as far below, so both are skipped. Sweep 0.65 puts it at 2.171 V, 0.501 V
    # above, so its error counts.
    print("checking that errors of 50 LSB 0.4175 V from VREFL are skipped and 0.9 LSB at 0.501 V is not")
    write_multiplier(tmp_path, {25: 50.0, 15: -50.0, 26: 0.9}, vdd=3.34, default=0.1)
    figures = measured(multiplier, tmp_path, capsys, vdd=3.34)
    assert figures["gain_error_lsb"] == pytest.approx(0.9, abs=1e-5)
    assert figures["gain_error_worst_vrefh_v"] == pytest.approx(2.171, abs=1e-6)


def test_multiplier_vrefh_mismatch(tmp_path, capsys):
    print("checking that VREFH 10 mV apart in the two runs is refused")
    shift = np.zeros_like(FRACS)
    shift[10] = 0.01
    write_multiplier(tmp_path, shift=shift)
    refused(multiplier, tmp_path, capsys, r"row 11: VREFH is 0.825 V in .* and 0.835 V in .* differ")


def test_multiplier_other_supply(tmp_path, capsys):
    print("checking that files written at 3.3 V are refused at a supply of 3.0 V")
    write_multiplier(tmp_path)
    refused(multiplier, tmp_path, capsys, r"another supply", vdd=3.0)


@pytest.mark.parametrize("fracs, message", [(np.arange(9) * 0.025 + 0.4, r"0 points .* and 0 below"),
                                            (np.arange(21) * 0.025 + 0.5, r"14 points .* and 0 below")])
def test_multiplier_too_few_points(tmp_path, capsys, fracs, message):
    print(f"checking that a sweep from {fracs[0]:g} to {fracs[-1]:g} is refused")
    write_multiplier(tmp_path, fracs=fracs)
    refused(multiplier, tmp_path, capsys, message)


def test_multiplier_missing_run(tmp_path, capsys):
    print("checking that a run folder without multiplier255.txt is refused")
    write_multiplier(tmp_path)
    (tmp_path / "multiplier255.txt").unlink()
    refused(multiplier, tmp_path, capsys, r"multiplier255.txt is missing")


# each main

BENCHES = {
    "linearity": (linearity, lambda folder: write_linearity(folder, ideal_ladder()), LINEARITY_NAMES),
    "settling": (settling, lambda folder: write_settling(folder, *single_pole(TAU, TAU)),
                 {"t_settle_us", "t_settle_rise_us", "t_settle_fall_us"}),
    "glitch": (glitch, lambda folder: write_glitch(folder, *mid_scale([(300e-9, 340e-9, 0.03)])),
               {"energy_nvs", "energy_up_nvs", "energy_down_nvs"}),
    "multiplier": (multiplier, lambda folder: write_multiplier(folder, default=0.2),
                   {"gain_error_lsb", "gain_error_worst_vrefh_v", "gain_error_signed_lsb"}),
}


def signoff_environment(folder=None):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt", SIGNOFF_SEED="1")
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return environment


@pytest.mark.parametrize("bench", BENCHES)
def test_main_prints_only_figures(tmp_path, bench):
    print(f"checking that python -m lusgen.benches.{bench} prints only its figures on stdout")
    _, write, names = BENCHES[bench]
    write(tmp_path)
    done = subprocess.run([sys.executable, "-m", f"lusgen.benches.{bench}"], cwd=ROOT,
                          env=signoff_environment(tmp_path), capture_output=True, text=True)
    print(done.stderr, end="")
    assert done.returncode == 0, done.stderr
    assert set(figures_of(done.stdout)) == names
    assert " = " not in done.stderr


@pytest.mark.parametrize("bench", BENCHES)
def test_main_without_signoff_dir(bench):
    print(f"checking that python -m lusgen.benches.{bench} without SIGNOFF_DIR fails with a message")
    done = subprocess.run([sys.executable, "-m", f"lusgen.benches.{bench}"], cwd=ROOT,
                          env=signoff_environment(), capture_output=True, text=True)
    print(done.stderr, end="")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("bench", BENCHES)
def test_main_without_signoff_vdd(tmp_path, monkeypatch, capsys, bench):
    print(f"checking that the {bench} main without SIGNOFF_VDD or --vdd fails with a message")
    module, write, _ = BENCHES[bench]
    write(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    earlier = capsys.readouterr().out
    code = module.main(["--dir", str(tmp_path)])
    captured = capsys.readouterr()
    print(earlier + captured.err, end="")
    assert code != 0
    assert captured.out == ""
    assert "SIGNOFF_VDD" in captured.err


@pytest.mark.parametrize("bench", BENCHES)
def test_main_missing_run_folder(tmp_path, capsys, bench):
    print(f"checking that the {bench} main refuses a run folder that does not exist")
    module, _, _ = BENCHES[bench]
    refused(module, tmp_path / "nowhere", capsys, r"run folder .*nowhere does not exist")
