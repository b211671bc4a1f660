# tritile

tritile is a Python library that draws SKY130 layout primitives for 3.3 V analog power blocks in the
thick-oxide devices `sky130_fd_pr__pfet_g5v0d10v5` and `sky130_fd_pr__nfet_g5v0d10v5`, together with the
blocks built from them. Each primitive is one Python description. From it the library writes the GDS
(through `klayout.db`), the SPICE subcircuit and the LEF abstract, so a device drawn is a device netlisted.
Magic extracts, netgen compares and ngspice simulates, all in batch, under the sign-off command `signoff`.

The first block is the linear amplifier of a hybrid envelope-tracking supply modulator. This release holds
the library core, the block's output-stage arrays, and the amplifier sized in code with its schematic and
every bench of the specification. The block's layout comes later, so its rows are held on the schematic,
and every part that is not built or not met stands in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | installs a missing Python package, then builds every GDS, netlist and LEF under `build/` |
| `make test` | what CI runs: the build, the guard-ring rule, the hvi rule, the unit tests, `signoff run` on both configurations, and the open items |
| `make guard-check` | checks that every device of every built GDS lies in a closed, contacted tap ring of its own type |
| `make hvi-check` | checks that hvi encloses every diffusion and tap of every built GDS by 0.18 um (diff/tap.22) |
| `make views` | copies the built netlists and LEF into the committed `netlist/` and `lef/` |
| `make size` | sizes the linear amplifier and rewrites `tritile/sizing/linear_amp_sizes.json` and its record |
| `make characterize` | runs 300 mismatch samples of the sense bench at tt, ss and ff and rewrites `doc/linear_amp_mismatch.csv` |
| `make benchmark` | times the build of `out_pmos` against Magic's device generator, and of arrays of 100 to 2000 fingers |
| `.ci/run` | checks the tools, installs the Python packages of `requirements.txt`, then runs `make test` |

`make` and `make test` set up a fresh machine of this kind on their own. They install `klayout`, `numpy` and `pytest`
from `requirements.txt` when any of them is missing. The EDA tools are not installed by the project and must be on
`PATH`: `signoff`, Magic, netgen, ngspice, KLayout and OpenVAF. `.ci/run` stops before any build when one of
them is missing.

The build always runs the package from the working tree (`PYTHONPATH=. python3 -m tritile build`) and writes
only under `build/`. It never uses an installed copy, so a fault patch that `signoff` applies to a copy of
the project changes what that copy builds. After a change to a cell, run `make views` and commit the netlists
and LEF, because CI holds the committed views to the ones just built.

## Sign-off

`signoff` is a tool that the project needs. It is installed and tested on the machine, and the project
configures it in `signoff/primitives.toml` and `signoff/linear_amp.toml`. It runs the kit's DRC in KLayout and
Magic, LVS in netgen, the extraction, the LEF check, the comparison of committed views with the ones just
built, and the benches on the extracted netlists at every corner and over mismatch. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
and no release is cut while that list holds a row.

The linear amplifier's limits and corners are in `signoff/linear_amp.limits.toml`, copied unchanged from the
lock. The primitives use its tt, ss and ff corners.

## Cells

| cell | contents |
|---|---|
| `out_pmos` | output PMOS of 72 fingers of 98/0.5 um (7.06 mm) and a 1:4 replica of 18 fingers (882 um²), in one row with body taps butted into its source regions, every gate contacted at both ends and its straps over the middle of the fingers, in an n+ ring inside a p+ ring |
| `out_nmos` | output NMOS of 80 fingers of 5/1 um (0.4 mm) and a 1:4 replica of 20 fingers (100 um²), one row with its straps over and above the fingers, in a p+ ring |
| `ppair_w10_l1_f28` | the OTA's PMOS input pair, 28 fingers of 10/1 um a device, common centroid in two rows, in an n+ ring |
| `npair_w15_l2_f10`, `ppair_w15_l2_f10` | the VDS-matching amplifier's NMOS and PMOS input pairs, 10 fingers of 15/2 um a device, in a p+ or n+ ring |
| `ppair_w10_l1_f4` | the slew detector's input pair, 4 fingers of 10/1 um a device, in an n+ ring |
| `pmos_w5_l0p5_fN`, `nmos_w5_l0p5_fN` | one transistor of N = 1, 7 or 40 fingers of 5/0.5 um in its ring |
| `narray_w5_l0p5_aba`, `parray_w5_l0p5_abba` | two-device rows of 5/0.5 um, with a diffusion break (`ABA`) and without (`ABBA`) |
| edge sizes | 25 cells at the edges of what the primitives accept, listed in `tritile/cells.py` (below) |
| `fb_divider` | the block's feedback divider, R_f over R_g of 2.85/20.65 um high-resistance poly units (`AABBAA`, 15 kΩ in all), with a dummy unit at each end, in a p+ ring |
| `bias_resistor` | the bias resistor, one 1.41/24.55 um unit (5.9 kΩ) between two dummies, in a p+ ring |
| `sense_resistor` | the 100 Ω sense resistor, 14 parallel 5.73/23.4 um units, each within the current rule at 7.5 mA, in a p+ ring |
| `cc_mim` | one compensation capacitor as 2 × 2 MIM units of 29 × 29 um (6.80 pF), top plates joined on metal 4 |
| `sense_mim` | the sense loop's Miller capacitor as 2 × 2 MIM units of 22 × 22 um |
| `cm_resistor` | the OTA's two common-mode resistors, one 1.41/41.7 um unit each from `P` and `N` to `CM` |
| `nulling_resistor`, `damping_resistor` | the sense loop's nulling resistor (1.41/10.7 um) and the replica drains' damping resistor (0.69/4.2 um), one unit each |

