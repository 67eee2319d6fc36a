import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rangeflip import noise  # noqa: E402
from rangeflip.noise import NoiseInputError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
T = 40e-9
TF = 60e-9


def log_grid(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return start * 10 ** (np.arange(count + 1) / per_decade)


def write_spectrum(path, freq, density):
    path.write_text("".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(freq, density)))
    return path


def run_estimator(*args, env_extra=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_extra or {})
    return subprocess.run(
        [sys.executable, str(ROOT / "rangeflip" / "noise.py"), *args],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )


@pytest.fixture(scope="module")
def frame_folder(tmp_path_factory):
    """The frame case with its device spectra, written by ngspice from blocks.cir."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("frame") / "run"
    shutil.copytree(CASES / "frame", folder)
    shutil.copy(CASES / "blocks.cir", folder)
    done = subprocess.run(["ngspice", "-b", "blocks.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# White spectra

def test_white_spectrum_gives_sqrt_s_over_t():
    freq, density = noise.read_spectrum(CASES / "white.dat")
    assert len(freq) == 61
    # sqrt(S/T) for 2 pA/sqrt(Hz) over 40 ns is 10 nA
    assert noise.spectrum_noise(freq, density) * 1e9 == pytest.approx(10.0, rel=0.02)


def test_wide_white_spectrum_is_within_a_permille():
    freq = log_grid(1e3, 1e11, 20)
    density = np.full(len(freq), 3e-12)
    assert noise.spectrum_noise(freq, density) * 1e9 == pytest.approx(15.0, rel=1e-3)


def test_rising_spectrum_against_dense_reference():
    # Most of this variance sits above 100 MHz, where |W|^2 ripples fastest
    def density(f):
        return 1e-12 * (1 + f / 10e6)

    fine = np.unique(np.concatenate([np.geomspace(1e5, 1e7, 4000), np.arange(1e7, 1e10 + 1, 2e4)]))
    weight = 4 * np.sin(np.pi * fine * T) ** 2 * np.sin(np.pi * fine * (T + TF)) ** 2 / (np.pi * fine * T) ** 2
    reference = np.trapezoid(density(fine) ** 2 * weight, fine)

    freq = log_grid(1e5, 1e10, 20)
    assert noise.spectrum_variance(freq, density(freq)) / reference == pytest.approx(1.0, abs=0.01)


def test_unequal_windows_add_their_halves():
    # white densities of 2 and 1 pA/sqrt(Hz): the windows do not overlap, so (a^2 + b^2)/(2T)
    freq = log_grid(1e3, 1e11, 20)
    expected = math.sqrt((2e-12**2 + 1e-12**2) / (2 * T))
    both = noise.window_variance(freq, np.full(len(freq), 2e-12), np.full(len(freq), 1e-12))
    swapped = noise.window_variance(freq, np.full(len(freq), 1e-12), np.full(len(freq), 2e-12))
    assert math.sqrt(both) == pytest.approx(expected, rel=2e-3)
    assert math.sqrt(swapped) == pytest.approx(expected, rel=2e-3)


def test_ngspice_resistor_spectrum_gives_4kt_over_r():
    freq, density = noise.read_spectrum(CASES / "resistor.dat")
    # 4kT/R of 8.8 kOhm at 27 C over a 40 ns window
    assert noise.spectrum_noise(freq, density) * 1e9 == pytest.approx(6.862, rel=0.01)


# Weighting function

def test_weighting_windows():
    t = np.array([-1e-9, 1e-9, 39e-9, 41e-9, 99e-9, 101e-9, 139e-9, 141e-9])
    assert list(noise.weighting(t)) == [0, -1, -1, 0, 0, 1, 1, 0]


def test_swapped_window_order_flips_sign():
    t = np.linspace(-20e-9, 160e-9, 18001)
    baseline_first = noise.weighting(t, T, TF, first="baseline")
    signal_first = noise.weighting(t, T, TF, first="signal")
    assert np.count_nonzero(baseline_first) > 0
    assert np.array_equal(signal_first, -baseline_first)
    assert np.sum(signal_first**2) == np.sum(baseline_first**2)

    f = np.array([1e6, 5e6, 12.3e6, 37e6, 80e6])
    swapped = noise.weighting_transform(f, T, TF, first="signal")
    assert np.allclose(swapped, -noise.weighting_transform(f, T, TF))
    assert np.allclose(np.abs(swapped) ** 2, noise.weight_squared(f, T, TF), rtol=1e-12)


def test_step_at_flattop_start_reads_plus_t():
    dt = 0.01e-9
    t = np.arange(-20e-9, 160e-9, dt) + dt / 2
    for first, sign in (("baseline", 1), ("signal", -1)):
        w = noise.weighting(t, T, TF, first=first)
        charge_per_amp = np.sum(w[t >= T]) * dt
        assert charge_per_amp / T == pytest.approx(sign, abs=1e-3)
        # a step before the baseline cancels
        assert abs(np.sum(w[t >= 0]) * dt) < 1e-3 * T


def test_transform_matches_numerical_fourier_integral():
    dt = 0.01e-9
    t = np.arange(0, 2 * T + TF, dt) + dt / 2
    w = noise.weighting(t, T, TF)
    for f in (1e6, 5e6, 12.3e6, 37e6, 80e6):
        numerical = np.sum(w * np.exp(-2j * np.pi * f * t)) * dt
        assert abs(noise.weighting_transform(f, T, TF) - numerical) < 1e-3 * T


def test_weight_at_first_lobe():
    # 4 sinc^2(0.2), the first lobe at 1/(2(T + Tf))
    assert noise.weight_squared(5e6) / T**2 == pytest.approx(3.5006, rel=1e-4)
    assert noise.weight_squared(0.0) == 0.0


def test_narrow_band_lands_at_its_weight():
    floor = 1e-15
    level = 1e-10
    coarse = log_grid(1e5, 1e10, 50)

    def band_variance(low, high):
        dense = np.arange(low - 0.5e6, high + 0.5e6, 5e3)
        edges = np.array([low - 1e3, low, high, high + 1e3])
        freq = np.unique(np.concatenate([coarse, dense, edges]))
        density = np.where((freq >= low) & (freq <= high), level, floor)
        return noise.spectrum_variance(freq, density) - floor**2 / T

    lobe = band_variance(4.9e6, 5.1e6)
    null = band_variance(9.9e6, 10.1e6)
    assert lobe / (level**2 * 0.2e6) == pytest.approx(3.50, rel=0.02)
    assert null < 0.01 * lobe


# Bad spectra

def test_truncated_file_fails():
    with pytest.raises(NoiseInputError, match="truncated last line"):
        noise.read_spectrum(CASES / "truncated.dat")


def test_non_numeric_field_fails():
    with pytest.raises(NoiseInputError, match="line 12: non-numeric field"):
        noise.read_spectrum(CASES / "garbled_field.dat")


def test_wrong_column_count_fails():
    with pytest.raises(NoiseInputError, match="line 30: expected 2 columns .* got 4"):
        noise.read_spectrum(CASES / "garbled_columns.dat")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseInputError, match="no such file"):
        noise.read_spectrum(tmp_path / "inoise.dat")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(NoiseInputError, match="empty file"):
        noise.read_spectrum(path)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda f, d: (f, np.where(np.arange(len(d)) == 20, np.nan, d)), "NaN or infinite value at point 21"),
        (lambda f, d: (f, np.where(np.arange(len(d)) == 20, -d, d)), "negative density at point 21"),
        (lambda f, d: (f[[*range(20), 21, 20, *range(22, len(f))]], d), "not increasing at point 22"),
        (lambda f, d: (f[1:], d[1:]), "must start at or below 1e\\+06 Hz"),
        (lambda f, d: (f[:-1], d[:-1]), "must reach 1e\\+09 Hz"),
        (lambda f, d: (f[::3], d[::3]), "too coarse"),
    ],
    ids=["nan", "negative", "non_monotonic", "starts_high", "ends_low", "coarse"],
)
def test_bad_spectrum_fails(tmp_path, edit, message):
    freq, density = edit(*noise.read_spectrum(CASES / "white.dat"))
    path = write_spectrum(tmp_path / "bad.dat", freq, density)
    with pytest.raises(NoiseInputError, match=message):
        noise.spectrum_noise(*noise.read_spectrum(path))


def test_header_line_fails(tmp_path):
    path = tmp_path / "named.dat"
    path.write_text(" frequency       inoise_spectrum\n" + (CASES / "white.dat").read_text())
    with pytest.raises(NoiseInputError, match="line 1: non-numeric field"):
        noise.read_spectrum(path)


# Sampled terms, C_f = 1.6 pF, C_sum = 0.5 pF, C_iin = 0.2 pF, C_hold = 1 pF

@pytest.mark.parametrize("temp, expected_na", [(27, 2.0357), (85, 2.2237)])
def test_reset_term(temp, expected_na):
    assert noise.reset_noise(1.6e-12, temp, T) * 1e9 == pytest.approx(expected_na, rel=1e-3)


@pytest.mark.parametrize("temp, expected_na", [(27, 1.6094), (85, 1.7580)])
def test_summing_node_term(temp, expected_na):
    assert noise.summing_node_noise(0.5e-12, temp, T) * 1e9 == pytest.approx(expected_na, rel=1e-3)


@pytest.mark.parametrize("temp, expected_na", [(27, 1.4394), (85, 1.5723)])
def test_input_node_term(temp, expected_na):
    assert noise.input_node_noise(0.2e-12, temp, T) * 1e9 == pytest.approx(expected_na, rel=1e-3)


@pytest.mark.parametrize("temp, expected_na", [(27, 2.5750), (85, 2.8128)])
def test_hold_term(temp, expected_na):
    assert noise.hold_noise(1e-12, 1.6e-12, temp, T) * 1e9 == pytest.approx(expected_na, rel=1e-3)


def test_sampled_terms_together():
    caps = {"cf": 1.6e-12, "cf_baseline": 1.6e-12, "csum": 0.5e-12, "ciin": 0.2e-12, "chold": 1e-12, "temp": 85.0,
            "t_window": T, "t_flattop": TF}
    terms = noise.sampled_terms(caps)
    assert math.hypot(*terms.values()) * 1e9 == pytest.approx(4.2917, rel=1e-3)


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(NoiseInputError, match="below absolute zero"):
        noise.reset_noise(1.6e-12, -300, T)


# Capacitance file

CAPS = "cf = 1.6e-12\ncf_baseline = 1.6e-12\ncsum = 0.5e-12\nciin = 0.2e-12\n"

@pytest.mark.parametrize(
    "text, message",
    [
        (CAPS + "temp = 85\n", "missing chold"),
        (CAPS + "chold = 1e-12\ntemp = 85\nc_add = 1e-13\n", "unknown name 'c_add'"),
        (CAPS.replace("cf = 1.6e-12", "cf = 1.6", 1) + "chold = 1e-12\ntemp = 85\n", "cf = 1.6 is not a capacitance"),
        (CAPS + "chold = 1e-12\ntemp = 358.15\n", "not a temperature in C"),
        (CAPS + "chold = 1e-12\ntemp 85\n", "expected 'name = value'"),
        ("cf = 1.6e-12\n" + CAPS + "chold = 1e-12\ntemp = 85\n", "cf given twice"),
        (CAPS.replace("cf = 1.6e-12", "cf = 1.6p", 1) + "chold = 1e-12\ntemp = 85\n", "cf is not a number"),
    ],
    ids=["missing", "unknown", "picofarads", "kelvin", "no_equals", "twice", "suffix"],
)
def test_bad_caps_fail(tmp_path, text, message):
    path = tmp_path / "noise_caps.txt"
    path.write_text(text)
    with pytest.raises(NoiseInputError, match=message):
        noise.read_caps(path)


def test_caps_defaults_and_comments(tmp_path):
    path = tmp_path / "noise_caps.txt"
    path.write_text("# gain 1\ncf = 1.6e-12\ncf_baseline = 1.7e-12\n\ncsum = 5e-13\nciin = 2e-13\nchold = 1e-12\n"
                    "temp = -40\nt_flattop = 7e-8\n")
    caps = noise.read_caps(path)
    assert caps == {"cf": 1.6e-12, "cf_baseline": 1.7e-12, "csum": 5e-13, "ciin": 2e-13, "chold": 1e-12,
                    "temp": -40.0, "t_window": T, "t_flattop": 7e-8}


# Command

def test_command_on_frame_folder(frame_folder):
    result = run_estimator("--dir", str(frame_folder))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["spectrum_na"] == pytest.approx(10.0, rel=0.005)
    assert values["sampled_na"] == pytest.approx(4.292, rel=1e-3)
    assert values["inoise_na"] == pytest.approx(math.hypot(10.0, 4.2917), rel=0.005)
    assert values["spectrum_cal_na"] == pytest.approx(8.0, rel=0.005)
    assert values["inoise_cal_na"] == pytest.approx(math.hypot(8.0, 4.2917), rel=0.005)
    # closing the loop removes sqrt(10^2 - 8^2) = 6 nA in quadrature
    assert values["cal_loop_effect_na"] == pytest.approx(-6.0, rel=0.01)
    assert "not a periodic noise analysis" in result.stdout


def test_block_shares_from_device_spectra(frame_folder):
    result = noise.estimate_folder(frame_folder)
    # 4kT/R of 100 MOhm at 85 C over a 40 ns window is 70.3 pA; 400 and 800 MOhm give a half and 1/sqrt(8)
    assert result["ota_share"] == pytest.approx(70.32e-12, rel=0.01)
    assert result["pedestal_share"] == pytest.approx(result["ota_share"] / 2, rel=1e-3)
    assert result["bench_share"] == pytest.approx(result["ota_share"] / math.sqrt(8), rel=1e-3)


def test_device_totals_drop_the_parts():
    ones = np.ones(3)
    vectors = {name: ones for name in ("frequency", "onoise_spectrum", "onoise.m.xdut.xota.xm2.msky130_nfet",
                                       "onoise.m.xdut.xota.xm2.msky130_nfet.id", "onoise.m.xdut.xota.xm2.msky130_nfet.1overf",
                                       "onoise_r.xdut.xpedestal.xr0a.rbody", "onoise_r.xdut.xpedestal.xr0a.rbody_thermal",
                                       "onoise_rsupply", "onoise_rsupply_1overf")}
    totals = noise.device_totals(vectors)
    assert sorted(totals) == ["m.xdut.xota.xm2.msky130_nfet", "r.xdut.xpedestal.xr0a.rbody", "rsupply"]
    assert [noise.block_of(name) for name in sorted(totals)] == ["ota", "pedestal", "bench"]
    assert noise.block_of("m.xdut.xflip.xm87.msky130_pfet") == "flip_network"


def test_cut_off_raw_fails(frame_folder, tmp_path):
    data = (frame_folder / "noise_signal.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: len(data) - 100])
    with pytest.raises(NoiseInputError, match="cut off"):
        noise.read_raw_plot(path)
    path.write_bytes(data[:200])
    with pytest.raises(NoiseInputError, match="cut off"):
        noise.read_raw_plot(path)


def test_raw_without_device_spectra_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (CASES / "blocks.cir").read_text().replace("2g 1\n", "2g\n")
    (tmp_path / "plain.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "plain.cir"], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    with pytest.raises(NoiseInputError, match="no device spectra"):
        noise.block_densities(tmp_path / "noise_signal.raw", 1e-12)


def test_command_reads_signoff_dir(frame_folder):
    result = run_estimator(env_extra={"SIGNOFF_DIR": str(frame_folder), "SIGNOFF_TEMP": "85"})
    assert result.returncode == 0, result.stderr
    assert "inoise_na" in figures(result.stdout)


def test_command_fails_on_corner_temperature_mismatch(frame_folder):
    result = run_estimator("--dir", str(frame_folder), env_extra={"SIGNOFF_TEMP": "-40"})
    assert result.returncode != 0
    assert "corner runs at -40 C" in result.stderr
    assert "inoise_na" not in result.stdout


@pytest.mark.parametrize("removed", ["inoise_baseline.dat", "inoise_signal.dat", "inoise_cal.dat", "noise_caps.txt",
                                     "noise_baseline.raw", "noise_signal.raw"])
def test_command_fails_on_missing_file(frame_folder, tmp_path, removed):
    shutil.copytree(frame_folder, tmp_path / "run")
    (tmp_path / "run" / removed).unlink()
    result = run_estimator("--dir", str(tmp_path / "run"))
    assert result.returncode != 0
    assert f"missing {removed}" in result.stderr
    assert result.stdout == ""


def test_command_fails_on_bad_spectrum(frame_folder, tmp_path):
    shutil.copytree(frame_folder, tmp_path / "run")
    shutil.copy(CASES / "truncated.dat", tmp_path / "run" / "inoise_cal.dat")
    result = run_estimator("--dir", str(tmp_path / "run"))
    assert result.returncode != 0
    assert "inoise_cal.dat: truncated last line" in result.stderr
    assert result.stdout == ""


def test_command_fails_without_folder():
    result = run_estimator()
    assert result.returncode != 0
    assert "give --dir or set SIGNOFF_DIR" in result.stderr


def test_command_lists_the_largest_devices(frame_folder):
    result = run_estimator("--dir", str(frame_folder), "--devices", "2")
    assert result.returncode == 0, result.stderr
    listed = [line.split() for line in result.stdout.splitlines() if line.startswith("#")]
    assert [fields[-1] for fields in listed] == ["r.xdut.xota.r1", "r.xdut.xpedestal.r1"]
    assert float(listed[0][1]) == pytest.approx(0.0703, rel=0.01)
