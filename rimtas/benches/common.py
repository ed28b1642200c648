import datetime
import os
import resource
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import ROOT, RimtasError
from .. import ngspice
from ..spec import corners


@dataclass(frozen=True)
class Numerics:
    method: str          # integration, gear or trap
    reltol: float
    step: float          # largest time step (s)

    def __post_init__(self):
        if self.method not in ("gear", "trap"):
            raise RimtasError(f"integration '{self.method}' is neither gear nor trap")
        if not self.reltol > 0 or not self.step > 0:
            raise RimtasError(f"reltol {self.reltol} and largest step {self.step} s must be positive")

    def halved(self):
        return replace(self, step=self.step / 2)

    def label(self):
        return f"{self.method}, reltol {self.reltol:.0e}, {self.step * 1e9:g} ns"


@dataclass
class Setup:
    corner: str
    header: Path
    netlist: Path
    folder: Path
    kind: str
    wiring: dict = field(default_factory=dict)  # F to ground at a cell port, by port name; the characterisation sets it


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
    netlist, kind = pick_netlist(cell, args)
    sample = getattr(args, "sample", None)
    folder = ROOT / "build" / "bench" / bench / args.corner / (kind if sample is None else f"{kind}_sample{sample}")
    return Setup(args.corner, write_header(folder, corner, sample), netlist, folder, kind)


def pick_netlist(cell, args):
    """The netlist of --netlist, of --schematic or the extracted one, and which of the three it is."""
    if args.netlist:
        netlist, kind = Path(args.netlist), "given"
    elif args.schematic:
        netlist, kind = ROOT / "build" / "spice" / f"{cell}.spice", "schematic"
    else:
        netlist, kind = ROOT / "build" / "extracted" / f"{cell}.spice", "extracted"
    if not netlist.is_file():
        hint = "run 'python3 -m rimtas render'" if kind == "schematic" else "extract the layout or give --schematic"
        raise RimtasError(f"{netlist} not found ({hint})")
    return netlist.resolve(), kind


def write_header(folder, corner, sample=None):
    """Model libraries, seed, temperature and supply of one corner of signoff/tsense.limits.toml.

    With a sample number, the kit's mismatch sections and that seed, as signoff loads them.
    """
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    models = ngspice.model_header(corner.get("process", "tt"), corner.get("res", "typ"), corner.get("cap", "typ"),
                                  sample=sample)
    header.write_text(models + (".option seed=1\n" if sample is None else "")
                      + f".temp {corner.get('temp', 27)}\n.param vdd={corner['vdd']}\n")
    return header


def setup_for(bench, cell, args):
    return signoff_setup() if "SIGNOFF_DIR" in os.environ else local_setup(bench, cell, args)


def add_local_options(parser, cell):
    parser.add_argument("--corner", default="tt", help="corner of signoff/tsense.limits.toml (default tt)")
    parser.add_argument("--schematic", action="store_true", help=f"simulate build/spice/{cell}.spice")
    parser.add_argument("--netlist", help=f"simulate this netlist of {cell}")
    # Signoff already runs one bench command for each core it has, and runs
    # beyond that cost about a third more CPU each on a full machine.
    jobs = 1 if "SIGNOFF_DIR" in os.environ else 3
    parser.add_argument("--jobs", type=int, default=jobs, help="ngspice runs at once (default 3, or 1 under signoff)")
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


def port_wiring(setup, ports, where):
    """The setup's wiring capacitors in F, each at a port of ports and of 0 to 1 pF."""
    wiring = getattr(setup, "wiring", None) or {}
    unknown = sorted(set(wiring) - set(ports))
    if unknown:
        raise RimtasError(f"{where}: no port {', '.join(unknown)} to load (ports: {', '.join(ports)})")
    for port, farads in wiring.items():
        if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not 0 <= farads < 1e-12:
            raise RimtasError(f"{where}: wiring on {port} must be 0 to 1 pF, not {farads!r}")
    return dict(wiring)


def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