| port | `out_pmos` | `out_nmos` | single transistor |
|---|---|---|---|
| `D` | main drain, strap and Kelvin tap on metal 4 | main drain, strap and Kelvin tap on metal 4 | drain strap on metal 4 |
| `DS` | replica drain strap on metal 4 | replica drain strap on metal 4 | |
| `G` | gate strap on metal 3 below the row, joined to the one above it | gate strap on metal 3 | gate strap on metal 3 |
| `S` | source strap on metal 4, which is also the body: the butted taps, the n+ ring and the n-well | source strap on metal 4 | source strap on metal 4 |
| `B` | | p+ ring on metal 1 | ring on metal 1 (none with butted taps, whose body is `S`) |
| `SUB` | outer p+ ring on metal 1 | | |

| port | differential pair |
|---|---|
| `D1`, `D2` | drains of the two devices, spines on metal 4 |
| `G1`, `G2` | gates, tracks on metal 1 and metal 2 in the channel between the rows |
| `S` | common source, spine on metal 4 |
| `B` | ring (n-well for the PMOS pair) on metal 1 |

| port | `fb_divider` | `bias_resistor` | `sense_resistor` | `cc_mim` |
|---|---|---|---|---|
| top | `VFB`, track on metal 2 | `P`, track on metal 2 | `ISNS`, track on metal 2 | `TOP`, top plate on metal 4 |
| middle | `FB`, track on metal 2 | | | |
| bottom | `VSS`, track on metal 2 | `N`, track on metal 2 | `ISNS_RTN`, track on metal 2 | `BOT`, bottom plate on metal 3 |
| body | `B`, p+ ring on metal 1 | `B`, p+ ring on metal 1 | `B`, p+ ring on metal 1 | |

## Linear amplifier

`tritile/blocks/linear_amp.py` describes the block once, as a `Block` (`tritile/block.py`) of cells and
devices on the block's nets. Every part that the library draws is an instance of its cell: the output arrays,
the four input pairs, every resistor and every capacitor, 15 instances of 14 cells (`cc_mim` twice).
The other transistors stay loose devices of the kit until their sub-blocks are drawn. The build writes the
netlist to `build/netlist/linear_amp.spice`: each cell's subcircuit once, exactly as its own SPICE view that LVS
compares with its layout, then the block's subcircuit. So the schematic holds each cell's dummies, its
resistor models and its capacitor units as drawn, and a probe inside a cell follows the hierarchy
(`@m.xdut.xota_in.x1...`). The catalogue takes the block's cells from the same description, and
`Block.layout` places them from it, refusing by name while any device has no cell yet. The description
refuses, before any file is written, a missing or malformed entry of the sizes file by its name, a port of a
cell left without a net or one that the cell does not have, a net that is not a SPICE node name, and two
different cells under one name. Every size comes from `tritile/sizing/linear_amp_sizes.json`,
which `make size` computes from the gm/ID tables in `tritile/sizing/tables` (written by
`python3 -m tritile.sizing.gmid`) and from five short ngspice runs. The design, the reason for each size,
the results at every corner and what is not met are in `doc/linear_amp_design.rst`.

| port | direction | description |
|---|---|---|
| `VDD`, `VSS` | supply | 3.3 V and ground |
| `VIN` | input | 0 to 1 V |
| `VOUT` | output | 0 to 3 V, drains of the output devices |
| `VFB` | input | top of the feedback divider, tied to `VOUT` at the load |
| `ISNS` | output | top of the 100 Ω sense resistor |
| `ISNS_RTN` | input | bottom of the sense resistor |
| `SNS_DRV` | output | output of the VDS-matching amplifier; tie it to `SNS_GATE` |
| `SNS_GATE` | input | gate of the pass NMOS; the `sense_loop` bench opens the sense loop between these two pins |

`signoff/linear_amp.toml` holds the benches under `benches/` and the project's own rows. Two benches hand
their per-point figures to `benches/worst.py`, which prints the one nearest its limit, because the locked
mismatch rows take one value a sample. `headroom` reads the model's saturation voltage, so it runs on the
schematic only. Run one bench while you design with, for example,
`signoff sim signoff/linear_amp.toml closed_loop --schematic --corner ss`.

The `envelope` bench drives `VIN` with 10 us of an OFDM envelope of 5 MHz bandwidth and 10.76 dB crest factor,
plain and in the Doherty shaping that clips `VOUT` at 3.0 V, and `benches/envelope_post.py` prints the NMSE of
`VOUT` against 3·VIN after the best delay. Its input files in `tests/cases/envelope/` are written by
`python3 benches/envelope_wave.py` with a fixed seed.

These figures come from `signoff run signoff/linear_amp.toml` on the schematic (the block has no layout
yet), at commit 50a91d9.

| row | limit | worst figure | where |
|---|---|---|---|
| gain | 2.94 to 3.06 V/V | 2.999 | ss |
| bandwidth | at least 10 MHz | 12.8 MHz | ss, VIN = 0.1 to 0.9 V |
| phase margin | at least 55° | 64.2° | ff |
| noise at 1 MHz | at most 30 nV/√Hz | 15.2 nV/√Hz | ss |
| sense ratio | −5 to +5 % | −0.18 % | ss, 30 mA |
| quiescent current | at most 3 mA | 1.31 mA | ss at 3.3 V |
| gain, 10 samples | 2.94 to 3.06 V/V | 3.028 (mean + 3σ) | tt |
| sense ratio, 10 samples | −5 to +5 % | +3.87 % (mean + 3σ) | tt |
| sense ratio, 10 samples at ff (own row) | −5 to +5 % | +4.71 % (mean + 3σ) | ff |
| quiescent current, 10 samples | at most 3 mA | 1.37 mA (mean + 3σ) | tt |
| unloaded phase margin (own row) | at least 45° | 49.2° | ff, 50 pF |
| unloaded overshoot (own row) | at most 25 % | 16.0 % | ff, 50 pF, falling |
| slew, both edges (own row) | at least 50 V/us | 61.5 V/us | ss, rising |
| envelope NMSE, plain (own row) | at most −40 dB | −41.9 dB | ss |
| envelope NMSE, Doherty (own row) | at most −40 dB | −35.0 dB, missed at every corner | ss |

