import re
import shutil
import subprocess
from pathlib import Path

from .. import RimtasError
from ..spec import kit_path
from .magic import run_magic

DRC_COUNT = re.compile(r"^DRC-COUNT (\d+)$", re.MULTILINE)


def check_tcl(gds, cell, spice):
    """Magic's DRC count and a flat-port extraction of one drawn cell."""
    return "\n".join([
        f"gds read {gds}",
        f"load {cell}",
        "select top cell",
        "drc check",
        "drc catchup",
        'puts "DRC-COUNT [drc list count total]"',
        # Labels read from GDS are plain text, so they are turned into ports before extraction.
        "port makeall",
        "extract all",
        "ext2spice lvs",
        f"ext2spice -o {spice}",
    ]) + "\n"


def magic_check(gds, cell, folder):
    """Run Magic's DRC on a GDS and extract it; returns the error count and the extracted netlist."""
    gds, folder = Path(gds).resolve(), Path(folder)
    if not gds.is_file():
        raise RimtasError(f"{gds} not found; draw the cell first")
    spice = folder / f"{cell}.extracted.spice"
    output = run_magic(check_tcl(gds, cell, spice.name), folder, f"{cell}.check")
    found = DRC_COUNT.search(output)
    if not found:
        raise RimtasError(f"Magic printed no DRC count for {cell} (see {folder / (cell + '.check.out')})")
    if not spice.is_file():
        raise RimtasError(f"Magic wrote no {spice}")
    return int(found.group(1)), spice


def compare(extracted, schematic, cell, folder):
    """netgen's comparison of the extracted cell with its schematic; returns True when they match uniquely."""
    binary = shutil.which("netgen")
    if not binary:
        raise RimtasError("netgen is not on PATH; the layout comparison needs it")
    setup = kit_path() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
    if not setup.is_file():
        raise RimtasError(f"{setup}: the kit's netgen setup is missing")
    schematic, folder = Path(schematic).resolve(), Path(folder)
    if not schematic.is_file():
        raise RimtasError(f"{schematic}: schematic not found")
    report = folder / f"{cell}.lvs.out"
    command = [binary, "-batch", "lvs", f"{Path(extracted).resolve()} {cell}", f"{schematic} {cell}",
               str(setup), str(report.resolve())]
    try:
        run = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             errors="replace")
    except OSError as error:
        raise RimtasError(f"cannot start netgen ({error})") from None
    if not report.is_file():
        raise RimtasError(f"netgen wrote no {report} (exit {run.returncode})")
    return "Circuits match uniquely." in report.read_text(errors="replace")
