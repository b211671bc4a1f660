# tritile

tritile is a Python library that draws SKY130 layout primitives for 3.3 V analog power blocks in the
thick-oxide devices `sky130_fd_pr__pfet_g5v0d10v5` and `sky130_fd_pr__nfet_g5v0d10v5`, together with the
blocks built from them. Each primitive is one Python description, and from it the library writes the GDS
(through `klayout.db`), the SPICE subcircuit and the LEF abstract, so a device drawn is a device netlisted.
Magic extracts, netgen compares and ngspice simulates, all in batch, through the sign-off command `signoff`.

The first block is the linear amplifier of a hybrid envelope-tracking supply modulator. This release holds
the library core and the block's output-stage arrays. The amplifier itself is sized and drawn in later
work, and every part of it that is not built yet is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | installs any missing Python package, then builds every GDS, netlist and LEF under `build/` |
| `make test` | what CI runs: the build, the unit tests, `signoff run` on both configurations, and the open items |
| `make views` | copies the built netlists and LEF into the committed `netlist/` and `lef/` |

Both `make` and `make test` set up a fresh machine of this kind on their own: they install `klayout` and
`pytest` from `requirements.txt` when either is missing. The EDA tools are not installed by the project and
must be on `PATH`: `signoff`, Magic, netgen, ngspice, KLayout and OpenVAF. `.ci/run` stops at once, before any
build, when one of them is missing.

The build always runs the package from the working tree (`PYTHONPATH=. python3 -m tritile build`) and writes
only under `build/`. It never uses an installed copy, so a fault patch that `signoff` applies to a copy of
the project changes what that copy builds.

## Sign-off

`signoff` is a tool that the project needs. It is installed and tested on the machine, and the project
configures it in `signoff/primitives.toml` and `signoff/linear_amp.toml`. It runs the kit's DRC in KLayout and
Magic, LVS in netgen, the extraction, the LEF check, the comparison of committed views with the ones just
built, and the benches on the extracted netlists at every corner and over mismatch. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The linear amplifier's limits and corners are locked in `signoff/linear_amp.limits.toml`. They are copied
unchanged from the lock and never edited. The primitives use the same three corners tt, ss and ff.

## Cells

| cell | contents |
|---|---|
| `out_pmos` | output PMOS, 168 fingers of 20/0.5 um (3.36 mm), with a 1:4 replica of 42 fingers, in an n+ ring inside an outer p+ ring |
| `out_nmos` | output NMOS, 40 fingers of 10/2 um (0.4 mm), with a 1:4 replica of 42 fingers... |
| `pmos_w5_l0p5_fN`, `nmos_w5_l0p5_fN` | one transistor of N = 1, 7 or 40 fingers of 5/0.5 um in its ring |