The loop is compensated indirectly, through cascodes at the OTA's outputs, and a slew enhancement that is off in
small signal drives the cascodes' sources once the input error passes about 80 mV. The slew rate is 71.9 V/us
at tt on the stretch row and at least 61.5 V/us on both edges at every corner. THD is −62.2 dB at tt. The
Doherty envelope row misses at every corner (−35.0 dB on ss, −39.3 dB at ff), where the output PMOS runs in
triode at the clipped 3.0 V top, and stands in `signoff/pending` with eight attempts in
`doc/linear_amp_design.rst`. At that top of the input range the bandwidth on ss falls under 10 MHz (the loop
crossover is 2.25 MHz at VIN = 1.0 V, from the loop probe of `test_top_crossover_on_ss` in
`tests/test_sizing_predictions.py`), so the bandwidth figure holds at VIN = 0.1 to 0.9 V.

The output stage was revised for the sense ratio's margin over mismatch. The PMOS replica at 1 mA runs in weak
inversion, so its V_T mismatch times gm/ID sets the ratio's σ there, and the replica now has twice its gate
area (18 fingers of 98/0.5 um, 882 um²). The output NMOS is 80 fingers of 5/1 um in place of 40 of 10/2 um,
with half the gate area, and the output quiescent current is 0.35 mA, which together keep the loop without
its load damped with twice the PMOS gate capacitance. The floating class-AB pair gives its PMOS 0.85 of its
current at rest, which leaves the NMOS less of the class-AB current at light sourcing load. The levers, their
hand figures and the runs that chose between them are in `doc/linear_amp_design.rst` (Margin revision of the
output stage).

The mismatch rows run 10 samples with fixed seeds, one draw for each device in the order of the netlist, so a
change of the netlist draws afresh. The sense ratio's 10-sample figures read +3.87 % at tt and +4.71 % at ff,
against +4.74 and +5.61 % at 7f848eb. Over 300 samples (`make characterize` at 50a91d9) the 1 mA point reads
3.03 % at tt and 3.70 % at ff as mean + 3σ, against a target of 3.5 % that is met at tt and missed at ff; the
attempts are in the design document.

## Layout

A row of fingers is drawn from a pattern string with one capital letter for each finger, each letter one
device, and one dummy at each end with its gate tied to the source. Adjacent fingers share a diffusion where
their nets allow it, and the tiler breaks the diffusion only where no choice of source and drain works (the
pattern `ABA`, for example). `mirror` spreads each device's fingers in shared-drain pairs, symmetric about the
centre of the row. The gates are joined by a poly bar below the row, strapped on li and on metals 1 to 3.
Every source and drain region has a stripe on metals 1 and 2, and the straps on metals 3 and 4 lie over the
fingers, with a column of via2 from each stripe to the strap of its own net. The source strap is lowest and
the largest drain strap highest, so that the Kelvin tap of `D` leaves from the centre of its strap. An n+ or
p+ body tap row runs above the fingers and joins the guard ring.

A device whose source is its body can take butted taps (`butted=True` on `array`, `mirror` or `mos`): every
source region widens from 0.29 to 1.0 um and holds a strip of body tap, 0.4 um wide (difftap.5), between two
strips of source diffusion of 0.3 um beside the gates (poly.6). Each strip has its own contact column, and
the tap's contacts keep 0.115 um from the diffusion (licon.5b). The source is then the body: the cell has no
`B` port, the tap row above the fingers is left out (its implant would sit 0.15 um from the strips', nsdm.1
and psdm.1), and every point of diffusion lies within 0.6 um of a tap contact whatever the finger width. The
library refuses butted taps by name on a device whose source net is not its body net. Each diffusion column
of a butted region holds an odd count of contacts, so one sits at the finger's mid-height: Magic's
resistance extraction attaches a device's source terminal there, and with a gap at that point it routed each
finger's current through one strip of diffusion, 108 Ω a finger (the extracted `pmos_wiring` read 2.30 Ω in
place of 0.21 Ω). A sweep of 4-finger PMOS of 10 to 49 um showed the gap at every even count and at no odd
one. The li of a butted region covers the tap's contact column as well, which reaches past the diffusion
columns where those move in for their odd count. At 98 um Magic flagged every tap contact that stuck out of
the li as too narrow (licon.1).

