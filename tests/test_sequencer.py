import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tests" / "sequencer_tb.sv"
DECK = ROOT / "benches" / "seq_smoke.spice"
SUBCIRCUIT = ROOT / "spice" / "sequencer.spice"

CYCLE_NS = 10.0
FRAME_CYCLES = 20
FIGURE = re.compile(r"^(\w+) = (\S*)[ \t]*$", re.M)
SMOKE_FIGURES = (
    "first_clear_ns", "first_baseline_ns", "clock_to_phase_ns", "win_rise_ps", "edge_skew_ps",
    "baseline_ns", "flattop_ns", "signal_ns", "frame_ns", "sample_start_ns", "sample_ns",
    "cal_offset_ns", "cal_wait_ns", "cal_ns", "cal_lead_ns", "cal_window_ns", "cal_tail_ns", "resume_ns",
    "track_lead_ns", "track_ns",
)
# ngspice carries on after these, with the logic's outputs stuck at zero
COSIM_TROUBLE = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator|Icarus shim failed", re.I)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_rtl(output, *sources, parameters=()):
    command = [tool("iverilog"), "-g2012", "-o", str(output)]
    for name, value in parameters:
        command += ["-P", f"{name}={value}"]
    return subprocess.run([*command, *map(str, sources)], capture_output=True, text=True)


