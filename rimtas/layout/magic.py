import re
import shutil
import subprocess
from pathlib import Path

from .. import RimtasError
from ..spec import kit_path

DONE = "RIMTAS-MAGIC-DONE"
FAILED = "RIMTAS-MAGIC-ERROR"
# Magic reports these without raising a Tcl error, so the catch in the script misses them.
COMPLAINT = re.compile(r"^(Unrecognized|Unknown|Usage:|Error|Bad |Cannot|Can't|Couldn't|No such)", re.IGNORECASE)


def magic_binary():
    found = shutil.which("magic")
    if not found:
        raise RimtasError("magic is not on PATH; the layout writer needs Magic 8.3 to draw cells")
    return found


def rcfile():
    path = kit_path() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise RimtasError(f"{path}: the kit's Magic startup file is missing")
    return path


def wrapped(body):
    """The script body inside a catch, so that a Tcl error ends Magic with a marker instead of a prompt."""
    return (f"if {{[catch {{\n{body}\n}} message]}} {{\n"
            f"    puts \"{FAILED}: $message\"\n"
            f"    quit -noprompt\n"
            f"}}\n"
            f"puts \"{DONE}\"\n"
            f"quit -noprompt\n")


def run_magic(body, folder, name):
    """Run a Magic Tcl body in batch inside folder and return its output."""
    binary = magic_binary()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(wrapped(body))
    command = [binary, "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name]
    try:
        run = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, errors="replace")
    except OSError as error:
        raise RimtasError(f"cannot start Magic ({error})") from None
    output = run.stdout + run.stderr
    (folder / f"{name}.out").write_text(output)
    for line in output.splitlines():
        if line.startswith(FAILED):
            raise RimtasError(f"Magic failed on {script}: {line[len(FAILED) + 2:]}")
    complaints = [line for line in output.splitlines() if COMPLAINT.match(line)]
    if complaints:
        raise RimtasError(f"Magic failed on {script}: {complaints[0]}")
    if DONE not in output:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise RimtasError(f"Magic stopped before the end of {script} (exit {run.returncode}): {tail}")
    return output
