"""The make targets' argument checks and the hand-run deck builder."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rangeflip"))

import arguments  # noqa: E402
import sim  # noqa: E402


@pytest.mark.parametrize("text, value", [("100n", 100e-9), ("5u", 5e-6), ("1.62", 1.62), ("5p", 5e-12), ("-40", -40.0)])
def test_numbers(text, value):
    assert arguments.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "5x", "u5", "1e", "5 u", "fifty"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        arguments.number(text)


@pytest.mark.parametrize("name, text", [("iped", "-5u"), ("iped", "60u"), ("vdd", "1.5"), ("temp", "125"),
                                        ("cstray", "10p"), ("samples", "2.5")])
def test_values_outside_the_specification_fail(name, text):
    with pytest.raises(ValueError):
        arguments.check(name, text)


def make(*args):
    return subprocess.run(["make", "-s", *args], cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("args, says", [(("CORNER=nokit",), "choose tt, ss, ff, sf or fs"),
                                        (("IPED=-5u",), "iped = -5u is outside"),
                                        (("ISTEP=lots",), "is not a number")])
def test_make_step_refuses_bad_arguments_and_writes_nothing(args, says):
    before = sorted((ROOT / "build").glob("step/*")) if (ROOT / "build").exists() else []
    done = make("check-corner", *args)
    assert done.returncode != 0
    assert says in done.stderr
    after = sorted((ROOT / "build").glob("step/*")) if (ROOT / "build").exists() else []
    assert after == before


def test_slow_corner_takes_high_resistors_and_capacitors():
    text = sim.header("ss", 1.62, -40, {}, None) if (ROOT / "build/netlist/ota.spice").exists() else None
    if text is None:
        pytest.fail("build/netlist is missing: run make netlists")
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_nom" not in text and ".temp -40" in text and ".param vdd=1.62" in text


def test_a_crossing_sets_resistors_and_capacitors_apart():
    text = sim.header("ff", 1.98, 85, {}, None, rescap="high")
    assert "parameters_fet_ff.spice" in text
    assert "parameters_res_high.spice" in text and "res_high__cap_high.spice" in text and "res_low" not in text
    with pytest.raises(sim.SimError, match="choose nom, low or high"):
        sim.header("ff", 1.98, 85, {}, None, rescap="nokit")


def test_a_seed_takes_the_mismatch_section():
    text = sim.header("tt", 1.8, 27, {}, 7)
    assert ".option seed=7" in text and "MC_MM_SWITCH=1" in text.replace(" ", "").upper()


def test_unknown_corner_fails():
    with pytest.raises(sim.SimError, match="nokit"):
        sim.header("nokit", 1.8, 27, {}, None)


def test_deck_includes_are_read_in(tmp_path):
    text = sim.deck_text(ROOT / "benches" / "step.spice", "tt", 1.8, 27, {"iped": "5u"}, None, tmp_path)
    assert ".subckt channel " in text and ".model sequencer_logic" in text
    assert "$ROOT" not in text and "sky130.lib.spice tt\n.include" not in text
    assert text.rstrip().endswith(".end")
    assert (tmp_path / next(p.name for p in tmp_path.glob("cosim*.vvp"))).is_symlink()
    # the run's parameters come after the deck's own defaults, so they win
    assert text.index(".param iped=5u") > text.index(".param vdd=1.8 iped=50u")


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("broken\n.include $ROOT/benches/no_such_file.inc\n.end\n")
    with pytest.raises(sim.SimError, match="no file"):
        list(sim.expanded(deck))


import montecarlo  # noqa: E402
import plot_frame  # noqa: E402


def test_sigma_of_seeds():
    mean, sigma = montecarlo.summary([1.0, 3.0])
    assert mean == pytest.approx(2.0) and sigma == pytest.approx(2 ** 0.5)
    assert montecarlo.summary([3.0, 1.0]) == montecarlo.summary([1.0, 3.0])
    with pytest.raises(ValueError):
        montecarlo.summary([1.0])


def test_plot_refuses_a_garbled_frame(tmp_path):
    data = tmp_path / "frame.dat"
    data.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError, match="columns"):
        plot_frame.read(data)
    assert plot_frame.main([str(data), str(tmp_path / "frame.png")]) == 1
    assert not (tmp_path / "frame.png").exists()


def test_plot_draws_a_frame(tmp_path):
    import numpy as np

    time = np.linspace(0, 200e-9, 50)
    columns = []
    for n in range(len(plot_frame.SIGNALS)):
        columns += [time, np.sin(time * 1e7 + n)]
    data = tmp_path / "frame.dat"
    np.savetxt(data, np.column_stack(columns))
    assert plot_frame.main([str(data), str(tmp_path / "frame.png")]) == 0
    assert (tmp_path / "frame.png").stat().st_size > 1000


import bench_times  # noqa: E402


def test_bench_times_from_run_folders(tmp_path):
    import os

    for bench, seconds in (("step", (30, 90)), ("noise", (5,))):
        for n, length in enumerate(seconds):
            folder = tmp_path / "spec" / bench / f"point{n}"
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text("*")
            (folder / "run.log").write_text("done")
            os.utime(folder / "cells.spice", (1000, 1000))
            os.utime(folder / "run.log", (1000 + length, 1000 + length))
    found = bench_times.durations(tmp_path / "spec")
    assert sorted(found["step"]) == [30, 90] and found["noise"] == [5]
    assert bench_times.main([str(tmp_path)]) == 0


def test_bench_times_refuse_a_missing_folder(tmp_path):
    assert bench_times.main([str(tmp_path / "nothing")]) == 1
