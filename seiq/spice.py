"""Running ngspice in batch and reading what it prints."""
import re
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEAS = re.compile(rf"^\s*([A-Za-z_][\w]*)\s*=\s*({NUMBER})", re.M)
FAILED = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*failed", re.M | re.I)


class SimulationError(RuntimeError):
    pass


def run(deck, workdir, name="deck"):
    """Run one deck in its own folder with one thread; return the log text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.spice"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "fatal" in line.lower()
              or "simulation(s) aborted" in line or "Timestep too small" in line]
    if proc.returncode != 0 or errors:
        raise SimulationError(f"{path}: ngspice exit {proc.returncode}: {'; '.join(errors[:5])}")
    return text


def measures(text, required=()):
    """Values of 'name = number' lines; a required one that failed or is absent raises."""
    values = {m.group(1).lower(): float(m.group(2)) for m in MEAS.finditer(text)}
    failed = {m.group(1).lower() for m in FAILED.finditer(text)}
    missing = [k for k in required if k.lower() in failed or k.lower() not in values]
    if missing:
        raise SimulationError(f"measures failed or missing: {', '.join(missing)}")
    return values


def read_wrdata(path):
    """Columns of an ngspice wrdata file: time, value pairs flattened to (t, v1, v2, ...)."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} holds no data")
    time = data[:, 0]
    values = data[:, 1::2]
    return time, values


def control(lines):
    """A .control block that runs with one thread and ends by logging its accepted steps and CPU time."""
    body = "\n".join(lines)
    return f".control\nset num_threads=1\nset noaskquit\n{body}\nrusage accept time\nquit\n.endc\n"


def cost(text):
    """Accepted steps and CPU time of the last analysis, from ngspice's rusage lines."""
    steps = re.findall(r"Accepted timepoints\s*=\s*(\d+)", text)
    seconds = re.findall(r"Total analysis time \(seconds\)\s*=\s*(%s)" % NUMBER, text)
    if not steps or not seconds:
        raise SimulationError("no rusage lines in the log")
    return {"accepted_steps": int(steps[-1]), "cpu_min": float(seconds[-1]) / 60}
