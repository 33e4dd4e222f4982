# lavtrimcells

lavtrimcells is a Python library of SKY130 layout primitives for 3.3 V analog
work on the thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5`, and the blocks drawn with it. The devices come
from Magic's SKY130 generators, and klayout.db places and wires them into
common-centroid pairs, ratioed mirrors with dummies and guard rings. Circuits
are drawn in xschem. The first block is a trimmable asynchronous sigma-delta
modulator (asdm) for a low-frequency biomedical sensor, and its first drawn
cell is the hysteresis comparator with a 7-bit trim (asdm_comparator).

## Commands

```
make          # build every layout and netlist from source, then sign off each configuration
make test     # the project's own tests
```

`make build` alone writes the layouts to build/gds and the xschem netlists to
build/xschem. `make signoff` runs `signoff run` on signoff/primitives.toml and
signoff/asdm.toml.

## Tools

The project needs these tools on the machine: Magic, netgen, ngspice, xschem,
KLayout's Python module, the sky130A kit under `$PDK_ROOT`, and the sign-off
command `signoff`, installed and tested on the machine (`signoff help`). The
project configures `signoff` in signoff/NAME.toml and does not wrap or repeat
its checks. Only a run whose last line is `SIGNOFF PASS` is signed off. A run
that ends `SIGNOFF OPEN` has failing items that are all listed in
signoff/pending, each with its reason.

Every package named in the requirements is served on this machine, so no
substitute is used. pytest is installed from PyPI by .ci/run.

## Layout

| path | contents |
|---|---|
| lavtrimcells/layout | primitives: tech, devices, route, row, group, guard, pair, mirror, channel |
| lavtrimcells/cells | cell generators: the primitives' test cells and the asdm cells |
| lavtrimcells/checks | the guard-ring layout check |
| lavtrimcells/schematic.py | writes xschem schematics and symbols from device lists, for generated study cells |
| xschem | schematics and symbols of the asdm cells |
| spice | schematics of the primitives' test cells |
| benches | ngspice decks and their drivers, one folder for each bench; benches/comparator_study holds the comparator study |
| signoff | configurations, the locked specification (asdm.limits.toml) and pending |
| tests | pytest; cases/ for own inputs, fixtures/ for files from elsewhere, faults/ for planted patches |
| doc | datasheet sections, library manual, design review |

## Documents

- doc/library.rst describes the primitives and their test cells.
- doc/comparator.rst is the comparator's datasheet section.
- doc/design_review.rst keeps the findings of the design review and what covers them.
- doc/studies holds the records of the design attempts that a row's out_of_reach names,
  and the comparator study (doc/studies/comparator_candidates.rst), which
  `make study` reruns outside CI.
