# ==============================================================================
# spice.py : ngspice runs on the SG13G2 kit
# ==============================================================================

import os
import pathlib
import re
import resource
import subprocess
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ["pfd", "charge_pump", "loop_filter", "ring_vco",
          "prescaler", "divider", "bias", "clock_buffer"]

SPICEINIT = f"""set num_threads=1
setcs sourcepath = ( $sourcepath {MODELS} {STDCELLS.parent} )
osdi {PDK}/libs.tech/ngspice/osdi/psp103.osdi
osdi {PDK}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {PDK}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {PDK}/libs.tech/ngspice/osdi/mosvar.osdi
"""

ERRORS = re.compile(r"^\s*(Error|ERROR|.*fatal|.*Timestep too small|.*doAnalyses: .*|"
                    r".*simulation\(s\) aborted|.*measure .* failed!?)", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner set-up
# ------------------------------------------------------------------------------

class Setup:
    """Corner, models and cells for one run, from signoff's environment or built here."""

    def __init__(self, corner, process, vdd, temp, res, cap, header, netlist, workdir, seed=1):
        self.corner = corner
        self.process = process
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.res = res
        self.cap = cap
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.workdir = pathlib.Path(workdir)
        self.seed = seed

    @classmethod
    def from_env(cls, fallback_corner="tt", workdir=None):
        env = os.environ
        if "SIGNOFF_HEADER" in env:
            for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
                if not env.get(key):
                    raise SimulationError(f"{key} is not set")
            return cls(env.get("SIGNOFF_CORNER", "tt"), env.get("SIGNOFF_PROCESS", "tt"),
                       env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"], env.get("SIGNOFF_RES") or "typ",
                       env.get("SIGNOFF_CAP") or "typ", env["SIGNOFF_HEADER"],
                       env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env.get("SIGNOFF_SEED") or 1)
        return cls.standalone(fallback_corner, workdir or ROOT / "build" / "run" / fallback_corner)

    @classmethod
    def standalone(cls, name, workdir, cells=LEAVES):
        """Header and cells written here from the locked corner table, for make targets."""
        limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
        corners = {c["name"]: c for c in limits["corner"]}
        if name not in corners:
            raise SimulationError(f"no corner {name}")
        c = corners[name]
        res, cap = c.get("res", "typ"), c.get("cap", "typ")
        workdir = pathlib.Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text(
            f"* {name}\n"
            f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}\n"
            f".lib {MODELS}/cornerRES.lib res_{res}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{cap}\n"
            f".temp {c['temp']}\n.param vdd={c['vdd']}\n")
        netlist = workdir / "cells.spice"
        netlist.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text()
                                   for cell in cells if (ROOT / "spice" / f"{cell}.spice").exists()))
        return cls(name, c["process"], c["vdd"], c["temp"], res, cap, header, netlist, workdir)

    def moved(self, vdd, temp, workdir):
        """The same process and passives at another supply and temperature, its header
        written into workdir, as a tile that drifts after calibration."""
        text = self.header.read_text()
        lines, found = [], set()
        for line in text.splitlines():
            words = line.split()
            if words[:1] == [".temp"]:
                line, _ = f".temp {temp:g}", found.add("temp")
            elif words[:1] == [".param"] and line.replace(" ", "").startswith(".paramvdd="):
                line, _ = f".param vdd={vdd:g}", found.add("vdd")
            lines.append(line)
        if found != {"temp", "vdd"}:
            raise SimulationError(f"{self.header} sets no {' or '.join(sorted({'temp', 'vdd'} - found))}")
        workdir = pathlib.Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text("\n".join(lines) + "\n")
        return Setup(f"{self.corner}_moved", self.process, vdd, temp, self.res, self.cap, header,
                     self.netlist, workdir, self.seed)

    def preamble(self, stdcells=True, netlist=True):
        """Lines that open every deck: models, corner, kit cells and the project's cells."""
        lines = [f".include {self.header}"]
        if netlist:
            lines.append(f".include {self.netlist}")
        if stdcells:
            lines.append(f".include {STDCELLS}")
        return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck, name, workdir, timeout_steps=None):
    """Run one deck in batch mode; return the log text and the figures it printed."""
    log, figures, _ = run_timed(deck, name, workdir)
    return log, figures


def run_timed(deck, name, workdir, expected=None):
    """run, and also the CPU seconds of this ngspice process alone, which stay apart
    from runs that other threads start meanwhile. Log lines that the expected pattern
    matches are left out before the log is judged."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # Runs in parallel threads share a folder, so the start-up file is swapped in
    # whole. Rewriting it in place let one run read it empty and load no models.
    init = workdir / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        part = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        part.write_text(SPICEINIT)
        os.replace(part, init)
    path = workdir / f"{name}.spice"
    path.write_text(deck)
    output = workdir / f"{name}.log"
    with open(output, "w") as sink:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=workdir, stdout=sink,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    journal_cpu(workdir, name, cpu_s)
    log = output.read_text()
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} on {path}")
    bad = ERRORS.search(expected.sub("", log) if expected else log)
    if bad:
        raise SimulationError(f"{path}: {bad.group(0).strip()}")
    figures = {k.lower(): float(v) for k, v in FIGURE.findall(log)}
    return log, figures, cpu_s


CPU_JOURNAL = "ngspice_cpu.txt"


def journal_cpu(workdir, name, cpu_s):
    """One line a finished ngspice run, its deck's path and CPU seconds, appended to the
    journal of the bench's folder (signoff's, else the run's own); a line is one write,
    so runs in parallel threads don't split it."""
    top = pathlib.Path(os.environ.get("SIGNOFF_DIR") or workdir)
    line = f"{pathlib.Path(workdir) / name} {cpu_s:.2f}\n".encode()
    fd = os.open(top / CPU_JOURNAL, os.O_WRONLY | os.O_CREAT | os.O_APPEND, 0o644)
    try:
        os.write(fd, line)
    finally:
        os.close(fd)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of the given vector count into time and value arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], data[:, 1::2]


def cpu_minutes():
    """CPU time of this process and its finished children, in minutes."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60
