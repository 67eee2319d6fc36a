"""Run the arithmetic of a bench deck's .control section on given inputs, without its circuit."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def lets(deck, names):
    """The deck's own 'let' lines that define the given vectors (or their elements), in the deck's order."""
    wanted = re.compile(r"^let\s+(" + "|".join(map(re.escape, names)) + r")(\[\d+\])?\s*=")
    lines = [line.strip() for line in (ROOT / "benches" / deck).read_text().split("\n")]
    found = [line for line in lines if wanted.match(line)]
    missing = [name for name in names if not any(re.match(rf"let\s+{re.escape(name)}\b", line) for line in found)]
    if missing:
        raise AssertionError(f"{deck} defines no {', '.join(missing)}")
    return found


def evaluate(deck, names, inputs, figure):
    """Set the inputs, run the deck's lines for names, and return the figure as ngspice computes it."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    body = ["op"] + [f"let {name} = {value!r}" for name, value in inputs.items()]
    body += lets(deck, names)
    body.append(f'echo "{figure} = $&{figure}"')
    text = "deck arithmetic\nr1 a 0 1\nv1 a 0 1\n.control\n" + "\n".join(body) + "\n.endc\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "arithmetic.spice"
        path.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60, cwd=folder)
    values = dict(FIGURE.findall(done.stdout))
    # an error anywhere voids the run, as it does in signoff
    errors = re.findall(r"^Error.*$", done.stdout + done.stderr, re.M)
    if done.returncode or errors or figure not in values:
        raise AssertionError(f"ngspice gave no {figure}:\n{done.stdout}\n{done.stderr}")
    return float(values[figure])
