# Rimtas

Rimtas sizes, draws and signs off a relaxation-oscillator temperature sensor on IHP SG13G2 at 1.2 V, with the least drawn area as its objective. Every figure holds with VDD at its value during calibration. The reading moves with VDD, so the supply must be held at that value. The sensor follows "A Low Power Low Inaccuracy Linearity-Compensated Temperature Sensor for Attachable Medical Devices" (Jung, Kim, Han and Lee): a PTAT-minus-CTAT bias current charges a capacitor in a current-controlled relaxation oscillator, and the width of the reset pulse is trimmed so that the curvature of the bias current and the compression caused by the reset delay cancel.

The cells are rendered as SPICE from jinja2 templates and the design point in design/tsense.toml, drawn by Python modules that write Magic Tcl and mend the GDS with klayout.db, and judged by `signoff`.

## Set-up and use

On a fresh machine of this kind (Debian with the open PDKs and the EDA tools installed), two commands do all the work:

    make          # render, draw and sign off from the committed design point
    make test     # pytest, then signoff run on every configuration

Both install the Python packages of requirements.txt with pip on their first run. `.ci/run` also checks that every tool below is on PATH, then runs `make test` and prints signoff/pending.

| tool | used for |
| --- | --- |
| ngspice 45 | every simulation, with the kit's .spiceinit beside each deck and PDK=ihp-sg13g2 |
| magic | drawing the layouts and writing GDS |
| klayout (Python module klayout.db) | mending the GDS where Magic cannot draw a device |
| netgen | LVS, run by signoff |
| signoff | the project's sign-off |

`signoff` is a tool that the project needs and does not contain. `signoff run signoff/tsense.toml` runs DRC, LVS, extraction and the benches on the extracted netlists at every corner and prints one verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints, and SIGNOFF FAIL means that something failed that is not listed.

The Python packages are numpy, scipy, sympy, jinja2 and pytest, all served as named.

## Commands

| command | does |
| --- | --- |
| `python -m rimtas render` | writes build/spice/CELL.spice from templates/ and design/tsense.toml |
| `python -m rimtas draw` | writes build/gds/CELL.gds |
| `python -m rimtas picture` | writes doc/img/CELL.png from build/gds/CELL.gds |
| `python -m rimtas bench bias --corner tt --schematic` | runs the bias bench on the schematic, as signoff runs it on the extracted cell |
| `python -m rimtas bench comparator --corner tt --schematic` | runs the comparator bench (delay, trip point, V_REF loading, supply current) |
| `python -m rimtas bench pulse --corner tt --schematic` | runs the pulse bench (W_p of every code at 20, 35 and 50 °C, the null code, supply current) |
| `python -m rimtas convergence pulse --corner tt` | runs a bench's decks at its own time step, at half of it and at the reference step, writes build/convergence/STUDY_CORNER.md and ends with PASS or FAIL per corner (studies pulse, comparator, core, ramp and trip) |
| `python -m rimtas convergence trip --corner tt` | runs the comparator's forced deck at 20 to 50 °C in steps of 5, holds each trip point to 50 µV of the reference and at half the step, and adds the least-squares parabola of V_trip and the one through 20, 35 and 50 °C to build/convergence/trip_CORNER.md |
| `python -m rimtas bench conversion --corner tt --sample 1` | runs a core bench on the extracted core, here on mismatch sample 1 with signoff's header for that seed |

## Layout of the repository

| path | contents |
| --- | --- |
| design/tsense.toml | the design point |
| templates/ | cell and bench templates |
| rimtas/ | the package: spec, ngspice, render, layout, benches |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design notes and the design review table |
| tests/ | pytest cases, their inputs (cases/) and the planted faults (faults/) |
