# dibsize

dibsize sizes SKY130 analog blocks from gm/ID tables and design equations, and proves them in ngspice, Magic, netgen and KLayout. For every block it keeps one SPICE parameter include that both the xschem schematic and the Magic layout generator read, so a change of size reaches every view at once.

The first block is a 1.8 V low-dropout regulator for the receiver of an ultrasound structural health monitoring transceiver, fed from 2.5 to 5.0 V. Its output stage (pass device, feedback divider and output capacitor) is drawn and signed off. The gm/ID tables that the sizing reads are swept in ngspice (`doc/tables.rst`), and the receiver's LNA is sized from them with its gain, bandwidth and noise held to ngspice (`doc/lna.rst`). The bandgap reference is sized by dibsize and held on its schematic by its own rows at every corner (`doc/ldo.rst`, section Bandgap). The error amplifier, the top cell, the layouts of the bandgap and the LNA, and the hand-over views are still to come, and each stands as a row of `signoff/pending`.

## Use

On a fresh machine, from the repository's root:

| Command | What it does |
| --- | --- |
| `make` | installs the Python package, netlists and draws every cell, runs the sign-off and prints `signoff/pending` |
| `make test` | the same, with the unit tests and the checks of the bench figures; `.ci/run` calls it |

`make tables` sweeps the twelve gm/ID tables that the blocks read, and `make tables-all` all twenty. `make test` builds them first. `make compare` holds the LNA's predictions to its ngspice bench and the bandgap's to the last sign-off run, and `dibsize size lna --accept` rewrites the committed include `xschem/lna_params.spice` from a fresh sizing. `dibsize size ldo --accept` does the same for the regulator's `xschem/ldo_params.spice`.

`.ci/run` also installs, from Debian's packages, any of ngspice, Magic, netgen, xschem and KLayout that is missing, and makes the folder that xschem needs under an empty HOME. The process kit is read from `$PDK_ROOT/sky130A` (default `/opt/pdk`).

## Tools

| Tool | Use |
| --- | --- |
| Python 3.11 with numpy, scipy, pandas and pytest | the dibsize package and its tests |
| xschem | schematics, symbols and benches, netlisted in batch |
| Magic | layout generators, extraction |
| netgen | LVS, called by signoff |
| KLayout | the kit's DRC deck, called by signoff |
| ngspice | every simulation |
| signoff | the project's sign-off command |

`signoff` is a tool that the project needs and does not supply. `signoff run signoff/ldo.toml` judges what the build made, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is a row of `signoff/pending`, which holds every figure not yet met and every part of the plan not yet built. No release is cut while that list holds a row.

Every package that the project asks for was served by its registry.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `dibsize/` | the Python package: parameter reader, ngspice runner, gm/ID tables and their lookups, command line |
| `xschem/` | cell schematics and symbols, bench schematics, the parameter include `ldo_params.spice` |
| `layout/` | one Magic Tcl generator per cell |
| `signoff/` | `ldo.toml`, `ldo.limits.toml` (equal to the locked copy) and `pending` |
| `tests/` | pytest; `tests/cases` holds decks written for the tests, `tests/faults` the planted faults |
| `doc/` | the reference manual in reStructuredText |

Build products go to `build/`, which git ignores.
