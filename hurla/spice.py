"""ngspice runs for the command testbenches, one folder and one thread each."""

import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# hand-written levels above the listed cells, children first; the drawn core is a listed cell
LEVELS = ["hurla_asdm", "hurla_vco", "hurla"]

# ngspice prints these for a broken deck but may still exit 0
FATAL = re.compile(r"^(Error|ERROR)\b.*$|fatal error|Timestep too small|singular matrix|"
                   r"Could not find include file|unknown subckt|could not find a valid modelname|"
                   r"mismatched XSPICE/co-simulator",
                   re.IGNORECASE | re.MULTILINE)

# Icarus cannot step back when ngspice rejects a time point, so the shim reports the
# sub-step overlap under an Error heading and carries on; the logic only lags by less
# than one time point, so these lines are counted and noted, not taken as a failure.
TIME_REVERSAL = re.compile(r"^Error: time reversal \([^)]*\) in Icarus Shim VPI!$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


class CpuTime:
    """User CPU seconds of every ngspice run of this process, from the OS's rusage.

    ngspice 45's own rusage command reports elapsed time here, even under its
    cputime keyword, so the cost is taken from wait4 instead.
    """

    def __init__(self):
        self.seconds = 0.0
        self.runs = 0
        self._lock = threading.Lock()

    def add(self, seconds):
        with self._lock:
            self.seconds += seconds
            self.runs += 1


CPU = CpuTime()


@dataclass
class Corner:
    """The corner that signoff hands a command bench through its environment."""

    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    directory: Path
    seed: str = ""
    params: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        required = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                    "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in required if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff, missing " + " ".join(missing))
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        return cls(name=os.environ["SIGNOFF_CORNER"],
                   process=os.environ["SIGNOFF_PROCESS"],
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   temp=float(os.environ["SIGNOFF_TEMP"]),
                   header=header, netlist=netlist,
                   directory=Path(os.environ["SIGNOFF_DIR"]),
                   seed=os.environ.get("SIGNOFF_SEED", ""))

    @property
    def mismatch(self):
        return self.seed != ""

    def header_at(self, vdd=None, temp=None):
        """The corner's header, moved to another supply or temperature.

        Only the .temp and vdd lines change, so the devices and the seed stay
        the same and a trim run sees the same mismatch draw as its measurement.
        """
        text = self.header.read_text()
        if vdd is not None:
            text, count = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd:g}", text, flags=re.M)
            if count != 1:
                raise SimulationError("header has no single .param vdd line")
        if temp is not None:
            text, count = re.subn(r"^\.temp .*$", f".temp {temp:g}", text, flags=re.M)
            if count != 1:
                raise SimulationError("header has no single .temp line")
        return text


def levels_text():
    return "".join(f".include {ROOT / 'spice' / (cell + '.spice')}\n" for cell in LEVELS)


def deck(title, header_text, netlist, circuit, control, solver="klu"):
    """A whole deck: header, leaf cells, hand-written levels, circuit and control.

    KLU takes about a fifth less CPU than the default solver on the converter, but it
    breaks .noise, so a deck with a noise analysis takes solver=None.
    """
    if solver and re.search(r"^\s*noise\b", control, re.M):
        raise SimulationError("KLU breaks .noise, so a noise deck needs the default solver")
    option = f".option {solver}\n" if solver else ""
    return (f"{title}\n{header_text}\n{option}.include {netlist}\n{levels_text()}\n{circuit}\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{control}\necho hurla_run_complete\nquit\n.endc\n.end\n")


def run(text, folder):
    """Run one deck in its own folder; raise unless it ran to the end cleanly."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "run.sp"
    log_path = folder / "run.log"
    deck_path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU.add(usage.ru_utime)
    print(f"{folder.name}: {usage.ru_utime:.1f} s of CPU", file=sys.stderr, flush=True)
    output = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exit {process.returncode}, see {log_path}")
    reversals = len(TIME_REVERSAL.findall(output))
    problem = FATAL.search(TIME_REVERSAL.sub("", output))
    if problem:
        raise SimulationError(f"{problem.group(0)!r} in {log_path}")
    if reversals:
        print(f"{folder.name}: {reversals} time reversal notices from the Icarus shim", file=sys.stderr)
    if "hurla_run_complete" not in output:
        raise SimulationError(f"run did not finish, see {log_path}")
    return folder
