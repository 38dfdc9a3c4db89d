"""ngspice runs and their output."""
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
SOLVERS = {"klu": "KLU", "sparse": "SPARSE 1.3"}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+) (\S+)$")
FIGURE_START = re.compile(r"^[a-z][a-z0-9_]* =")
MEASURE_MISS = re.compile(r"^Error: measure\s+(\w+)\s+when\(WHEN\) : out of interval$")
# ngspice goes on after these, so a run that printed one is void, as is one with a line that starts "Error".
VOID = ("error:", "Fatal", "fatal error", "Timestep too small", "singular matrix", "no such variable",
        "no such vector", "invalid", "could not find", "Warning: can't find")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class BenchError(RuntimeError):
    """A run that can't be used: a missing file, an ngspice error, a missing or garbled figure."""


@dataclass(frozen=True)
class Corner:
    """A MOS corner of cornerMOShv.lib at one supply (V) and temperature (degC)."""
    process: str
    vdd: float
    temp: float

    def __post_init__(self):
        if self.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise BenchError(f"corner {self.process!r}: cornerMOShv.lib has tt, ss, ff, sf and fs")

    @property
    def name(self):
        return f"{self.process}_{self.vdd:g}V_{self.temp:g}C".replace("-", "m")


def run_point(folder, vdd):
    """The run folder and supply (V) that a post script was given, or else signoff's
    SIGNOFF_DIR and SIGNOFF_VDD."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give one or set SIGNOFF_DIR")
    vdd = vdd if vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise BenchError("no supply: give --vdd or set SIGNOFF_VDD")
    try:
        return folder, float(vdd)
    except ValueError:
        raise BenchError(f"supply {vdd!r} is not a number") from None


def figure_lines(figures):
    """"name = value unit" lines of (name, value, unit) figures, as the post scripts print them."""
    return [f"{name} = {value} {unit}".rstrip() for name, value, unit in figures]


def spice_number(text):
    """A SPICE number with an optional scale suffix and unit letters: '0.3u' -> 3e-07."""
    m = NUMBER.match(text.strip())
    if not m:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def rename_subckt(netlist, new="dut"):
    """The netlist text with its one subcircuit renamed; a netlist of none or of several fails."""
    heads = re.findall(r"^\.subckt\s+(\S+)", netlist, flags=re.IGNORECASE | re.MULTILINE)
    if len(heads) != 1:
        raise BenchError(f"the cell netlist holds {len(heads)} subcircuits, not one")
    old = re.escape(heads[0])
    text = re.sub(rf"^(\.subckt\s+){old}(?=\s)", rf"\g<1>{new}", netlist, flags=re.IGNORECASE | re.MULTILINE)
    return re.sub(rf"^(\.ends)(\s+{old})?\s*$", rf"\g<1> {new}", text, flags=re.IGNORECASE | re.MULTILINE)


def void(line):
    """Whether one line of an ngspice log voids the run."""
    return line.strip().startswith("Error") or any(v in line for v in VOID)


def parse_figures(text, where, notes=()):
    """{name: (value, unit)} of a post script's output, and its lines that begin with one of `notes`;
    any other line fails."""
    figures, kept = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith(tuple(notes)):
            kept.append(line)
            continue
        m = FIGURE.match(line.strip())
        if not m:
            raise BenchError(f"{where}, line {number}: not a figure line: {line.strip()!r}")
        name, value, unit = m.groups()
        if name in figures:
            raise BenchError(f"{where}: figure {name} printed twice")
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        # Refuse nan and inf as well, because they upset the ranking of the worst point
        if not math.isfinite(figure):
            raise BenchError(f"{where}, line {number}: {value!r} is not a number")
        figures[name] = (figure, unit)
    if not figures:
        raise BenchError(f"{where} holds no figure")
    return (figures, kept) if notes else figures


def read_columns(path, names):
    """{name: [values]} of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no data file {path}")
    lines = [l.split() for l in path.read_text(errors="replace").splitlines() if l.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    head = lines[0]
    missing = [n for n in names if n not in head]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)} in the header {' '.join(head)}")
    columns = {n: [] for n in head}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(head):
            raise BenchError(f"{path}, line {number}: {len(words)} values under {len(head)} names")
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise BenchError(f"{path}, line {number}: a value is not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise BenchError(f"{path}, line {number}: a value is not finite")
        for n, v in zip(head, values):
            columns[n].append(v)
    if len(lines) < 3:
        raise BenchError(f"{path} holds fewer than two points")
    return {n: columns[n] for n in names}


def parse_log(text, expected, may_miss=()):
    """{name: value} of the expected figures, each with its unit, from an ngspice log.

    `expected` maps each figure's name to its unit. A measure in `may_miss`
    may report no crossing; any other error line voids the run.
    """
    figures = {}
    for line in text.splitlines():
        line = line.rstrip()
        m = FIGURE.match(line)
        if m:
            name, value, unit = m.groups()
            if name in figures:
                raise BenchError(f"figure {name} printed twice")
            try:
                figures[name] = (float(value), unit)
            except ValueError:
                raise BenchError(f"figure {name}: {value!r} is not a number") from None
            continue
        if FIGURE_START.match(line):
            raise BenchError(f"garbled figure line: {line!r}")
        miss = MEASURE_MISS.match(line)
        if miss:
            if miss.group(1) not in may_miss:
                raise BenchError(f"measure {miss.group(1)} found no crossing")
            continue
        if void(line):
            raise BenchError(f"ngspice: {line.strip()}")
    out = {}
    for name, unit in expected.items():
        if name not in figures:
            raise BenchError(f"figure {name} is missing")
        value, printed = figures[name]
        if printed != unit:
            raise BenchError(f"figure {name} is in {printed}, not {unit}")
        out[name] = value
    return out


def setup_text(corner, params=None, solver="klu"):
    # Solve with KLU, as signoff/gcram.toml does for every run; a study's second run may take Sparse 1.3
    if solver not in SOLVERS:
        raise BenchError(f"solver {solver!r}: give {' or '.join(SOLVERS)}")
    lines = [f".options {solver}", f".lib cornerMOShv.lib mos_{corner.process}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", ".include dut.spice", ".include periphery.sp"]
    lines += [f".param {k}={v:.6g}" for k, v in (params or {}).items()]
    return "\n".join(lines) + "\n"


def kit_spiceinit(env=None):
    """The kit's .spiceinit under PDK_ROOT of `env` (default: this process's environment)."""
    env = os.environ if env is None else env
    pdk_root = env.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"no file {path}")
    return path


