# ==============================================================================
# simulate.py : batch ngspice runner with the kit's models
# ==============================================================================

import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

# A run that hangs is a failure, never a result; the figure is far above any bitcell or column run.
RUN_LIMIT_S = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s*$|\s+\w+\s*=)", re.M)
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"could not find a valid modelname|unable to open|undefined parameter|too (few|many) parameters|"
                    r"measure\s+\S+\s+failed|\bfailed!", re.I | re.M)


class SimulationError(RuntimeError):
    pass


_runs = 0
_lock = threading.Lock()


def run_count():
    """ngspice runs started by this process so far."""
    return _runs


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Run:
    folder: Path
    log: str
    values: dict = field(default_factory=dict)
    cpu_s: float = 0.0


def header(corner, seed=None):
    """Model sections, temperature, seed and vdd of one corner, as .lib and .param lines."""
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if seed is not None else ""
    sections = (("cornerMOSlv.lib", f"mos_{corner.process}{end}"), ("cornerMOShv.lib", f"mos_{corner.process}{end}"),
                ("cornerRES.lib", f"res_{corner.res}{end}"), ("cornerCAP.lib", f"cap_{corner.cap}{end}"))
    lines = [f".lib {models / name} {section}" for name, section in sections]
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def deck(bench_text, corner, netlist="cells.spice", seed=None):
    """A bench deck made runnable: its title, the corner's header and the cells, then its body."""
    lines = bench_text.strip("\n").split("\n")
    if not lines or not lines[0].strip():
        raise SimulationError("a bench deck needs a title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    cells = [f".include {netlist}"] if netlist else []
    return "\n".join([lines[0], header(corner, seed).rstrip("\n"), *cells, *body, ".end"]) + "\n"


def values(log):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    return {name: float(number) for name, number in _VALUE.findall(log)}


def errors(log):
    return [line.strip() for line in log.split("\n") if _ERROR.search(line)]


# OMP_NUM_THREADS=1 alone left a column deck at 144% of a core, so each run folder's .spiceinit holds ngspice
# to one thread as well (Design review of the plan, section 5).
ONE_THREAD = "set num_threads=1"


def write_spiceinit(folder):
    """The kit's .spiceinit in folder, with ngspice held to one thread."""
    text = (kit.root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    Path(folder, ".spiceinit").write_text(text.rstrip("\n") + f"\n{ONE_THREAD}\n")


def run(text, folder, files=None, name="run.sp"):
    """Runs one deck in its own folder beside the kit's .spiceinit; files maps names to text or source paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    for target, source in (files or {}).items():
        if isinstance(source, Path):
            shutil.copy(source, folder / target)
        else:
            (folder / target).write_text(source)
    (folder / name).write_text(text)

    global _runs
    with _lock:
        _runs += 1
    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    returncode, log, cpu_s = _ngspice(name, folder, environment)
    (folder / (Path(name).stem + ".log")).write_text(log)

    found = errors(log)
    if returncode != 0 or found:
        raise SimulationError(f"ngspice failed in {folder} (exit {returncode}): " + "; ".join(found[:3]))
    return Run(folder, log, values(log), cpu_s)


def _ngspice(name, folder, environment):
    """(exit code, stdout and stderr, CPU seconds) of one batch ngspice, the CPU time from its own rusage."""
    outputs = [folder / f".{name}.stdout", folder / f".{name}.stderr"]
    with open(outputs[0], "w") as out, open(outputs[1], "w") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=environment, stdout=out, stderr=err)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(RUN_LIMIT_S, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"ngspice ran past {RUN_LIMIT_S} s in {folder}")
    log = "".join(path.read_text() for path in outputs)
    for path in outputs:
        path.unlink()
    return process.returncode, log, usage.ru_utime + usage.ru_stime


def workers(asked=None):
    """At most one worker a core that this process may use."""
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    return max(1, min(asked or cores, cores))


def batch(jobs, base, count=None):
    """Runs (name, text, files) jobs, a folder each under base, and returns their Runs in order."""
    base = Path(base)

    def one(job):
        name, text, files = job
        return run(text, base / name, files)

    with ThreadPoolExecutor(max_workers=workers(count)) as pool:
        return list(pool.map(one, jobs))
