import datetime
import os
import time
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, RimtasError
from .. import ngspice
from ..spec import corners


@dataclass
class Setup:
    corner: str
    header: Path
    netlist: Path
    folder: Path
    kind: str


def signoff_setup():
    names = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("corner", "dir", "header", "netlist")}
    missing = [f"SIGNOFF_{key.upper()}" for key, value in names.items() if not value]
    if missing:
        raise RimtasError(f"{', '.join(missing)} not set")
    for key in ("header", "netlist"):
        if not Path(names[key]).is_file():
            raise RimtasError(f"SIGNOFF_{key.upper()}: {names[key]} not found")
    return Setup(names["corner"], Path(names["header"]).resolve(), Path(names["netlist"]).resolve(),
                 Path(names["dir"]).resolve(), "signoff")


def local_setup(bench, cell, args):
    table = corners()
    if args.corner not in table:
        raise RimtasError(f"unknown corner '{args.corner}' (known: {', '.join(table)})")
    corner = table[args.corner]
    if args.netlist:
        netlist, kind = Path(args.netlist), "given"
    elif args.schematic:
        netlist, kind = ROOT / "build" / "spice" / f"{cell}.spice", "schematic"
    else:
        netlist, kind = ROOT / "build" / "extracted" / f"{cell}.spice", "extracted"
    if not netlist.is_file():
        hint = "run 'python3 -m rimtas render'" if kind == "schematic" else "extract the layout or give --schematic"
        raise RimtasError(f"{netlist} not found ({hint})")
    sample = getattr(args, "sample", None)
    folder = ROOT / "build" / "bench" / bench / args.corner / (kind if sample is None else f"{kind}_sample{sample}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    models = ngspice.model_header(corner.get("process", "tt"), corner.get("res", "typ"), corner.get("cap", "typ"),
                                  sample=sample)
    header.write_text(models + (".option seed=1\n" if sample is None else "")
                      + f".temp {corner.get('temp', 27)}\n.param vdd={corner['vdd']}\n")
    return Setup(args.corner, header, netlist.resolve(), folder, kind)


def setup_for(bench, cell, args):
    return signoff_setup() if "SIGNOFF_DIR" in os.environ else local_setup(bench, cell, args)


def add_local_options(parser, cell):
    parser.add_argument("--corner", default="tt", help="corner of signoff/tsense.limits.toml (default tt)")
    parser.add_argument("--schematic", action="store_true", help=f"simulate build/spice/{cell}.spice")
    parser.add_argument("--netlist", help=f"simulate this netlist of {cell}")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (default 3)")
    parser.add_argument("--sample", type=int, help="mismatch sample of this seed, as signoff's sample N")


def figures_text(values):
    return "".join(f"{name} = {value:.6g}\n" for name, value in values.items())


def publish(setup, values, started):
    text = figures_text(values)
    print(text, end="")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (setup.folder / "figures.txt").write_text(
        f"* corner {setup.corner}, {setup.kind} netlist {setup.netlist}, run {stamp}, "
        f"{time.monotonic() - started:.0f} s\n" + text)


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise RimtasError(f"{where}: no value for {', '.join(missing)}")
    return [values[name] for name in names]