def run_small_deck(folder, name, text):
    """Run a small deck `name`.sp in a run folder with ngspice; a failed run fails with one line.

    ngspice reads SPICE_USERINIT_DIR's .spiceinit where signoff set one, or else the folder's own,
    which the kit's is copied to if it is missing."""
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    if "SPICE_USERINIT_DIR" not in env and not (folder / ".spiceinit").is_file():
        shutil.copy(kit_spiceinit(env), folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    lines = (folder / f"{name}.log").read_text(errors="replace").splitlines()
    bad = [l.strip() for l in lines if void(l)]
    if rc != 0 or bad:
        raise BenchError(f"ngspice on {name}.sp: {bad[0] if bad else f'exit {rc}'}")


def run_batch(folder, deck, log_name, timeout_s):
    """Run `ngspice -b deck` in `folder` on one thread, logged to `log_name` there: the exit code and
    the log's text. A run past `timeout_s` fails."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    folder = Path(folder)
    log = folder / log_name
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT, SPICE_USERINIT_DIR=str(folder))
    try:
        with open(log, "w") as out:
            rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout_s).returncode
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log}: ngspice ran longer than {timeout_s:g} s") from None
    return rc, log.read_text(errors="replace")


def run_deck(deck, folder, corner, netlist, periphery, expected, may_miss=(), params=None, solver="klu"):
    """Run `deck` on the cell `netlist` at `corner` in a new `folder` with `solver`; return its figures."""
    spiceinit = kit_spiceinit()
    for path in (Path(deck), Path(netlist), Path(periphery)):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise BenchError(f"run folder {folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / Path(deck).name)
    shutil.copy(periphery, folder / "periphery.sp")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "dut.spice").write_text(rename_subckt(Path(netlist).read_text()))
    (folder / "setup.inc").write_text(setup_text(corner, params, solver))
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, env=env,
                            stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if rc != 0:
        raise BenchError(f"ngspice exited {rc} in {folder}")
    used = re.findall(r"^Using (.+) as Direct Linear Solver", text, flags=re.MULTILINE)
    if not used or any(u != SOLVERS[solver] for u in used):
        raise BenchError(f"{folder}: the log does not name {SOLVERS[solver]} as its solver for every analysis")
    try:
        return parse_log(text, expected, may_miss)
    except BenchError as err:
        raise BenchError(f"{folder}: {err}") from None


def commit(repo):
    """The commit that `repo` stands at, with -dirty for changes not committed, or "unknown"."""
    done = subprocess.run(["git", "-C", str(repo), "describe", "--always", "--dirty", "--abbrev=40"],
                          capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def version():
    """ngspice's version word, such as ngspice-45, or "unknown"."""
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    return next((w for w in text.split() if w.startswith("ngspice-")), "unknown")