With `gate_ends=2` on `array` or `mirror`, every gate of a one-row array is contacted at both ends. A second
poly bar runs above the row with its own li and gate strap on metals 1 to 3, and a spine on metals 1 to 3 at
the left joins the two straps, as in two rows. The straps on metals 3 and 4 are then centred over the
fingers, so no stripe carries its current over more than about half a finger. The tiler refuses
`gate_ends=2` by name on two rows (their inner gate ends face the shared tap row), without butted taps (the
tap row would sit where the upper bar goes), and where the straps do not fit between the two gate straps.
`out_pmos` uses it. Its finger count is fixed, so each 98 um finger has twice the poly and twice the gate
capacitance of a 49 um one. Contacting both ends cuts a distributed gate's resistance by four (R/12 in place
of R/3), and the resistance that Magic's extraction sees, with the gate terminal at mid-height, by two. The
LEF view of `out_pmos` that `make` builds at commit 2dedb15 is 113.055 × 106.260 um (12,013 um², which is
also the `out_pmos.area_um2` figure of `signoff run signoff/primitives.toml` at that commit). That
includes the 1 um of Kelvin tap above the outer ring, and it compares with 6,284 um² for the 49 um fingers
contacted below the row (c434881) and 4,673 um² for the earlier two rows of 176 + 44 fingers of 20 um.

`array` and `mirror` also draw two rows (`rows=2`). The second row repeats the pattern of the first, mirrored
about the tap row that they share, so its gates face up. Every stripe runs across both rows, which joins the
regions of one net, and the straps over both rows serve both. The gate straps below the first row and above
the second are joined by a spine on metals 1 to 3 at the left. The straps must fit over the two rows, and the
tiler refuses them by name where they do not (10 um fingers at 30 mA, for example). It draws no more than two
rows.

The project holds metal to its own current density: 0.5 mA per um of width on metals 1 and 2, and 1.0 mA
per um on metals 3 and 4, far under the 2.8 and 6.8 mA/um that the technology LEF of the kit's standard-cell
library gives (Iavg_max at 90 °C), to keep IR drop small. Strap heights follow from the current given to each
device. A stripe reaches half way over the gate on each side of its region, less half the stripe space, so a
butted source region's stripe is 1.22 um wide against 0.51 um for a drain at L = 0.5 um, and it holds via1
in as many columns as fit. A stripe carries the current of its regions in every row that lies beyond the edge
of its strap, and the tiler refuses a stripe that would carry more than the rule allows at its own width.

`diff_pair` draws a common-centroid pair in two rows, `ABBA...` over `BAAB...`, so both devices have one
centroid in x and in y. Each row has a dummy at each end, and its gates face a channel between the rows. The
channel holds a contact on every gate, a gate track for each device (`G1` on metal 1, `G2` on metal 2) and a
body tap row. Each row has its own stripes and straps over its fingers, and spines on metal 4 at the right
join the straps of both rows (`S`, `D1` and `D2`). The pair refuses an odd finger count per device by name,
because ABBA over BAAB needs an even one.

