import contextlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import ROOT, RimtasError
from .spec import KIT, kit_path

TEMPLATES = ROOT / "templates"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")
ERROR = re.compile(r"(^|\s)(error|fatal)\b|failed!|no such vector|singular matrix|"
                   r"timestep too small|could not find", re.IGNORECASE)

# ngspice corner libraries of the kit
MOS_LIB = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVE_LIB = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


class NgspiceError(RimtasError):
    pass


# CPU TIME

@dataclass
class Meter:
    seconds: float = 0.0
    runs: int = 0


_metered = threading.local()


@contextlib.contextmanager
def cpu_meter():
    """Add up the CPU seconds of the ngspice runs that this thread starts inside the block.

    The sum is also added to the enclosing block of the same thread.
    """
    meter, outer = Meter(), getattr(_metered, "meter", None)
    _metered.meter = meter
    try:
        yield meter
    finally:
        _metered.meter = outer
        if outer is not None:
            outer.seconds += meter.seconds
            outer.runs += meter.runs


def execute(folder, name, kit=KIT):
    """Run batch ngspice on one deck; return its exit code, output, error output and CPU seconds."""
    with (tempfile.TemporaryFile("w+", errors="replace") as out,
          tempfile.TemporaryFile("w+", errors="replace") as err):
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=run_env(kit),
                                   stdout=out, stderr=err, stdin=subprocess.DEVNULL)
        # wait4 rather than wait, for the CPU time of this child alone while other threads run theirs
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return process.returncode, out.read(), err.read(), usage.ru_utime + usage.ru_stime


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(template, **context):
    try:
        return environment().get_template(template).render(**context)
    except jinja2.TemplateNotFound:
        raise RimtasError(f"template {TEMPLATES / template} not found") from None
    except (jinja2.UndefinedError, jinja2.TemplateSyntaxError) as error:
        raise RimtasError(f"template {template}: {error}") from None


def model_header(process="tt", res="typ", cap="typ", kit=KIT, sample=None):
    """The kit's corner libraries; with a sample number, their mismatch sections and that seed, as signoff loads them."""
    if kit != KIT:
        kit_path(kit)
        raise RimtasError(f"kit '{kit}' has no model set in rimtas")
    kit_path(kit)
    if process not in MOS_LIB:
        raise RimtasError(f"unknown MOS corner '{process}'")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVE_LIB:
            raise RimtasError(f"unknown {name} corner '{value}'")
    if sample is None:
        return "\n".join([
            f".lib cornerMOSlv.lib {MOS_LIB[process]}",
            f".lib cornerRES.lib res_{res}",
            f".lib cornerCAP.lib cap_{cap}",
            ""])
    if isinstance(sample, bool) or not isinstance(sample, int) or sample < 1:
        raise RimtasError(f"a mismatch sample is a whole number from 1, not {sample!r}")

    # The kit draws mismatch per instance in the order the deck is read, so
    # the sections come in signoff's order to give its sample of that seed.
    return "\n".join([
        f".lib cornerMOSlv.lib {MOS_LIB[process]}_mismatch",
        f".lib cornerMOShv.lib {MOS_LIB[process]}_mismatch",
        f".lib cornerRES.lib res_{res}_mismatch",
        f".lib cornerCAP.lib cap_{cap}_mismatch",
        ".lib cornerHBT.lib hbt_typ_mismatch",
        f".lib cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
        ".include sg13g2_bondpad.lib",
        f".option seed={sample}",
        ""])


def prepare(folder, kit=KIT):
    """Make a run folder with the kit's .spiceinit beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_path(kit) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def run_env(kit=KIT):
    env = dict(os.environ)
    env["PDK"] = kit
    env["PDK_ROOT"] = str(kit_path(kit).parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run(deck, folder, expect=(), may_fail=(), kit=KIT):
    """Run one batch ngspice deck in its own folder and return its 'name = value' figures.

    deck is the deck's text; it is written to folder/deck.sp. Any ngspice
    error, a non-zero exit or a missing figure of expect raises with the deck's path.
    """
    folder = prepare(folder, kit)
    path = folder / "deck.sp"
    path.write_text(deck)
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    returncode, stdout, stderr, seconds = execute(folder, path.name, kit)
    meter = getattr(_metered, "meter", None)
    if meter is not None:
        meter.seconds += seconds
        meter.runs += 1
    log = stdout + "\n" + stderr
    (folder / "ngspice.log").write_text(log)
    problems = [line.strip() for line in log.splitlines()
                if ERROR.search(line) and not any(name in line for name in may_fail)]
    # A stopped time step comes first, since the failed measures that follow it name no cause.
    problems.sort(key=lambda line: "timestep too small" not in line.lower())
    if returncode != 0:
        problems.insert(0, f"exit code {returncode}")
    if problems:
        raise NgspiceError(f"{path}: ngspice failed: " + "; ".join(problems[:5]))
    figures = parse_figures(stdout)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise NgspiceError(f"{path}: no figure printed for {', '.join(missing)}")
    return figures
