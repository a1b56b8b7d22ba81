# grotile

Magic Tcl generators for a 3.3 V thick-oxide 6T SRAM on sky130 (nfet_g5v0d10v5 and
pfet_g5v0d10v5, under the kit's ordinary logic rules), for a few hundred bits of
always-on state beside 3.3 V analog that must leak almost nothing at 85 degC. It
ships cells, schematics, benches, hand-over views and studies; the plan is the
architecture page in the shared folder, the specification is
`signoff/grotile.limits.toml` (locked).

## Set-up and the two commands

On a machine of the `chip` kind (Magic, xschem, ngspice, netgen, KLayout and the
sky130A kit under `$PDK_ROOT`, default `/opt/pdk`), from a fresh clone:

    bash .ci/run        # installs what the project uses (apt packages, build/venv), then:
    make                # builds every layout, netlist and view from source into build/
    make test           # runs the project's tests, signoff on every configuration, prints signoff/pending

`make views` copies the LEF that `make` built into `views/lef/` (the committed
copies, which signoff holds equal to the built ones). Nothing built is committed.

## Tools the project needs

- **signoff** (the machine's sign-off command; `signoff help`). `make test` runs
  `signoff run signoff/grotile.toml` whole. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
  on the pending list; SIGNOFF FAIL or ERROR fails `make test`.
- Magic (generators, GDS, LEF, extraction inside signoff), xschem (schematics and
  LVS netlists), ngspice (benches), netgen and KLayout (inside signoff and the own
  checks), Python 3 with the packages of `requirements.txt` (`build/venv`).

## What is built

| cell | generator | schematic | ports |
|---|---|---|---|
| grotile_bitcell_b10, _b15, _b20 | `gen/bitcell.tcl` (beta 1.0, 1.5, 2.0) | `xschem/grotile_bitcell_bNN.sch` | BL BLB WL Q QB VDD VSS |
| grotile_tap | `gen/tap.tcl` | `xschem/grotile_tap.sch` | WL VDD VSS |

`gen/grotile.tcl` holds the kit's rules and the paint helpers; `gen/build.tcl` runs
one generator in Magic. The bitcells are row cells on the site `grotile_site`
(`views/lef/grotile_site.lef`), checked by signoff between grotile_tap straps.
Sizes, areas and pictures: `docs/bitcell.md`. The project's review table:
`docs/review.md`.

## Reading signoff/pending

`signoff/pending` is the one list of what is not met yet: every row, cell, fault and
view of the specification that is not built or not met, a line each, `KEY  reason`.
Keys `grotile:CHECK:ITEM` are signoff's items; a reason that starts with `tool:`
says that signoff itself cannot serve the item, what was seen, and which own check
stands in. Keys `todo:...` are parts of the specification not built yet. A row is
removed only when what it names is met; signoff fails a row under which nothing
fails. No release while the list holds a row. `make test` prints the list last.

Open 'tool:' rows now:
- `grotile:lvs:grotile_tap`: signoff's lvs refuses the strap, whose schematic holds
  no device. Standing in: `checks/tap_ties.py` (KLayout trace of the strap's GDS
  against its schematic's ports and well ties; tests in `tests/test_tap_ties.py`),
  and the bitcells' lvs, which signoff runs between straps.

## Netlists

`xschem/netlist.sh` netlists one schematic for LVS; the Makefile calls it for one
cell after another, never in parallel, with `--tcl 'set undo_type memory'` and a
`~/.xschem` folder made first. xschem's LVS netlist carries no `.end`: the script
takes a netlist as whole only when xschem exited 0, every `.subckt` is closed by an
`.ends` and the last line is one; it then writes the `.end`. Anything else is an
error and leaves no netlist.