The library refuses, before any file is written, a finger width outside 0.42 to 100 um or a gate length outside
0.5 to 100 um (the sizes that the kit's `pfet_g5v0d10v5` and `nfet_g5v0d10v5` models cover), any size off the
5 nm grid, a finger count under 1, an unknown device, a ratio that cannot be drawn in whole fingers, and a
pattern that is not one capital letter a finger. It also refuses a stripe current over the current-density
rule, and a finger so wide that part of its diffusion lies more than 15 um from a tap contact (LU.2 for NMOS,
LU.3 for PMOS). That distance is measured on the drawing, as the kit's Magic rules measure it, from every
contact of the ring, the tap row and any butted taps. In a short row the ring's sides reach every finger, so a
few fingers may be up to 100 um wide, while a long row takes fingers of at most 27.39 um between its tap row
and its ring, or up to 100 um with butted taps.
Views are written to temporary files and renamed, so a failed build leaves no partial view.

A gate length of an odd number of grid steps puts the gate contact half a step left of the gate's centre. The
source and drain stripes start 0.3 um above the gate strap, because once the gate length passes 3 um the
stripes are wide metal, which needs 0.28 um of space (met1.3b and met2.3b). Each array of contacts or vias is
written to the GDS as one array instance of a cell that holds a single cut, named after the cell, the layer and
the cut size (`out_pmos_via1_150`).

### Placing and wiring cells

A cell placed in another stays a cell of its own: the GDS holds its drawing once, however often it is
placed, and the parent's SPICE view holds its subcircuit once, ahead of the parent's, with an `X` line for
each placement. The parent's LEF view takes the metal of every placed cell as obstruction. `Cell.place`
returns the instance, whose pins come up moved and turned as placed, named `INSTANCE.PORT` and on the parent's
net, so wiring starts from them. This is how `nmos_pair_placed`, in the edge list, is drawn:

```python
from tritile.cell import Cell
from tritile.primitives import mos
from tritile.wire import wire

device = mos("nfet", 0.42, 0.5, 1)
pair = Cell("nmos_pair_placed", ["D1", "D2", "G", "S", "B"])
left = pair.place(device, "left", nets={"D": "D1", "G": "G", "S": "S", "B": "B"})
right = pair.place(device, "right", at=(left.bbox().x1 + 2000, 0), orient="MY",
                   nets={"D": "D2", "G": "G", "S": "S", "B": "B"})
wire(pair, left.pin("G"), right.pin("G"), "met3", 500)
wire(pair, left.pin("S"), right.pin("S"), "met4", 1000, current=0.5)
pair.pin("G", "met3", left.pin("G").box)
```

`at` is the lower left corner of the placed cell's bounding box, in nm, after it is turned. Every port of the
placed cell must be given a net. The orientations are those of OpenAccess:

| orientation | drawing |
|---|---|
| `R0`, `R90`, `R180`, `R270` | turned counter-clockwise by 0, 90, 180 or 270 degrees |
| `MX`, `MY` | mirrored about the x axis, or about the y axis |
| `MXR90`, `MYR90` | mirrored about the x or the y axis, then turned by 90 degrees |

`wire` (`tritile/wire.py`) draws a path of one width on one metal from the centre of one pin to the centre of
another, with one bend (`hv` runs along x first, `vh` along y first), and a via stack at each end down or up
to the pin's metal. It refuses, before it draws anything, a width under the layer's minimum (by rule name, for
example m3.1), pins on different nets, a landing that does not fit inside its pin, metal under its minimum
area, and, given a current in mA, a wire over the project's current density or a via stack over the rating of
its cuts (0.29 mA a via1, 0.48 mA a via2 or via3, from the technology LEF of the kit's standard-cell library).
`via` draws such a stack in a box of its own. Neither checks the path against other metal, so the caller
chooses a clear layer and bend. The metal width, spacing, area and enclosure rules are in `tritile/tech.py`,
each with its rule name. A cut array that has no room for one cut is refused by name, never drawn as nothing.

A cell's default name follows from every parameter that changes its drawing: sizes and pattern in readable
form (a pattern past eight fingers run-length coded, `a4b4a`), and six hex digits of a digest for net names,
currents and the like (`narray_w1_l0p5_ab_67edd2`). A guard ring takes a name of its own (`_pring`, `_nring`,
`_nring2` for a double ring), and the primitives that ring their core (`mos`, `diff_pair`, `resistor`, the
output arrays) name the core `NAME_core`. Writing a GDS refuses, by name and before any file is written, two
different drawings under one name anywhere in the hierarchy. `Cell.paste` copies a drawing flat instead, as
the guard ring does with its core. In the LEF view the ring's net is a supply: `USE GROUND` for a p+ ring and
the outer ring of a double one, `USE POWER` for an n+ ring.

### Resistors, capacitors and guard rings

`resistor` (`tritile/passive.py`) draws units of the kit's high-resistance poly resistor, all of one body width
(0.35, 0.69, 1.41, 2.85 or 5.73 um) and one length, in a row with a dummy unit at each end. The pattern names a
device for each unit, as for transistors, so a ratio is drawn in common centroid (`AABBAA`). The units of a
device are joined in series, alternately at their lower and upper heads, or in parallel. Each head carries
licon slots, li and a metal 1 pad, and a metal 1 stub takes it to a metal 2 track of its net beyond the row.
Tracks that would overlap go on separate levels. Each dummy has its two heads joined by metal 1 and no other
connection. The p+ ring around the row is the resistor's body pin. The kit on this machine gives no current
rating for the resistor, so `tritile/tech.py` holds each unit to the project's own 0.1 mA per um of body
width, and `resistor` refuses a larger current by name.

`mim_cap` draws an array of `cap_mim_m3_1` units on one metal 3 bottom plate, with via3 cuts from each top plate
to its metal 4 and metal 4 bridges between neighbours. Metal 3 forms the bottom plate and nothing else, so no
metal 3 route runs under the capacitor. The block's compensation capacitors are each drawn as four units of half
the side, 6.798 pF by the kit's model against 6.763 pF for one 58 × 58 um device, and the block's netlist holds
the units as drawn. A unit side over 30 um, the largest that the kit's Magic device generator draws, is refused
by name.

`make guard-check` runs `tritile/rules/guard_rings.py`, a rule deck of the project's own in KLayout Python, on
every GDS under `build/gds`. It finds every device diffusion (diffusion under a gate) and fails, naming the cell,
the device and its place, with `guard ring missing` unless the device lies in a hole of a closed tap ring of its
own type that carries contacts: p+ tap outside the n-well around an NMOS, and n+ tap in the n-well around a
PMOS. A tap row that joins both sides of a ring closes it as well. Extraction merges the substrate into one
node, so LVS cannot see a missing ring. A GDS that is missing or cannot be read, or a device whose implant is
unclear, stops the check with an error. An implant counts where it covers a diffusion, so the tap implant
that only abuts the source diffusion of a butted tap is not a second one.

Every diffusion and tap of a cell belongs to a thick-oxide device or its ring, so `guard_ring` draws hvi
(75/20), which marks them as thick-oxide, 0.18 um past the outer tap of a p+ ring, as rule diff/tap.22 asks.
A single n+ ring keeps its n-well as hvi, 0.33 um past the tap. The kit's manufacturing deck, which `signoff`
runs, has no check of diff/tap.22 (the kit's full KLayout deck has it as `hvdifftap.22`, in the front-end
section that it leaves off by default), and Magic's rules do not flag it either. So `make hvi-check` runs
`tritile/rules/hvi.py` on every GDS under `build/gds`. It fails a cell with a piece of diffusion or tap outside
hvi, or with hvi less than 0.18 um past one, naming the cell, the count of edges, the least enclosure and the
places, and it stops with an error on a GDS that is missing or cannot be read. A cell with no diffusion or tap
(the MIM capacitors) is not judged. The planted fault `hvi_at_tap_edge` (`tests/faults/hvi_at_tap_edge.patch`)
draws hvi on the tap's outer edge of every p+ ring, and `make hvi-check` fails on it with
`enclosed by hvi under 0.18 um`.

### Edge sizes

The edge list in `tritile/cells.py` is signed off with the other cells in `signoff/primitives.toml` (DRC, LVS,
extraction, LEF and committed views). It holds, for both devices where a case has two:

| case | cells |
|---|---|
| minimum width and length, and one grid step above | `nmos_w0p42_l0p5_f1`, `pmos_w0p42_l0p5_f1`, `nmos_w0p425_l0p505_f2`, `pmos_w0p425_l0p505_f2` |
| lengths of an odd number of grid steps, odd finger counts | `nmos_w2_l2p335_f3`, `pmos_w3_l3p535_f5`, `narray_w0p42_l2p335_aba` |
| lengths of 4, 8 and 20 um | `pmos_w5_l4_f2`, `nmos_w5_l8_f2`, `nmos_w2_l20_f1`, `pmos_w2_l20_f2` |
| the widest finger that the latch-up distance allows in a row of 40 | `nmos_w27p39_l0p5_f40`, `pmos_w27p39_l0p5_f40` |
| the largest current that the current-density rule allows (2.203 mA in 8 fingers of 20 um) | `pmirror_w20_l0p5_f8_r4_1` |
| a mirror ratio that splits oddly (3 fingers against 2) | `nmirror_w2_l1_f3_r3_2` |
| two rows of narrow fingers, and the smallest pair | `parray_w2_l0p5_abba_rows2`, `npair_w0p42_l0p5_f2` |
| an outer p+ ring | `pmos_w0p42_l0p5_f1_double`, `pmos_w3_l3p535_f5_double`, `pmirror_w20_l0p5_f8_r4_1` |
| butted source taps at the widest finger that the models cover | `pmos_w100_l0p5_f2_butted`, `nmos_w100_l0p5_f2_butted` |
| MIM units of an odd count of grid steps, more than one in a row | `mim_w5p865_l5p865_3x1` |
| the narrowest resistor body, in parallel | `res_w0p35_l3p22_a6_parallel` |
| two resistors whose middle net has heads on both sides of the row | `res_w0p69_l3_babaabbab_parallel` |
| two placed cells, one mirrored, wired between their pins | `nmos_pair_placed` |

The three passive cells are the sizes at which a sweep of random resistor and MIM sizes through DRC and LVS
once failed: a MIM bridge off the grid, no via1 on a 0.35 um stub, and a middle net drawn as two tracks that
nothing joined. Each has a unit test at its failing size in `tests/test_passive_sweep.py`.

Finger counts of 1, 2 and odd numbers are among them. The `edges` bench holds every gate and drain of the
transistor cells at the supply (ground for PMOS) and prints the current of each drain, and the `edge_on_current`
row asks for at least 1 uA at every corner, so a size without a model or an open device fails. At 27.395 um in a
row of 40, one grid step past the widest edge cell, the library refuses the finger, and Magic's full rules flag
LU.2 and LU.3 on the same cell drawn with the refusal taken out (run once while the rule was written, not in
CI).

### Build time

`make benchmark` (`benchmark/run.sh`) times, under `/usr/bin/time`, the build of `out_pmos` against Magic's
own generator drawing a `pfet_g5v0d10v5` of 90 fingers of 49/0.5 um with its guard ring, and the
build of single PMOS arrays of 100, 500 and 2000 fingers. Each figure is the least of `REPEATS` runs (five
unless you set it). It runs the interpreter that `python3` names directly, because a version manager's shim
adds 0.15 s of its own. These figures were measured on this machine with nothing else running:

| run | whole run | drawing and writing |
|---|---|---|
| Magic, start-up only | 0.65 | - |
| Magic, pfet_g5v0d10v5 of 90 fingers of 49 um with its guard ring | 0.93 | 0.245 |
| Python, start-up and import of tritile | 0.27 | - |
| tritile, out_pmos | 0.31 | 0.030 |
| tritile, PMOS of 100 fingers | 0.34 | 0.023 |
| tritile, PMOS of 500 fingers | 0.53 | 0.091 |
| tritile, PMOS of 2000 fingers | 1.12 | 0.674 |

The figures come from `REPEATS=10 make benchmark` at commit c434881, when `out_pmos` had the same 49 um
fingers as Magic's device and its gates were contacted below the row only. The second column is the time that
each run prints for its own work: Magic's generator call alone, and tritile's drawing with the writing of the
GDS, SPICE and LEF. `out_pmos` (one row with its replica and butted taps) was built 3.0 times faster than Magic
drew the device in whole runs, and 8.1 times faster in that second column. The whole runs depend on the
start-up of each tool, 0.65 s for Magic with the kit's technology and 0.3 s for Python with `klayout.db`, and
they vary by about 20 % from one set of runs to the next on this machine. At 66d4db0, against Magic's
176-finger 20/0.5 um device, the same script gave 4.2 and 14.6 times, and 0.379 s for the 2000-finger PMOS;
three runs of that build at 394122e and at c434881 just after the table above took 0.53 to 0.82 s each, so
the machine, not the change, moved that figure. The build time grows about linearly with the finger count.

## Benches and results

The `replica` bench forces the main and replica drains of `out_pmos` and `out_nmos` to one voltage with ideal
sources, sweeps the gate, and prints `ratio_error_pct`, N · I(replica) / I(main) − 1, at VDS of 0.1, 0.5, 1.0
and 2.0 V. The PMOS is measured at 1, 3, 10 and 30 mA. The NMOS is measured from 0.1 to 3 mA at every VDS,
and also at 10 mA from 0.5 V and at 30 mA at 2 V, because with its gate at VDD on ss it cannot carry 10 mA at
0.1 V or 30 mA below 2 V. Mismatch is judged at three fixed points (PMOS at 1 mA and 2 V, PMOS at 30 mA and
0.1 V, NMOS at 0.3 mA and 0.1 V) over 10 fixed-seed samples.

The `offset` bench drives each differential pair from an ideal tail current (100 uA for the PMOS pair, 90 uA
for the NMOS pair) with both drains held at one voltage, sweeps V(G1) − V(G2) and prints the input offset at
which the drain currents are equal. The systematic offset is held within ±0.1 mV at every corner, a tenth of
the mismatch offset, because the drawn pair is symmetric. Mismatch is judged over 10 fixed-seed samples as
mean ± 3σ, and `tests/test_pair_pelgrom.py` compares σ over 50 samples at tt with the Pelgrom figure from the
kit's A_VT (12 mV um for the PMOS and 8.2 mV um for the NMOS), within 0.7 to 1.4 times.

The `wiring` bench forces 30 mA from `S` to `D` of each output array with the device fully on and `DS` tied to
`D`, and prints the extra voltage of the extracted cell over a bare kit device of the same fingers, divided by
30 mA. It also prints `pmos_gate_ohm`, the real part of the input impedance of `out_pmos`'s gate at 10 MHz
less that of the kit device: 29.0 to 29.1 Ω in the run at 875ec32, against 27.1 Ω by hand. Each 98 um finger holds 196 squares of
poly at Magic's 48.2 Ω/sq (9.45 kΩ), the extraction puts its gate terminal at mid-height, and both ends are
contacted, so a finger is two halves of 4.72 kΩ, each with a 152 Ω gate contact, in parallel (2.44 kΩ), and
90 fingers give 27.1 Ω. Contacted at one end, the same fingers would give 54.2 Ω, and the 49 um fingers gave
29.7 to 30.0 Ω at c434881 against 27.9 Ω by hand. `tests/test_butted.py` counts the contacted ends from the drawing and
holds the bench's figure within 0.8 to 1.25 times the count. The PMOS row holds the architecture's 0.7 Ω. The NMOS row is the project's own, 1.5 Ω, because the NMOS
sinks about 2 mA in the block and its 30 mA is only the current that its straps are sized for. Note that the
NMOS figure includes the gate drive that its source wiring takes, since the device is in saturation at 0.9 V.

The tables give the figures of `signoff run signoff/primitives.toml -j 3` on the extracted netlists (wire
resistance included for the output arrays and the pairs) at commit 50a91d9. The
replica error without mismatch is largest at 30 mA and VDS = 0.1 V, where the strap drops matter most.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| `replica_ratio`, all points | −1 to +1 % | −0.188 to +0.025 % | −0.196 to +0.022 % | −0.174 to +0.029 % |
| `ppair_offset` | ±0.1 mV | 2.2e-5 mV | 2.5e-5 mV | 1.9e-5 mV |
| `npair_offset` | ±0.1 mV | −1.6e-6 mV | −1.9e-6 mV | −1.3e-6 mV |
| `pmos_wiring` | at most 0.7 Ω | 0.140 Ω | 0.140 Ω | 0.140 Ω |
| `nmos_wiring` | at most 1.5 Ω | 0.76 Ω | 0.79 Ω | 0.73 Ω |
| `edge_on_current`, least of 22 drains | at least 1 uA | 13.2 uA | 9.7 uA | 19.5 uA |

| mismatch row (10 samples at tt) | limit | mean | mean ± 3σ |
|---|---|---|---|
| `replica_light_mismatch`, PMOS at 1 mA and 2 V | −4 to +4 % | +0.09 % | −2.72 to +2.89 % |
| `replica_heavy_mismatch`, PMOS at 30 mA and 0.1 V | −4 to +4 % | −0.18 % | −0.48 to +0.13 % |
| `replica_nmos_mismatch`, NMOS at 0.3 mA and 0.1 V | −4 to +4 % | −0.61 % | −3.45 to +2.24 % |
| `ppair_offset_mismatch` | ±5 mV | −0.15 mV | −4.22 to +3.92 mV |
| `npair_offset_mismatch` | ±4.5 mV | +0.16 mV | −2.23 to +2.54 mV |

Note that the 10-sample screen of the PMOS pair leaves 0.8 mV of margin. Its σ of 1.36 mV is above the
Pelgrom figure of 1.01 mV, and 50 samples give 1.19 mV. The PMOS replica at 1 mA runs in weak inversion, so
its V_T mismatch is multiplied by a high gm/ID. The extracted array has a device for every finger, each with
its own draw. With the 98 um fingers the replica's area doubles to 882 um², and the fixed 10-sample draw
reads −2.72 to +2.89 % against 4 %. With 49 um fingers the same draw read −4.15 to +5.24 % at c434881 and
missed the row, while 60 samples of that extraction (`signoff sim signoff/primitives.toml replica --corner tt --samples 60`)
gave −3.43 to +3.47 %. The NMOS replica has half the area of the earlier 10/2 um fingers (100 um² in 20
fingers of 5/1 um), and its draw at 0.3 mA reads −3.45 to +2.24 % against 4 %, where the 200 um² replica read
−1.14 to +1.52 %.

`out_pmos` is one row of 72 + 18 fingers of 98/0.5 um with butted source taps and every gate contacted at
both ends (its area is given under Layout). The replica has 18 fingers so that
one dropped finger moves the sense ratio by 5.6 %, past the linear amplifier's ±5 % row; its nine pairs sit
symmetric about the centre of the row, each pair sharing its drain, because a lone replica finger needs a
diffusion break, through which Magic's resistance extraction once joined a drain by about 190 Ω (−0.97 % at
30 mA and VDS = 0.1 V on ss, with 168 fingers in two rows).

The planted fault `replica_finger_dropped` (`tests/faults/replica_finger_dropped.patch`) removes the first
replica finger of each row from the two output-stage mirrors (PMOS 4 × 17 / 72 − 1 = −5.6 %, NMOS
4 × 19 / 80 − 1 = −5 %), and the
`replica_ratio` row catches it at every corner. The fault `pair_finger_dropped` (`tests/faults/pair_finger_dropped.patch`) removes one finger of
device 1 from the lower row of every pair, and the `ppair_offset` row catches it (about −2 mV).

The `passives` bench puts 1.5 V across `fb_divider`, 1.0 V across `bias_resistor` and 0.1 V across
`sense_resistor`, and drives `cc_mim` with 1 V at 1 MHz. It prints the divider's ratio error
(V(VFB) / V(FB) / 3 − 1) and each value. LVS does not compare resistor bodies, so these rows are the only check
of the values, and each value is held at tt within 5 % of the hand figure from the kit's tt sheet and end
resistance (R = 345.83 / (W + 0.1558) + 325 (L + 0.247) / W ohm, with W and L in um) and area capacitance
(C = 2.0 fF/um² · (W + 0.15)(L + 0.15)). These figures come from `signoff run signoff/primitives.toml` at commit
5252056, which ended in SIGNOFF PASS.

| row | limit | hand figure | extracted |
|---|---|---|---|
| `divider_ratio` at tt, ss, ff | ±0.5 % | 0 | −0.022, −0.010, −0.022 % |
| `divider_ratio_mismatch`, 10 samples at tt | ±1 % (mean ± 3σ) | | −0.47 to +0.27 % |
| `divider_value` at tt | 14.24 to 15.74 kΩ | 14.99 kΩ | 14.99 kΩ |
| `bias_value` at tt | 5.64 to 6.24 kΩ | 5.94 kΩ | 5.93 kΩ |
| `sense_value` at tt | 95 to 105 Ω | 100.0 Ω | 99.9 Ω |
| `miller_value` at tt | 6.03 to 6.65 pF | 6.339 pF | 6.623 pF |

The `miller_value` figures come from `signoff run signoff/primitives.toml` at commit 50a91d9, with the row's
limits at 5 % about the hand figure of the capacitor as sized there, 2 × 2 units of 28 um (the other rows of this
table are from the run at 5252056). Note that Magic's extraction of `cc_mim` adds 0.284 pF (4.5 %) to the kit's
model, about what the metal 4 top plates would give over metal 3 if the capacitor were not there. The row keeps
0.4 % of margin at tt, as it did at 29 um.

By the sizes of their LEF views as built at commit 2dedb15, the cells cover 927 um² (`fb_divider`), 265 um²
(`bias_resistor`), 3,261 um² (`sense_resistor`) and 3,456 um² (`cc_mim`). The planted fault `ring_deleted`
(`tests/faults/ring_deleted.patch`) draws the ring of `nmos_w5_l0p5_f7` without its tap diffusion, and
`make guard-check` fails on it with `guard ring missing`.

## Continuous integration

`.ci/run` must end within 60 minutes on a machine with 2 cores. These times were measured on a clean clone
with an empty HOME, running `env -i PATH=... HOME=<empty folder> PDK_ROOT=/opt/pdk .ci/run`:

| commit | cores | wall time | CPU time |
|---|---|---|---|
| e98f093 | all 8 of this machine | 5 min 40 s | 20 min 46 s |
| de1e2ff | 2, under `taskset -c 0,1` | 12 min 31 s | 21 min 9 s |
| c3a6bd1 | 2, under `taskset -c 0,1` | 19 min 10 s | 29 min 16 s |
| e53f159 | 2, under `taskset -c 0,1` | 20 min 3 s | 30 min 5 s |
| 0fabe5c | 2, under `taskset -c 0,1` | 20 min 56 s | 33 min 52 s |
| a337f0e | 2, under `taskset -c 0,1` | 14 min 12 s | not measured |
| 2f45f16 | 2, under `taskset -c 0,1` | 27 min 8 s | 44 min 11 s |
| 62928b5 | 2, under `taskset -c 0,1` | 21 min 4 s | 34 min 59 s |
| cd7af86 | 2, under `taskset -c 0,1` | 22 min 14 s | 36 min 53 s |
| 4af5de2 | 2, under `taskset -c 0,1` | 25 min 21 s | 36 min 25 s |

Most of the time goes into `signoff run signoff/primitives.toml`. Its `replica` bench runs 13 times (three
corners and ten mismatch samples) on the RC-extracted arrays, and the planted fault adds three more. The bench
uses ngspice's KLU solver, because with Sparse one sweep over the arrays' wire resistors (15,000 then, 10,600 now) had not finished
after a minute.

In the run at c3a6bd1 the unit tests took 118 s (several build a copy of the project and run a bench in it). The
primitives' `spec` check took 642 s and their fault 256 s. `signoff run signoff/linear_amp.toml` on the schematic
gave 74 s for `spec` with its mismatch samples and 48 s for `faults`. In the run at 2f45f16 the unit tests took
248 s, the primitives' `spec` 754 s and their faults 312 s, and the linear amplifier's `spec` 252 s, most of
it the `envelope` bench (two 11 us transients at each corner). Other simulations shared the machine during the
first four minutes of that run. In the run at 62928b5, with `out_pmos` as one row of 90 fingers, the unit tests took
149 s, the primitives' `spec` 549 s and their faults 254 s, and the linear amplifier's `spec` 253 s. In the run
at cd7af86, with 47 cells signed off and the block's netlist built from its cells, the unit tests took 224 s, the
primitives' `spec` 660 s and their faults 211 s, and the linear amplifier's `spec` 172 s. In the run at 4af5de2, with the
wider output stage and the linear amplifier's netlist sized again, the unit tests took 407 s, the primitives'
`spec` 606 s and their faults 351 s, and the linear amplifier's `spec` 108 s and its faults 40 s.

## Open items

`signoff/pending` lists every item that is not met or not built, with its reason. CI prints it at the end of
`make test`. The design review of the plan and the covering test of each finding are in
`doc/design_review.rst`.
