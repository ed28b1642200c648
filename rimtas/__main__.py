import argparse
import sys

from . import RimtasError


def verb_render(args):
    from .render import render_all
    for path in render_all():
        print(f"rendered {path}")


def verb_draw(args):
    from .layout import draw_all
    for path in draw_all(cells=args.cells or None):
        print(f"drew {path}")


def verb_picture(args):
    from .layout import DRAWERS
    from .layout.picture import picture
    for cell in args.cells or DRAWERS:
        print(f"pictured {picture(cell)}")


def verb_plot(args):
    from .plot import plot_conversion
    runs = {}
    for item in args.runs:
        corner, _, path = item.partition("=")
        if not path:
            raise RimtasError(f"expected CORNER=FIGURES, not '{item}'")
        runs[corner] = path
    for path in plot_conversion(runs):
        print(f"plotted {path}")


def verb_fit(args):
    from .characterise import OUTPUT, RESULTS, characterise, netlist_paths
    from .fit import fit_all, measured_curvature, read_results, write_fit
    from .spec import corners
    known = list(corners())
    unknown = [corner for corner in args.corner or () if corner not in known]
    if unknown:
        raise RimtasError(f"unknown corner {', '.join(unknown)} (known: {', '.join(known)})")
    netlists = netlist_paths(args.netlists)
    for corner in args.corner or known:
        characterise(corner, netlists, args.jobs)
    results = {corner: OUTPUT / corner / RESULTS for corner in known}
    missing = [corner for corner, path in results.items() if not path.is_file()]
    if missing:
        raise RimtasError(f"no characterisation of {', '.join(missing)} in {OUTPUT} "
                          f"(run 'python3 -m rimtas fit --corner {' --corner '.join(missing)}')")
    tables = fit_all(results)
    print(f"fitted {write_fit(tables)}")
    for corner, table in tables.items():
        measured = measured_curvature(read_results(results[corner]), str(results[corner]))
        print(f"{corner}: V_trip2 {table['vtrip2']:.4g} V/K^2 from n kT/q ln(I_REF/I_BIAS), "
              f"{measured:.4g} V/K^2 through the three trip offsets")


def verb_bench(args):
    from .benches import run_bench
    run_bench(args.name, args.rest)


def verb_convergence(args):
    from .convergence import main as convergence
    return convergence(args)


def verb_coupling(args):
    from .coupling import check
    return check(args.netlist, args.limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rimtas",
                                     description="Size, draw and sign off the Rimtas temperature sensor.")
    verbs = parser.add_subparsers(dest="verb", required=True)
    verbs.add_parser("render", help="render cell netlists from design/tsense.toml into build/spice")
    draw = verbs.add_parser("draw", help="draw cell layouts into build/gds")
    draw.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    shot = verbs.add_parser("picture", help="write doc/img/CELL.png from build/gds/CELL.gds")
    shot.add_argument("cells", nargs="*", help="cells to picture (default: all)")
    plot = verbs.add_parser("plot", help="write doc/img/core_fosc.svg, core_error.svg, model_fosc.svg and model_error.svg from conversion runs")
    plot.add_argument("runs", nargs="+", help="CORNER=path of the conversion bench's figures.txt")
    fit = verbs.add_parser("fit", help="characterise the extracted cells and write design/fit.toml")
    fit.add_argument("--corner", action="append", help="characterise this corner again (default: every corner)")
    fit.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (default 3, at most 3)")
    fit.add_argument("--netlists", help="folder of the extracted cell netlists "
                     "(default build/signoff/tsense/netlists)")
    bench = verbs.add_parser("bench", help="run a signoff bench and print its figures")
    bench.add_argument("name", help="bench name, such as bias")
    bench.add_argument("rest", nargs=argparse.REMAINDER, help="options of the bench")
    study = verbs.add_parser("convergence", help="run a bench's decks at its own time step, at half of it and "
                             "against a reference, and print the table with PASS or FAIL per corner")
    study.add_argument("study", help="study name, such as pulse")
    study.add_argument("--corner", action="append", help="corner to study, repeatable (default: every corner)")
    study.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (default 3, at most 3)")
    source = study.add_mutually_exclusive_group()
    source.add_argument("--netlist", help="simulate this netlist of the study's cell "
                        "(default build/extracted/CELL.spice)")
    source.add_argument("--schematic", action="store_true", help="simulate build/spice/CELL.spice")
    study.add_argument("--step", type=float, help="largest step in ns of the setting under study "
                       "(default: the bench's own)")
    study.add_argument("--reltol", type=float, help="reltol of the setting under study (default: the bench's own)")
    study.add_argument("--code", type=int, help="TRIM code of the core and ramp studies (default: the corner's)")
    study.add_argument("--sample", type=int, default=1,
                       help="mismatch sample that the core study runs beside the nominal case (default 1, 0 for none)")
    coupling = verbs.add_parser("coupling", help="print the wiring coupling of switching nets onto the core's "
                                "high-impedance nets in an extracted flat netlist")
    coupling.add_argument("netlist", help="flat netlist with Magic's wiring capacitors, such as "
                          "build/signoff/tsense/netlists/tsense_core.spice")
    coupling.add_argument("--limit", type=float, default=2.0,
                          help="fF from all switching nets together onto one net (default 2)")
    args = parser.parse_args(argv)
    try:
        return {"render": verb_render, "draw": verb_draw, "picture": verb_picture, "plot": verb_plot,
         "fit": verb_fit, "bench": verb_bench, "convergence": verb_convergence,
         "coupling": verb_coupling}[args.verb](args) or 0
    except RimtasError as error:
        print(f"rimtas: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
