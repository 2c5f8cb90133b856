"""ngspice runs for the command benches, at the corner that signoff hands over."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FATAL = re.compile(r"(^|\s)(error|fatal)\b|simulation interrupted|timestep too small|singular matrix",
                   re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner of this run, from the environment that signoff sets."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(key)]
        if missing:
            raise SimulationError("not run by signoff: missing " + ", ".join(missing))
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.folder = Path(env["SIGNOFF_DIR"])
        self.name = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.coil_q = float(env.get("SIGNOFF_COIL_Q", "nan"))
        self.seed = env.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")


# printed by ngspice whenever a `stop when` breakpoint pauses a transient; resume then goes on
PAUSED = ("doAnalyses: Too many iterations without convergence", "tran simulation interrupted",
          "simulation interrupted")


def compile_model(source, folder):
    """Compile a Verilog-A file of the project with OpenVAF into FOLDER; return the .osdi path."""
    source = ROOT / source
    target = folder / (source.stem + ".osdi")
    if not shutil.which("openvaf"):
        raise SimulationError("missing tool: openvaf")
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {source.name}: {done.stdout}{done.stderr}")
    return target


def run(corner, name, body, includes=(), timeout=3600, paused=False, models=()):
    """Write NAME.sp from the corner's header and cells plus BODY, run it, and return its log.

    BODY holds the circuit and a .control block. Every `wrdata` file it writes lands in the
    corner's folder. MODELS lists Verilog-A files of the project, compiled for this run. A
    failed or unfinished run raises SimulationError. PAUSED allows the two lines that every
    `stop when` prints, so the caller must check that its run reached the end."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = init.read_text()
    for model in models:
        text += f"\nosdi {compile_model(model, folder)}\n"
    (folder / ".spiceinit").write_text(text)

    lines = [f"* {name} at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    lines.append(body)
    lines.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # the log is written as the run goes, so a long run can be watched
    path = folder / f"{name}.log"
    try:
        with path.open("w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                  stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: no result after {timeout} s") from exc
    log = path.read_text(errors="replace")
    bad = [line for line in log.splitlines() if FATAL.search(line) and "warning" not in line.lower()
           and not (paused and line.strip() in PAUSED)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): "
                              + "; ".join(bad[:5]) + f"; see {folder / (name + '.log')}")
    return Run(folder, log)


class Run:
    def __init__(self, folder, log):
        self.folder = folder
        self.log = log

    def figures(self):
        """Every `name = value` line that the deck echoed."""
        found = {}
        for line in self.log.splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        return found

    def figure(self, key):
        values = self.figures()
        if key not in values:
            raise SimulationError(f"{self.folder.name}: the deck printed no {key}")
        return values[key]

    def table(self, filename, columns):
        """Read a `wrdata` file as a dict of arrays. wrdata writes a time column before each vector."""
        path = self.folder / filename
        if not path.is_file():
            raise SimulationError(f"{self.folder.name}: no {filename}")
        lines = path.read_text().splitlines()
        if not lines:
            raise SimulationError(f"{self.folder.name}: {filename} is empty")
        width = len(lines[0].split())
        if width not in (2 * len(columns), 1 + len(columns)):
            raise SimulationError(f"{filename}: {width} columns for {len(columns)} vectors")
        data = np.fromfile(path, sep=" ")
        if data.size % width or not np.all(np.isfinite(data)):
            raise SimulationError(f"{filename}: garbled numbers")
        data = data.reshape(-1, width)
        table = {"time": data[:, 0]}
        # wr_singlescale writes one time column, plain wrdata one before every vector
        stride = 1 if width == 1 + len(columns) else 2
        for index, column in enumerate(columns):
            table[column] = data[:, stride * index + 1]
        return table


def report(figures, out=sys.stdout):
    """Print figures as signoff reads them, one `name = value` a line."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", file=out)
    out.flush()


def main(measure):
    """Entry point of a command bench: exit non-zero when a simulation fails."""
    try:
        figures = measure(Corner())
    except SimulationError as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    report(figures)
