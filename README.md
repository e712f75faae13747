# dibsize

dibsize sizes SKY130 analog blocks from gm/ID tables and design equations, and proves them in ngspice, Magic, netgen and KLayout. For every block it keeps one SPICE parameter include that both the xschem schematic and the Magic layout generator read, so a change of size reaches every view at once.

The first block is a 1.8 V low-dropout regulator for the receiver of an ultrasound structural health monitoring transceiver, fed from 2.5 to 5.0 V. Release 0.2 holds the whole regulator on its schematic: the bandgap reference, the error amplifier with its pass driver and boost, the pass device, the feedback divider, the output capacitor and the top cell, with the dc, ac, start-up, step and noise benches of the specification (`doc/ldo.rst`). The output stage is also drawn and signed off on its extracted layout. The gm/ID tables that the sizing reads are swept in ngspice (`doc/tables.rst`), and the receiver's LNA is sized from them with its gain, bandwidth and noise held to ngspice (`doc/lna.rst`). dibsize sizes the output stage, the bandgap, the error amplifier with its boost and the LNA. The error amplifier's bias follows the load through a replica of the pass device, and its sizes come from a seeded, count-limited window search on the loop model that holds the layout's guard bands (`doc/ldo.rst`, Window search).

What is open is listed in `signoff/pending`, one row each with its figure: the layouts of the bandgap, the error amplifier and the top cell (release 0.3), on which every row of the regulator must still be met after extraction, the schematic items that miss, the bandgap's share of the offset budget, the stretch rows not yet met, the predictions that miss, the hand-over views, the LNA's layout and the receiver's constant-Gm bias.

## Use

On a fresh machine, from the repository's root:

| Command | What it does |
| --- | --- |
| `make` | installs the Python package, netlists and draws every cell, runs the sign-off and prints `signoff/pending` |
| `make test` | the same, with the unit tests and the checks of the bench figures; `.ci/run` calls it |

`make tables` sweeps the twelve gm/ID tables that the blocks read, and `make tables-all` all twenty. `make test` builds them first. `make compare` holds the LNA's predictions to its ngspice bench and the bandgap's to the last sign-off run, and `dibsize size lna --accept` rewrites the committed include `xschem/lna_params.spice` from a fresh sizing. `dibsize size ldo --accept` does the same for the regulator's `xschem/ldo_params.spice`, and for `xschem/ldo_erroramp_params.spice` when the error amplifier's window search finds a sizing. The search takes `--seed`, `--count`, `--full-count` and `--refine-count`, which `make size` fixes, and it exits with 1 and writes no include when no candidate meets the window (`doc/ldo.rst`, Window search). `make mc300`, `make mc30` and `make crossings` run the mismatch and crossing studies, which are not part of `make test`, and `SEED=N` makes the first two draw other samples than signoff's fixed seeds (`doc/ldo.rst`, Monte Carlo and crossings).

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
