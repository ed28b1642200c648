import importlib

from .. import RimtasError

BENCHES = ("bias", "comparator", "pulse", "supply", "conversion", "trim", "startup", "area")


def run_bench(name, argv):
    if name not in BENCHES:
        raise RimtasError(f"unknown bench '{name}' (known: {', '.join(BENCHES)})")
    module = importlib.import_module(f".{name}", __name__)
    module.main(argv)
