#!/usr/bin/env python3
"""Input-referred noise of the flip-capacitor channel, estimated from .noise spectra."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T_WINDOW = 40e-9
T_FLATTOP = 60e-9

BASELINE_FILE = "inoise_baseline.dat"
SIGNAL_FILE = "inoise_signal.dat"
CAL_SPECTRUM_FILE = "inoise_cal.dat"
BASELINE_RAW = "noise_baseline.raw"
SIGNAL_RAW = "noise_signal.raw"
CAPS_FILE = "noise_caps.txt"

# Channel instances and the cells they hold
BLOCKS = {"xcascode": "cascode", "xpedestal": "pedestal", "xota": "ota", "xflip": "flip_network",
          "xinverting": "inverting_stage"}

# Coarser grids misplace a peak when the density is interpolated between points.
MIN_POINTS_PER_DECADE = 10

CAPS_REQUIRED = ("cf", "cf_baseline", "csum", "ciin", "chold", "temp")
CAPS_OPTIONAL = {"t_window": T_WINDOW, "t_flattop": T_FLATTOP}

# Plausible SI ranges, to catch a value written in pF, ns or kelvin
CAPS_RANGES = {
    "cf": (1e-15, 1e-9, "a capacitance in F"),
    "cf_baseline": (1e-15, 1e-9, "a capacitance in F"),
    "ciin": (1e-15, 1e-9, "a capacitance in F"),
    "csum": (1e-15, 1e-9, "a capacitance in F"),
    "chold": (1e-15, 1e-9, "a capacitance in F"),
    "temp": (-100.0, 200.0, "a temperature in C"),
    "t_window": (1e-10, 1e-3, "a time in s"),
    "t_flattop": (0.0, 1e-3, "a time in s"),
}


class NoiseInputError(ValueError):
    pass


# Weighting function

def weighting(t, t_window=T_WINDOW, t_flattop=T_FLATTOP, first="baseline"):
    """w(t) with t = 0 at the start of the first window: -1 over the baseline, +1 over the signal."""
    if first not in ("baseline", "signal"):
        raise ValueError(f"first must be 'baseline' or 'signal', not {first!r}")
    t = np.asarray(t, dtype=float)
    second_start = t_window + t_flattop
    in_first = (t >= 0) & (t < t_window)
    in_second = (t >= second_start) & (t < second_start + t_window)
    w = in_second.astype(float) - in_first.astype(float)
    return w if first == "baseline" else -w


def weighting_transform(f, t_window=T_WINDOW, t_flattop=T_FLATTOP, first="baseline"):
    """W(f), the integral of w(t) exp(-j 2 pi f t) dt, in seconds."""
    if first not in ("baseline", "signal"):
        raise ValueError(f"first must be 'baseline' or 'signal', not {first!r}")
    f = np.asarray(f, dtype=float)
    box = t_window * np.sinc(f * t_window) * np.exp(-1j * np.pi * f * t_window)
    shift = np.exp(-2j * np.pi * f * (t_window + t_flattop))
    transform = box * (shift - 1)
    return transform if first == "baseline" else -transform


def weight_squared(f, t_window=T_WINDOW, t_flattop=T_FLATTOP):
    """|W(f)|^2 in s^2, the same for either window order."""
    f = np.asarray(f, dtype=float)
    return (2 * t_window * np.sinc(f * t_window) * np.sin(np.pi * f * (t_window + t_flattop))) ** 2


# Spectrum

def band_limits(t_window=T_WINDOW, t_flattop=T_FLATTOP):
    """Highest allowed first frequency and lowest allowed last frequency of a spectrum."""
    # 1 MHz and 1 GHz for the 40/60/40 ns frame. Outside them a white spectrum keeps
    # 0.5% of its variance below (rising as f^3) and 0.25% above (falling as 1/f).
    return 0.14 / (2 * t_window + t_flattop), 40.0 / t_window


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise NoiseInputError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseInputError(f"{path}: cannot read ({error})") from None


def read_spectrum(path):
    """Frequency (Hz) and density (A/sqrt(Hz)) from ngspice's `wrdata FILE inoise_spectrum`."""
    path = Path(path)
    text = read_text(path)

    if not text.strip():
        raise NoiseInputError(f"{path}: empty file")
    # wrdata ends every line with a newline, so a missing one means a cut-off write
    if not text.endswith("\n"):
        raise NoiseInputError(f"{path}: truncated last line (no newline at the end of the file)")

    freq = []
    density = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise NoiseInputError(
                f"{path}, line {number}: expected 2 columns (frequency, density), got {len(fields)}: {line.strip()!r}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseInputError(f"{path}, line {number}: non-numeric field in {line.strip()!r}") from None
        freq.append(values[0])
        density.append(values[1])

    return np.array(freq), np.array(density)


def check_spectrum(freq, density, t_window=T_WINDOW, t_flattop=T_FLATTOP, source="spectrum"):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise NoiseInputError(f"{source}: frequency and density must be 1-D and of equal length")
    if len(freq) < 2:
        raise NoiseInputError(f"{source}: fewer than 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseInputError(f"{source}: NaN or infinite value at point {_first(~np.isfinite(freq + density))}")
    if np.any(freq <= 0):
        raise NoiseInputError(f"{source}: frequency not positive at point {_first(freq <= 0)}")
    if np.any(np.diff(freq) <= 0):
        raise NoiseInputError(f"{source}: frequencies not increasing at point {_first(np.diff(freq) <= 0) + 1}")
    if np.any(density < 0):
        raise NoiseInputError(f"{source}: negative density at point {_first(density < 0)}")

    largest_ratio = np.max(freq[1:] / freq[:-1])
    if largest_ratio > 10 ** (1 / MIN_POINTS_PER_DECADE) * (1 + 1e-6):
        raise NoiseInputError(
            f"{source}: frequency grid too coarse (a step of x{largest_ratio:.3g}, "
            f"fewer than {MIN_POINTS_PER_DECADE} points a decade)"
        )

    f_low, f_high = band_limits(t_window, t_flattop)
    if freq[0] > f_low * (1 + 1e-6):
        raise NoiseInputError(f"{source}: starts at {freq[0]:.4g} Hz, must start at or below {f_low:.4g} Hz")
    if freq[-1] < f_high * (1 - 1e-6):
        raise NoiseInputError(f"{source}: ends at {freq[-1]:.4g} Hz, must reach {f_high:.4g} Hz")
    return freq, density


def _first(mask):
    # 1-based, to match the line numbers of a wrdata file
    return int(np.flatnonzero(mask)[0]) + 1


def window_variance(freq, baseline, signal, t_window=T_WINDOW, t_flattop=T_FLATTOP, source="spectrum"):
    """Variance (A^2) of the estimate Q/T with each window's own one-sided density in A/sqrt(Hz).

    A source seen through the two switch states is taken as fully correlated
    between the windows, with the same phase, so its weight is
    T^2 sinc^2(fT) |b - s exp(-j 2 pi f (T + Tf))|^2, which is |W(f)|^2 when
    both densities are equal. The densities are interpolated linearly in log f
    between the file's points, onto a grid fine enough for the ripple of the
    weight, and integrated with the trapezoid rule. Nothing is added outside
    the file's band.
    """
    freq, baseline = check_spectrum(freq, baseline, t_window, t_flattop, source)
    freq, signal = check_spectrum(freq, signal, t_window, t_flattop, source)

    # The fastest ripple of the weight has a period of 1/(2T + Tf) in f: 32 points a period
    step = 1 / (32 * (2 * t_window + t_flattop))
    log_freq = np.log(freq)
    variance = 0.0
    for index in range(len(freq) - 1):
        count = max(32, math.ceil((freq[index + 1] - freq[index]) / step))
        f = np.linspace(freq[index], freq[index + 1], count + 1)
        fraction = (np.log(f) - log_freq[index]) / (log_freq[index + 1] - log_freq[index])
        b = baseline[index] + (baseline[index + 1] - baseline[index]) * fraction
        s = signal[index] + (signal[index + 1] - signal[index]) * fraction
        box = (t_window * np.sinc(f * t_window)) ** 2
        cross = np.cos(2 * np.pi * f * (t_window + t_flattop))
        variance += np.trapezoid(box * (b * b + s * s - 2 * b * s * cross), f)
    return variance / t_window**2


def spectrum_variance(freq, density, t_window=T_WINDOW, t_flattop=T_FLATTOP, source="spectrum"):
    """Variance (A^2) of the window estimate Q/T for one density in both windows."""
    return window_variance(freq, density, density, t_window, t_flattop, source)


def spectrum_noise(freq, density, t_window=T_WINDOW, t_flattop=T_FLATTOP, source="spectrum"):
    """RMS input current (A) of the window estimate."""
    return math.sqrt(spectrum_variance(freq, density, t_window, t_flattop, source))


# Sampled terms
#
# .noise cannot see charge frozen when a switch opens. Each term is a charge q left
# in the output, read as a current q/T. S_rst opens at both window starts. At the
# baseline start the summing-node island is plate A of C_f plus C_sum, so it freezes
# kT (C_f + C_sum), taken here as the reset term plus one summing-node sample.
#
# The rangeflip architecture (Budgets, Noise) gives 3.9 nA at 85 C for these terms,
# and the rangeflip design review of the first plan quotes 3.5 nA beside it, which
# fits 27 C. With C_f = 1.6 pF, C_sum = 0.5 pF and a 1 pF hold we get 2.22, 1.76 and
# 2.81 nA, 3.99 nA in all (3.66 nA at 27 C). Counting the summing node once gives
# 3.80 nA (3.47 nA at 27 C), so the budget appears to count one summing-node sample.
# We count two because S_rst opens with fresh noise at the signal start too. The
# 0.2 nA moves the 13 nA total by under 0.1 nA.

def _kt(temp_c):
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise NoiseInputError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * kelvin


def reset_noise(cf, temp_c, t_window=T_WINDOW):
    """Charge left on C_f when S_rst opens at the baseline start, as an rms current (A)."""
    # i = sqrt(kT C_f) / T
    # The reset charge rides on C_f through the flip with the baseline charge, so it is
    # subtracted with the baseline. Nothing resets C_f between the windows, so the
    # difference neither cancels it nor doubles it. It stays once, at full weight.
    return math.sqrt(_kt(temp_c) * cf) / t_window


def summing_node_noise(csum, temp_c, t_window=T_WINDOW):
    """kT/C of the summing node at both window starts, as an rms current (A)."""
    # i = sqrt(2 kT C_sum) / T
    # The OTA restores the summing node after S_rst opens, moving C_sum v_n onto C_f.
    # The two starts are independent and enter with opposite signs, so variances add.
    return math.sqrt(2 * _kt(temp_c) * csum) / t_window


def input_node_noise(ciin, temp_c, t_window=T_WINDOW):
    """kT/C of the input node each time S_dump or S_in opens, as an rms current (A)."""
    # i = sqrt(4 kT C_iin) / T
    # The input node brings the charge S_dump froze on it into each window and
    # takes away the charge S_in freezes at each window's end: four samples.
    return math.sqrt(4 * _kt(temp_c) * ciin) / t_window


def hold_noise(chold, cf, temp_c, t_window=T_WINDOW):
    """kT/C of the hold capacitor when S_smp opens, referred to the input (A)."""
    # i = sqrt(kT / C_hold) C_f / T, since the output is Q / C_f = I T / C_f
    return math.sqrt(_kt(temp_c) / chold) * cf / t_window


def sampled_terms(caps):
    t_window = caps["t_window"]
    return {
        "reset": reset_noise(caps["cf"], caps["temp"], t_window),
        "summing_node": summing_node_noise(caps["csum"], caps["temp"], t_window),
        "input_node": input_node_noise(caps["ciin"], caps["temp"], t_window),
        "hold": hold_noise(caps["chold"], caps["cf"], caps["temp"], t_window),
    }


# Capacitances and timing

def read_caps(path):
    """`name = value` lines in SI units (temp in C). Blank lines and # comments are allowed."""
    path = Path(path)
    text = read_text(path)

    known = set(CAPS_REQUIRED) | set(CAPS_OPTIONAL)
    caps = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        name, equals, value = stripped.partition("=")
        name = name.strip()
        if not equals or not name:
            raise NoiseInputError(f"{path}, line {number}: expected 'name = value', got {stripped!r}")
        if name not in known:
            raise NoiseInputError(f"{path}, line {number}: unknown name {name!r} (known: {', '.join(sorted(known))})")
        if name in caps:
            raise NoiseInputError(f"{path}, line {number}: {name} given twice")
        try:
            parsed = float(value)
        except ValueError:
            raise NoiseInputError(f"{path}, line {number}: {name} is not a number: {value.strip()!r}") from None
        low, high, meaning = CAPS_RANGES[name]
        if not (math.isfinite(parsed) and low <= parsed <= high):
            raise NoiseInputError(f"{path}, line {number}: {name} = {value.strip()} is not {meaning}")
        caps[name] = parsed

    missing = [name for name in CAPS_REQUIRED if name not in caps]
    if missing:
        raise NoiseInputError(f"{path}: missing {', '.join(missing)}")
    for name, default in CAPS_OPTIONAL.items():
        caps.setdefault(name, default)
    return caps


# Device spectra from ngspice's binary raw file

def read_raw_plot(path, name_start="Noise Spectral Density"):
    """Vectors of the first plot whose name starts with name_start, from `write FILE all`."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise NoiseInputError(f"{path}: no such file") from None
    except OSError as error:
        raise NoiseInputError(f"{path}: cannot read ({error})") from None

    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise NoiseInputError(f"{path}: header cut off")
            line = data[position:end].decode("ascii", errors="replace")
            position = end + 1
            if line.startswith("Binary:"):
                break
            key, colon, value = line.partition(":")
            if not colon:
                raise NoiseInputError(f"{path}: unreadable header line {line!r}")
            header[key.strip()] = value.strip()
            if key.strip() == "Variables":
                count = _header_count(header, "No. Variables", path)
                for _ in range(count):
                    end = data.find(b"\n", position)
                    fields = data[position:end].decode("ascii", errors="replace").split()
                    position = end + 1
                    if len(fields) < 2:
                        raise NoiseInputError(f"{path}: unreadable variable line")
                    names.append(fields[1])
        count = _header_count(header, "No. Variables", path)
        points = _header_count(header, "No. Points", path)
        complex_values = "complex" in header.get("Flags", "")
        width = 16 if complex_values else 8
        size = count * points * width
        if len(names) != count or position + size > len(data):
            raise NoiseInputError(f"{path}: plot {header.get('Plotname', '?')!r} is cut off")
        if header.get("Plotname", "").startswith(name_start):
            values = np.frombuffer(data, np.complex128 if complex_values else np.float64, count * points, position)
            return dict(zip(names, np.real(values.reshape(points, count).T)))
        position += size
    raise NoiseInputError(f"{path}: no plot named {name_start!r}")


def _header_count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise NoiseInputError(f"{path}: header has no {key}") from None


def device_totals(vectors):
    """Each device's own output density (V/sqrt(Hz)), by flattened device name.

    ngspice gives a device's total (onoise.m.NAME, onoise_r.NAME.rbody) and its
    parts under the same name with a suffix (.id, .1overf, _thermal, ...); only
    the totals are kept.
    """
    noise_names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    prefixes = set(noise_names)
    totals = {}
    for name in noise_names:
        parts = [name[:cut] for cut in range(len(name)) if name[cut] in "._" and name[:cut] in prefixes]
        if not parts:
            totals[name[len("onoise") + 1:]] = vectors[name]
    return totals


def block_of(device):
    """The channel block that holds a flattened device (m.xdut.xota.xm2.msky130...), or 'bench'."""
    path = device.split(".")
    if len(path) > 2 and path[1] == "xdut":
        return BLOCKS.get(path[2], path[2])
    return "bench"


def block_densities(path, cf, group=block_of):
    """Frequency and each block's input-referred density (A/sqrt(Hz)) from one state's raw file.

    group maps a device name to its block; the identity gives each device alone.
    """
    vectors = read_raw_plot(path)
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in vectors:
            raise NoiseInputError(f"{path}: no {needed} vector")
    freq = vectors["frequency"]
    squares = {}
    for device, density in device_totals(vectors).items():
        block = group(device)
        squares[block] = squares.get(block, 0.0) + density**2
    if not squares:
        raise NoiseInputError(f"{path}: no device spectra (run .noise with a summary count)")

    # The devices must account for the whole output noise
    total = vectors["onoise_spectrum"] ** 2
    parts = sum(squares.values())
    worst = np.max(np.abs(parts - total) / np.maximum(total, 1e-300))
    if worst > 0.01:
        raise NoiseInputError(f"{path}: device spectra add up to {100 * (1 + worst):.1f}% of the total at one point")

    scale = 2 * np.pi * freq * cf
    return freq, {block: np.sqrt(square) * scale for block, square in sorted(squares.items())}


# Folder estimate

def estimate_folder(folder, corner_temp=None):
    """Terms (A) of the window estimate, each block's share, and the closed loop's spectrum."""
    folder = Path(folder)
    if not folder.is_dir():
        raise NoiseInputError(f"{folder}: no such folder")
    files = (BASELINE_FILE, SIGNAL_FILE, CAL_SPECTRUM_FILE, BASELINE_RAW, SIGNAL_RAW, CAPS_FILE)
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise NoiseInputError(f"{folder}: missing {', '.join(missing)}")

    caps = read_caps(folder / CAPS_FILE)
    # The sampled terms use the file's temperature, so it must be the corner's
    if corner_temp is not None:
        try:
            corner = float(corner_temp)
        except ValueError:
            raise NoiseInputError(f"SIGNOFF_TEMP is not a number: {corner_temp!r}") from None
        if abs(corner - caps["temp"]) > 0.5:
            raise NoiseInputError(f"{CAPS_FILE} gives temp = {caps['temp']:g} C but the corner runs at {corner:g} C")

    windows = (caps["t_window"], caps["t_flattop"])
    freq, baseline = read_spectrum(folder / BASELINE_FILE)
    freq_signal, signal = read_spectrum(folder / SIGNAL_FILE)
    if not np.array_equal(freq, freq_signal):
        raise NoiseInputError(f"{BASELINE_FILE} and {SIGNAL_FILE} have different frequencies")
    spectrum = math.sqrt(window_variance(freq, baseline, signal, *windows, source=str(folder / SIGNAL_FILE)))
    freq_cal, density_cal = read_spectrum(folder / CAL_SPECTRUM_FILE)
    spectrum_cal = spectrum_noise(freq_cal, density_cal, *windows, source=str(folder / CAL_SPECTRUM_FILE))

    freq_blocks, blocks_baseline = block_densities(folder / BASELINE_RAW, caps["cf_baseline"])
    freq_blocks_signal, blocks_signal = block_densities(folder / SIGNAL_RAW, caps["cf"])
    if not (np.array_equal(freq_blocks, freq_blocks_signal) and set(blocks_baseline) == set(blocks_signal)):
        raise NoiseInputError(f"{BASELINE_RAW} and {SIGNAL_RAW} hold different frequencies or blocks")
    shares = {}
    for block in blocks_baseline:
        variance = window_variance(freq_blocks, blocks_baseline[block], blocks_signal[block], *windows,
                                   source=f"block {block}")
        shares[f"{block}_share"] = math.sqrt(variance)

    sampled = sampled_terms(caps)
    sampled_total = math.hypot(*sampled.values())
    difference = spectrum_cal**2 - spectrum**2
    return {
        "spectrum": spectrum,
        **shares,
        **sampled,
        "sampled": sampled_total,
        "inoise": math.hypot(spectrum, sampled_total),
        "spectrum_cal": spectrum_cal,
        "inoise_cal": math.hypot(spectrum_cal, sampled_total),
        # Negative when closing the calibration loop lowers the noise
        "cal_loop_effect": math.copysign(math.sqrt(abs(difference)), difference),
    }


def report_lines(result):
    lines = [f"{name}_na = {result[name] * 1e9:.3f}" for name in result]
    lines.append(
        "inoise_na is an estimate: the .noise spectra of the baseline and signal states weighted by the "
        "trapezoid of the two windows, plus closed-form sampled kT/C terms, not a periodic noise analysis"
    )
    return lines


def device_shares(folder, caps):
    """Each device's share (A) of the window estimate, largest first."""
    folder = Path(folder)
    windows = (caps["t_window"], caps["t_flattop"])
    freq, baseline = block_densities(folder / BASELINE_RAW, caps["cf_baseline"], group=str)
    _, signal = block_densities(folder / SIGNAL_RAW, caps["cf"], group=str)
    shares = {device: math.sqrt(window_variance(freq, baseline[device], signal.get(device, 0 * freq), *windows))
              for device in baseline}
    return sorted(shares.items(), key=lambda item: -item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--devices", type=int, default=0, metavar="N", help="also list the N largest devices")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise NoiseInputError("no run folder: give --dir or set SIGNOFF_DIR")
        result = estimate_folder(folder, os.environ.get("SIGNOFF_TEMP") or None)
    except NoiseInputError as error:
        print(f"noise.py: error: {error}", file=sys.stderr)
        return 1

    for line in report_lines(result):
        print(line)
    if args.devices:
        for device, share in device_shares(folder, read_caps(Path(folder) / CAPS_FILE))[: args.devices]:
            print(f"# {share * 1e9:7.3f} nA  {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