def figures(text, names):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise AssertionError(f"{name} is not a number: {value!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise AssertionError(f"no figure for {', '.join(missing)}")
    return found


def run_bench(folder, rtl=RTL, cal_cycles=400):
    binary = folder / f"bench_{cal_cycles}.vvp"
    built = compile_rtl(binary, rtl, BENCH, parameters=[("sequencer_tb.CAL_CYCLES", cal_cycles)])
    assert built.returncode == 0, built.stdout + built.stderr
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return figures(run.stdout, ("checks", "calibrations", "unknown_outputs", "failures")), run.stdout


def deck_cal_cycles():
    match = re.search(r'sim_args=\["\$ROOT/build/sequencer_cal(\d+)\.vvp"\]', DECK.read_text())
    assert match, "the smoke deck names no shortened build"
    return int(match[1])


def run_smoke(folder, with_build=True):
    """Run the deck as signoff does: in its own folder, the logic linked in beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    cal_cycles = deck_cal_cycles()
    (folder / "build").mkdir(exist_ok=True)
    (folder / "spice").mkdir(exist_ok=True)
    shutil.copy(SUBCIRCUIT, folder / "spice" / SUBCIRCUIT.name)
    if with_build:
        built = compile_rtl(folder / "build" / f"sequencer_cal{cal_cycles}.vvp", RTL,
                            parameters=[("sequencer.CAL_CYCLES", cal_cycles)])
        assert built.returncode == 0, built.stdout + built.stderr
    # ngspice lowers the case of sim_args, so the deck gets a relative path
    (folder / "seq_smoke.spice").write_text(DECK.read_text().replace("$ROOT", "."))
    run = subprocess.run([tool("ngspice"), "-b", "seq_smoke.spice"], cwd=folder, capture_output=True, text=True)
    return run.stdout + run.stderr


def check_smoke_log(log):
    trouble = COSIM_TROUBLE.findall(log) + re.findall(r"(?im)^.*(?:error|failed).*$", log)
    if trouble:
        raise AssertionError("ngspice: " + "; ".join(dict.fromkeys(trouble)))
    return figures(log, SMOKE_FIGURES)


def test_subcircuit_pins():
    pins = re.search(r"(?m)^\.subckt sequencer (.*)$", SUBCIRCUIT.read_text())
    assert pins, "no sequencer subcircuit"
    assert pins[1].split() == ["clk", "rst_n", "cal_req", "mode0", "mode1", "win", "rst_b", "p1_b", "p2_b",
                               "p3", "p4", "smp", "cal", "vdd", "vss"]


# Icarus bench

@pytest.mark.parametrize("cal_cycles", [400, 20, 2])
def test_bench_passes(tmp_path, cal_cycles):
    found, output = run_bench(tmp_path, cal_cycles=cal_cycles)
    assert found["failures"] == 0, output
    assert found["unknown_outputs"] == 0, output
    assert found["checks"] > 5000
    assert found["calibrations"] >= 8


def test_cal_cycles_below_two_is_refused(tmp_path):
    built = compile_rtl(tmp_path / "short.vvp", RTL, parameters=[("sequencer.CAL_CYCLES", 1)])
    assert built.returncode != 0
    assert "CAL_CYCLES must be at least 2" in built.stdout + built.stderr


# Slips that the bench must catch
SLIPS = {
    "sample_one_cycle_late": ("if (frame_cycle >= 5'd3)  return CLEAR;",
                              "if (frame_cycle >= 5'd4)  return CLEAR;\n    if (frame_cycle == 5'd3)  return SAMPLED;"),
    "calibration_one_cycle_short": ("if (cal_count < COUNT_BITS'(CAL_CYCLES))", "if (cal_count < COUNT_BITS'(CAL_CYCLES - 1))"),
    "no_recovery_after_calibration": ("RECOVERY_CYCLES = 20;", "RECOVERY_CYCLES = 0;"),
    "recovery_one_cycle_short": ("RECOVERY_CYCLES = 20;", "RECOVERY_CYCLES = 19;"),
    "hold_open_after_calibration": ("        return RECOVER;", "        return CLEAR;"),
    "hold_closed_into_frames": ("localparam logic [7:0] CLEAR        = 8'((1 << RST) | (1 << P1) | (1 << P2));",
                                "localparam logic [7:0] CLEAR        = 8'((1 << RST) | (1 << P1) | (1 << P2) | (1 << SMP));"),
    "park_mid_frame": ("else if (!run_mode) state_next = PARK;\n        end",
                       "else if (!run_mode) state_next = PARK;\n        end else if (!run_mode) state_next = PARK;"),
    "phase_without_reset": ("      phase   <= '0;\n    end else", "    end else"),
    "reset_word_active_high": ("      phase   <= '0;", "      phase   <= CLEAR;"),
    "port_active_high": ("word_for(state_next, cycle_next, count_next) ^ ACTIVE_LOW;", "word_for(state_next, cycle_next, count_next);"),
}


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_bench_catches_slip(tmp_path, slip):
    old, new = SLIPS[slip]
    text = RTL.read_text()
    assert old in text, f"the slip {slip} no longer applies to the RTL"
    broken = tmp_path / "sequencer.sv"
    broken.write_text(text.replace(old, new, 1))
    found, _ = run_bench(tmp_path, rtl=broken, cal_cycles=20)
    assert found["failures"] + found["unknown_outputs"] > 0


# ngspice smoke run

@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    return check_smoke_log(run_smoke(tmp_path_factory.mktemp("seq_smoke")))


def near(value, wanted, tolerance):
    return abs(value - wanted) <= tolerance


def test_smoke_frame(smoke):
    for name, cycles in (("baseline_ns", 4), ("flattop_ns", 6), ("signal_ns", 4), ("frame_ns", FRAME_CYCLES),
                         ("sample_start_ns", 7), ("sample_ns", 9)):
        assert near(smoke[name], cycles * CYCLE_NS, 0.1), f"{name} = {smoke[name]}"


def test_smoke_edges(smoke):
    assert 0.2 <= smoke["clock_to_phase_ns"] <= 0.5
    assert near(smoke["win_rise_ps"], 80, 10)
    assert smoke["edge_skew_ps"] <= 5
    assert smoke["first_clear_ns"] <= 5.05 + smoke["clock_to_phase_ns"] + 0.1


def test_smoke_clear_from_start(smoke):
    # The all-zero word is the clear, and no output may rise before the first frame
    assert smoke["first_clear_ns"] == 0


def test_smoke_start(smoke):
    # The clear lasts at least four cycles after the release, and the synchronisers add at most eight
    assert 4 * CYCLE_NS <= smoke["first_baseline_ns"] <= 14 * CYCLE_NS


def test_smoke_calibration(smoke):
    cal_cycles = deck_cal_cycles()
    # the clear begins at edge 3, three cycles before the baseline's edge 6
    from_clear = (smoke["cal_offset_ns"] + 3 * CYCLE_NS) % (FRAME_CYCLES * CYCLE_NS)
    assert min(from_clear, FRAME_CYCLES * CYCLE_NS - from_clear) <= 0.1, "calibration does not start with the clear"
    assert 0 < smoke["cal_wait_ns"] <= (FRAME_CYCLES + 8) * CYCLE_NS
    assert near(smoke["cal_ns"], cal_cycles * CYCLE_NS, 0.1)
    assert near(smoke["cal_lead_ns"], CYCLE_NS, 0.1)
    assert near(smoke["cal_window_ns"], cal_cycles * CYCLE_NS, 0.1)
    assert near(smoke["cal_tail_ns"], CYCLE_NS, 0.1)
    # one cycle with the input dumped, then the clear after calibration, 23 cycles
    assert near(smoke["resume_ns"], 24 * CYCLE_NS, 0.1)
    # S_smp closes as that clear begins and opens where the frame's own clear begins
    assert near(smoke["track_lead_ns"], CYCLE_NS, 0.1)
    assert near(smoke["track_ns"], 20 * CYCLE_NS, 0.1)


def test_smoke_without_build_fails(tmp_path):
    log = run_smoke(tmp_path, with_build=False)
    with pytest.raises(AssertionError):
        check_smoke_log(log)


def test_smoke_log_check_refuses_garbled_figures():
    good = "\n".join(f"{name} = 1.0" for name in SMOKE_FIGURES)
    assert check_smoke_log(good)["frame_ns"] == 1.0
    with pytest.raises(AssertionError):
        check_smoke_log(good.replace("frame_ns = 1.0", "frame_ns = "))
    with pytest.raises(AssertionError):
        check_smoke_log(good.replace("sample_ns = 1.0\n", ""))
    with pytest.raises(AssertionError):
        check_smoke_log(good + "\n meas tran t_cal when v(cal)=0.9 rise=1 failed!")
