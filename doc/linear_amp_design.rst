Linear amplifier design
=======================

The linear amplifier (``linear_amp``) is a non-inverting amplifier with a
gain of 3 V/V that drives the supply of an RF power amplifier, after the
linear amplifier and current sensing unit of "Optimized Envelope Tracking
Operation of Doherty Power Amplifier for High Efficiency Over an Extended
Dynamic Range" (Sections III-B-1 and III-B-2). This document gives the
circuit as sized in code, the reasons for each size, the results on the
schematic at every corner and over mismatch, and what is not met. The block
has no layout yet, so every figure here is a schematic figure.

You size the block with ``python3 -m tritile.sizing.linear_amp``. It reads
the gm/ID tables in ``tritile/sizing/tables``, runs two small ngspice decks
(the bias reference and the input device at VIN = 0), and writes
``tritile/sizing/linear_amp_sizes.json`` and the record
``tritile/sizing/linear_amp_sizing.txt``. The block's description,
``tritile/blocks/linear_amp.py``, reads the sizes file, and ``make`` writes
the schematic ``build/netlist/linear_amp.spice`` and the views of the
block's cells (see Netlist). Run the sizing with ``--check`` to see whether
the committed files still agree with a fresh sizing.

Circuit
-------

The currents in the table are the design values of the sizing, which
``python3 -m tritile.sizing.linear_amp`` prints into
``tritile/sizing/linear_amp_sizing.txt``.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - stage
     - circuit
     - current at VIN = 0.5 V, tt
   * - bias
     - NMOS beta multiplier of ratio 4 with a 5.9 kΩ high-resistance poly
       resistor, and a start-up branch (a 0.5/20 um PMOS pull-up that the
       running reference overrides through ``st_sense``)
     - 10 uA a branch
   * - OTA
     - PMOS input pair (28 fingers of 10/1 um), NMOS loads of 40/2 um whose
       gates are joined to the drains through two 9.89 kΩ resistors (local
       common-mode feedback), and NMOS and PMOS mirrors that drive both
       output gates push-pull through cascodes of 90/0.5 um, each with a
       standing current that mirrors one reference current
     - 100 uA tail, 50 uA in each mirror, 80 uA of standing current in
       each cascode
   * - slew enhancement
     - PMOS detector pair (40/1 um a side) on ``VIN`` and ``fb`` whose
       drains each feed a threshold sink of 0.6 of its tail and a diode,
       mirrored into the NMOS cascode's source (rising) and, through a
       fold, into the PMOS cascode's source (falling)
     - 150 uA tail, no output current in small signal
   * - class-AB control
     - floating PMOS and NMOS between the output gates, biased by two
       stacked-diode references that copy the output devices at 1:29 (PMOS)
       and 1:30 (NMOS)
     - 10 uA a stack, 130 uA through the floating pair
   * - output stage
     - ``out_pmos`` (72 fingers of 98/0.5 um and an 18-finger replica) and
       ``out_nmos`` (40 fingers of 10/2 um and a 10-finger replica)
     - 0.3 mA quiescent
   * - sense path
     - replicas at N = 4 sharing gates and sources with the output devices,
       a folded-cascode VDS-matching amplifier with complementary input
       pairs of 150/2 um, a 26-finger 20/0.5 um pass NMOS and a 100 Ω
       sense resistor of 14 parallel high-resistance poly units of
       5.73/23.4 um, each within the project's 0.1 mA/um at 7.5 mA
     - about 0.1 mA in the amplifier
   * - feedback
     - six 2.5 kΩ units of 2.85 um high-resistance poly, four above the tap
       and two below
     - 100 uA at 1.5 V
   * - compensation
     - 58 x 58 um of MIM capacitor (6.73 pF of plate area each, drawn as
       2 x 2 units of 29 um) from ``VOUT`` to the sources of the two output
       cascodes (indirect compensation)
     -

The quiescent current is 1.09 mA at tt and 1.16 mA at ss against the 3 mA
row, from the ``supply`` bench in the run of the Results section.

Two elements carry the sense loop. The Miller capacitor of the
sense loop runs from the pass gate to the replica drains through a 2.7 kΩ
nulling resistor. A 2.5 kΩ resistor ties the replica drains to ``VOUT``. It
carries only the loop's offset current (0.6 uA for 1.5 mV, 0.24 % of the
250 uA sense current at the 1 mA point), and it damps the sense loop where
the pass device carries microamperes, which happens when a switcher
supplies nearly all the load current. With 20 kΩ there, the loop had a
negative phase margin at 5 uA of pass current and ran into a limit cycle
(review of the changes, C1). The resistor does not hold the replica drains
up while the output sinks current: the NMOS replica then pulls them toward
ground, and the sense path recovers when the output sources again (C2).
This resistor is drawn in high-resistance poly, not in the kit's 2 kΩ/sq
poly, because the voltage coefficient of the ``res_xhigh_po`` model has a
second, non-physical solution that ngspice settled on in some operating
points (``VOUT`` above ``VDD``, the replica drains at -1 V).

Netlist
-------

The description names every device, cell instance and net of the block
once. Each part that the library can draw is an instance of its cell, and
the remaining transistors stay loose kit devices until their sub-blocks
are drawn. The schematic netlist holds each cell's own subcircuit once,
the same subcircuit as the cell's SPICE view, followed by ``linear_amp``
with one X line per instance. ``Block.layout`` places the same instances
in the block's cell, and refuses by name while a transistor has no cell. The cells are built and signed off with the
library (``signoff/primitives.toml``), so the block's LVS will compare
each drawn cell with the subcircuit that the benches simulate.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - instance
     - cell
     - contents
   * - ``out_p``
     - ``out_pmos``
     - 72 fingers of 98/0.5 um, an 18-finger replica on ``sns_x`` and two
       dummies
   * - ``out_n``
     - ``out_nmos``
     - 40 fingers of 10/2 um, a 10-finger replica on ``sns_x`` and two
       dummies
   * - ``ota_in``
     - ``ppair_w10_l1_f28``
     - OTA input pair, ``VIN`` on side 1 and ``fb`` on side 2
   * - ``se_in``
     - ``ppair_w10_l1_f4``
     - slew detector pair, ``VIN`` on side 1 and ``fb`` on side 2
   * - ``sa_in_p``, ``sa_in_n``
     - ``ppair_w15_l2_f10``, ``npair_w15_l2_f10``
     - input pairs of the VDS-matching amplifier, ``sns_x`` on side 1 and
       ``VOUT`` on side 2
   * - ``cc_p``, ``cc_n``
     - ``cc_mim``
     - compensation capacitors, 2 x 2 MIM units of 29 x 29 um
   * - ``sns_cm``
     - ``sense_mim``
     - Miller capacitor of the sense loop, 2 x 2 MIM units of 22 x 22 um
   * - ``fb_r``
     - ``fb_divider``
     - six 2.85/20.65 um units, R_g in the middle (AABBAA)
   * - ``b_r``, ``ota_rcm``
     - ``bias_resistor``, ``cm_resistor``
     - one 1.41/24.55 um unit, and one 1.41/41.7 um unit on each OTA drain
   * - ``sns_r``, ``sns_rz``, ``sns_rd``
     - ``sense_resistor``, ``nulling_resistor``, ``damping_resistor``
     - 14 parallel 5.73/23.4 um units, one 1.41/10.7 um unit and one
       0.69/4.2 um unit

Every resistor is drawn in the fixed-width high-resistance poly models
(``sky130_fd_pr__res_high_po_1p41`` and its kin) with its body on the
cell's ring, which the block ties to ``VSS``. Each pair has a dummy at
both ends of each of its two rows, with its gate and source on the pair's
source. A MIM unit must be at most 30 um on a side, the largest that the
kit's device generator for ``sky130_fd_pr__cap_mim_m3_1`` accepts, so each
capacitor of the sizes file is split into the fewest equal units within
that side.

Inside a pair cell, device ``x1`` has drain ``D1`` and gate ``G1`` and
device ``x2`` has ``D2`` and ``G2``. A bench reaches them through the
instance, for example
``@m.xdut.xota_in.x1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]`` for the OTA
input device on ``VIN``. In ``out_pmos`` and ``out_nmos``, ``x1`` is the
output device and ``x2`` the replica.

The description refuses a sizes file that is missing or not JSON, a
missing or malformed entry (by its full name, such as
``sense.miller.width``), an instance whose nets leave out a port of its
cell or name a port that the cell lacks, a net that is not a SPICE node
name, and two different cells of one name. Nothing is written then.

Sizing
------

Each size comes from one budget in ``tritile/sizing/linear_amp.py``. The
figures in this section are those of its record,
``tritile/sizing/linear_amp_sizing.txt``, unless a bench is named.

- The output PMOS carries 30 mA with a 100 mV channel drop on ss with its
  gate at 0.6 V. One operating point of a 49/0.5 um finger gives
  9.16 uA/um there, so 3299 um is needed. The tables stop at vds = 0.2 V,
  and scaling them to 0.1 V by the square law read 3 % low. The finger
  count comes from the sense ratio row: one dropped replica finger must
  read beyond the ±5 % row by 0.5 % or more, which covers the sense path's
  own -0.2 % on ss, so the replica has at most 1 / 0.055 = 18 fingers,
  in shared-drain pairs. The main device has 4 x 18 = 72. The finger width
  comes from the replica's gate area, which keeps the 440 um² of the
  earlier design: 49 um (441 um²), which gives 3528 um to the main device,
  more than the 3299 um needed. See Output stage and sense mirror.
- The NMOS replica has at least 200 um² (10 fingers of 10/2 um), so the
  output NMOS is 40 fingers at N = 4. N = 4 gives the largest replica for
  a given output device, and the replica's overhead current (I_out/N at
  full load) is still drawn from ``VDD`` only while the output sources.
- The input pair runs at gm/ID = 16 at tt. A gm/ID of 20 would make the
  bandwidth follow the tail current more closely, but at L = 1 um it needs
  under 0.05 uA/um, which would make each input device about 1 mm wide.
  The halved-tail fault is still caught with a wide margin, because the
  OTA's transconductance is gm_in · gm_load · R_cm and both
  transconductances follow the tail current (see Results for the figure).
- The compensation capacitors, the common-mode resistors and the cascodes'
  standing current are sized together (see Compensation).
- The slew enhancement's output fingers come from a slew budget on ss, and
  the cascodes' bias diodes from the headroom that slewing needs (see Slew
  rate).
- The quiescent current is 0.3 mA, so that the NMOS keeps under 0.2 mA when
  the output sources 1 mA. The sizing refuses a quiescent current whose
  weak-inversion translinear lower bound already exceeds 0.2 mA. An
  operating point at VIN = 33.3 mV into 100 Ω (the 1 mA point of the
  ``sense`` bench) on the netlist of commit be2ef5e gives 0.190 mA at tt
  and 0.143 mA on ss.
- The pass NMOS carries 7.5 mA on ss with 0.3 V of overdrive. With 0.45 V
  the pass gate sat at 2.33 V at 30 mA on ss, which left the amplifier's
  output cascode at 19 mV and in triode, and the lost gain cost -0.55 % at
  that point. Each input device of the VDS-matching amplifier has 300 um²,
  twice the 150 um² that gives 1.5 mV of offset σ, because the offset moves
  the 30 mA ratio by about 0.65 % per mV on ss.
- The divider units are 2.85 um wide. At 1.41 um the unit mismatch gave
  mean - 3σ = 2.937 V/V on the gain mismatch row, under its 2.94 V/V limit.

The sizing also prints its predictions, and the tests compare each with a
fresh simulation at one point (``tests/test_sizing_predictions.py``). The
simulation figures below were printed by
``python3 -m pytest -s tests/test_sizing_predictions.py`` on the netlist of
commit c434881, and the σ figures come from the characterisation run named
in Mismatch.

.. list-table::
   :header-rows: 1

   * - figure
     - sizing
     - simulation
   * - input-referred noise at 1 MHz, tt
     - 11.6 nV/√Hz (divider 7.4, loads 6.6, input pair 4.8)
     - 13.2 nV/√Hz (``noise`` bench)
   * - loaded loop crossover on ss, VIN = 0.5 V
     - 9.1 MHz
     - 8.4 MHz (``loop`` bench)
   * - unloaded crossover on ss, 0 pF, VIN = 0.5 V
     - 9.7 MHz
     - 8.7 MHz (``loop_unloaded`` bench)
   * - unloaded phase margin at ff, 50 pF, VIN = 0.5 V
     - 46.7°
     - 51.5° (``loop_unloaded`` bench)
   * - transconductance of both output cascodes, tt
     - 3.41 mS
     - 3.33 mS (operating point of the block)
   * - input pair saturation margin at VIN = 0, ss
     - 312 mV
     - 304 and 314 mV (``headroom`` bench)
   * - 10-90 % slew at tt, rising and falling
     - 98 and 97 V/us
     - 68.7 and 77.2 V/us (``step`` bench)
   * - sense ratio σ at 1 mA, tt
     - 1.13 %
     - see Mismatch
   * - sense ratio σ at 30 mA, ss
     - 0.50 %
     - see Mismatch

The noise prediction leaves out the reference of the standing currents. Its
noise reaches the output gates through the standing-current sources, and the
``noise`` bench's device shares put 5.9 nV/√Hz at tt (6.6 on ss) on
``ota_refp_sink``. The slew enhancement carries no current in small signal
and has no share. The row keeps a margin of 15 nV/√Hz, so the reference is
not filtered.

Results
-------

The table gives the worst value of each row at each corner and its least
margin, from ``signoff run signoff/linear_amp.toml`` on the schematic at
commit ece15f7, tabulated by ``python3 -m tritile.spec_table
signoff/linear_amp.toml build/signoff/linear_amp/spec/values.csv``.
Mismatch rows show mean - 3σ or mean + 3σ of 10 samples, whichever is
nearer its limit. In the same run the planted fault ``ota_tail_halved``
brought the bandwidth down to 3.7 to 6.6 MHz at every corner, against the
10 MHz row. The row ``slew_every_corner`` gives the worse edge at each
corner beside the stretch row's tt figure.

.. include:: linear_amp_results.rst

Mismatch
--------

Ten samples screen the mismatch rows in every sign-off run. The sense ratio
is characterised with 300 samples at tt and ss by ``python3 -m
tritile.characterize``, which writes ``doc/linear_amp_mismatch.csv``. The
figures below come from its run at commit ece15f7, on the netlist that
holds every drawn cell as drawn (the file names the netlist's digest).

.. list-table::
   :header-rows: 1

   * - point
     - tt mean
     - tt σ
     - ss mean
     - ss σ
   * - 1 mA
     - 0.13 %
     - 1.23 %
     - 0.12 %
     - 1.06 %
   * - 30 mA
     - 0.01 %
     - 0.23 %
     - -0.25 %
     - 0.59 %

The hand figure at 1 mA on tt, from the kit's V_T mismatch and the gm/ID
of each device at its operating point, is 1.22 %, under 1 % from the
300-sample σ of 1.23 % (``tests/test_mismatch_hand.py``).

The 1 mA point is set by the PMOS replica: its V_T mismatch (12 mV·um over
the 441 um² replica) times the gm/ID of the output PMOS in weak inversion.
The 30 mA point on ss is set by the offset of the VDS-matching amplifier.

On the flat netlist before (digest f72dd7185e7119b2, commit c434881), σ at
1 mA was 1.31 % on tt and 1.14 % on ss. The netlist now holds the pairs'
dummies and the resistor and MIM units as drawn, which changes the devices
that each sample draws for. The σ at 1 mA on tt moved by 6 %, against the
4 % standard deviation of a σ taken from 300 samples. The gm/ID of the weak-inversion replica rises as the
temperature falls, so the project's own row ``ratio_error_mismatch_ff``
holds the sense ratio at ff as well (same limits, 10 samples, mean ± 3σ).
The sizing's hand σ of the replica alone at 1 mA is 1.04 % on tt and
1.24 % at ff. On its fixed draw the row read +3.41 % on the flat netlist
and +5.61 % once the netlist held every cell as drawn, past its 5 % limit,
while 60 samples at ff gave 4.56 % (``signoff sim signoff/linear_amp.toml
sense --schematic --corner ff --samples 60``). With the 98 um output PMOS
(882 um² of replica) the row reads +4.62 % (``signoff run
signoff/linear_amp.toml -j 3`` on the schematic at commit 9e503d4) and no
longer stands in ``signoff/pending``.

Output stage and sense mirror
-----------------------------

The locked fault ``sense_finger_dropped`` removes one finger of the PMOS
replica. With 44 fingers of 20 um it moved the ratio by 2.3 %, inside the
±5 % row. The replica now has 18 fingers of 49/0.5 um, so one finger is
5.6 % of it. The fault was applied to a copy of the project, which was
rebuilt, and ``signoff sim signoff/linear_amp.toml sense --schematic
--corner tt,ss,ff,sf,fs --samples 0`` gave, at the worst load point (1 mA):

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - ratio error, fault applied
     - -6.59 %
     - -6.50 %
     - -6.70 %
     - -6.57 %
     - -6.61 %
   * - ratio error at 30 mA
     - -5.59 %
     - -5.67 %
     - -5.59 %
     - -5.59 %
     - -5.59 %

At 1 mA the PMOS carries the load and about 0.2 mA of class-AB current,
which the NMOS replica takes back out of the sense current, so a missing
PMOS finger weighs 1/18 x I_P / I_out, about 6.6 %. ``signoff run`` now
counts the fault as caught by ``ratio_error/schematic``, and the own
fault ``sense_finger_dropped_mismatch`` by ``ratio_error_mismatch``
(-8.7 % at tt), so neither stands in ``signoff/pending``.

``out_pmos`` is one row of 92 fingers (two dummies) of 98/0.5 um, and its
LEF view as built at commit 875ec32 is 112.9 x 106.2 um (11,989 um²,
against 6,284 um² for 49 um fingers and 4,673 um² for two rows of 20 um
fingers). The source is the body (``VDD``), so a strip of n+ tap sits in
every source region between two strips of source diffusion (butted taps,
see the README's Layout section), and no point of diffusion is more than
0.6 um from a tap contact. The wide fingers need that: with taps only at
the finger ends, latch-up rule LU.3 stops a long row at 27.39 um. Every
gate is contacted at both ends, on a poly bar below the row and one above
it (``gate_ends=2``), and the 38.5 um of straps sit over the middle of the
fingers. The replica pairs sit about the centre of the row. Every finger
carries 0.42 mA at 30 mA. With the straps centred, the drain stripes
(0.51 um on metals 1 and 2, 0.51 mA at the project's 0.5 mA/um a layer)
carry at most 0.45 mA on their way to their straps, and the source stripes
(1.22 um, 1.22 mA) 0.42 mA. By the same hand count the drain stripes reach
the rule at 33.5 mA, and the tiler refuses the array just past it
(``tests/test_butted.py``). With the straps at the bottom of the row, as
for the 49 um fingers, a replica drain stripe would carry 0.64 mA.

In ``signoff run signoff/primitives.toml`` at commit 875ec32 the extracted
wiring from the source pin to the drain pin is 0.140 Ω at tt
(``pmos_wiring``, at most 0.7 Ω; 0.21 Ω for the 49 um fingers). The
``wiring`` bench also prints ``pmos_gate_ohm``, the real part of the
gate's input impedance at 10 MHz less that of a kit device: 29.07 Ω at
tt. By hand, each finger's poly is 196 squares at Magic's 48.2 Ω/sq,
9.45 kΩ. The extraction puts the gate terminal at the finger's mid-height
(where it puts the source terminal, see the README's Layout section), so
each contacted end feeds half of the poly, 4.72 kΩ, through a 152 Ω gate
contact. Both ends in parallel give 2.44 kΩ a finger and 27.1 Ω for 90
fingers, 7 % under the bench, as for the 49 um fingers contacted at one
end (27.9 Ω by hand, 29.9 Ω on the bench). The distributed gate is nearer
R/12 a finger with both ends contacted, 9.6 Ω in all, against R/3 and
19 Ω for the 49 um fingers. The gate capacitance doubles to 13.0 pF
(4410 um² at 2.94 fF/um²), so the gate's own pole stays near 1.3 GHz.

The row ``replica_light_mismatch`` of the primitives (PMOS at 1 mA and
VDS = 2 V, 10 fixed-seed samples, 3σ within ±4 %) reads -2.72 to +2.89 %
on the extracted array at commit 875ec32, with the replica's 882 um². The
extracted netlist has a device for every finger, each with its own draw.
With the 49 um fingers the same draw read 5.24 % and the row stood in
``signoff/pending``, while the design's σ was within the row:

- 60 samples of that extraction (``signoff sim
  signoff/primitives.toml replica --corner tt --samples 60``) gave 3σ of
  -3.43 to +3.47 %.
- 300 samples of kit devices at 1 mA and 2 V, 72 + 18 fingers of 49/0.5 um
  against 176 + 44 fingers of 20/0.5 um (a scratch bench run through
  ``signoff sim ... --samples 300``), gave -3.21 to +3.38 % and -3.49 to
  +3.47 %.
- The sizing's hand σ is 1.04 %, 5 % under the 1.10 % of those 300
  samples.

A replica of more area lowers σ, but the output PMOS widens with it, and
its gate capacitance then leaves no compensation capacitor with the
46.5 degrees of unloaded hand margin at ff that the unloaded overshoot row
needs (see Compensation). Three sizes were run through the sizing:

.. list-table::
   :header-rows: 1

   * - finger
     - replica
     - hand σ, tt
     - result
   * - 49 um
     - 441 um²
     - 1.04 %
     - sized; 46.7 degrees at 58 um; 10-sample draw 5.24 %, 60 samples 3.47 %
   * - 60 um
     - 540 um²
     - 0.97 %
     - refused: best hand margin 44.6 degrees (66 um capacitors)
   * - 73 um
     - 657 um²
     - 0.90 %
     - refused: best hand margin 42.0 degrees (70 um capacitors); 60 kit
       samples at 74 um gave 2.9 % at 3σ

Compensation
------------

The loop is compensated indirectly. Each output mirror of the OTA drives
its output gate through a cascode (``ota_cas_p``, ``ota_cas_n``), and the
compensation capacitors run from ``VOUT`` to the cascodes' sources
(``ota_kp``, ``ota_kn``), which are low-impedance nodes. The capacitors then
feed back current without loading the OTA with the output gates'
capacitance, and the right-half-plane zero of Miller compensation is gone,
so no nulling resistor is needed. A standing current of 80 uA a side
(``ota_stand_p``, ``ota_stand_n``) flows through each cascode and the
floating class-AB pair, which raises the cascodes' transconductance. Both
standing currents mirror one reference current through wide-swing diodes
(``ota_refn_*``, ``ota_refp_*``) whose drains sit where the cascodes'
sources do, because any difference between the two flows into the output
gates and must be corrected by an input offset. The cascodes' bias diodes
(1/2 um NMOS, 2/2 um PMOS) put ``ota_kn`` 0.40 to 0.55 V above ground and
``ota_kp`` 0.45 to 0.60 V under ``VDD``, so the cascodes, the mirrors and
every current source on those nodes are saturated at rest at every corner
and VIN (see Slew rate for their drain voltages while slewing).

The change was needed because the amplifier rang without its 100 Ω load.
With Miller capacitors to the output gates, the gates' capacitance (about
8 pF each with the capacitor) sat inside the Miller loop, and the unloaded
crossover, β·Gm/Cc, reached 20 MHz at ff while the output pole,
gm2·Cc / (C1·CL + Cc(C1 + CL)), lay near it. The rows
``unloaded_phase_margin`` and ``unloaded_overshoot`` gave 34.5° and 36.9 %
at ff with 50 pF.

Each lever was first worked out with hand formulas and the gm/ID tables,
keeping the loaded crossover on ss at the sizing's target. The figures below are
printed by ``python3 -m tritile.sizing.linear_amp`` into the sizing record
(lines ``lever, ...``). The ratio is the output pole over the unloaded
crossover at ff, so a larger ratio means more phase margin.

.. list-table::
   :header-rows: 1

   * - lever
     - unloaded crossover at ff
     - output pole at ff
     - ratio
   * - Miller to the gates (2 x 41 x 41 um)
     - 26.3 MHz
     - 15.6 MHz
     - 0.59
   * - Miller, with a bias that leaves only the resistor spread
     - 18.3 MHz
     - 15.6 MHz
     - 0.85
   * - Miller through a class-AB gate driver
     - 22.0 MHz
     - 31.3 MHz
     - 1.42
   * - indirect, as sized (2 x 58 x 58 um)
     - 19.1 MHz
     - 57.4 MHz (a pole pair, damping 0.43)
     - 3.00

A bias that holds the OTA's transconductance does little here. The
reference is already a constant-gm beta multiplier, so Gm follows 1/R of
the high-resistance poly, whose ss over ff ratio is 1.39 by the kit's models,
and the MIM capacitance moves the same way. A beta multiplier moved toward
weak inversion (a ratio of 8 at 0.036 uA/um, tried on the schematic with
an operating point at each corner) gave an input pair transconductance
1.25 times higher at ff than at ss, against 1.29 with the present
reference, because these thick-oxide devices stay near moderate inversion
at that density. A gate driver keeps
the output gates out of the Miller loop, but it adds a pole at each gate
(about 6 pF against the driver's transconductance) and must swing each gate
from 1.2 V (full load on ss) to within 0.3 V of ``VDD`` (output sinking),
which a source follower cannot reach. Indirect compensation gave the
largest ratio and needs two cascodes, two cascode bias branches and the
standing current.

Without the load the output stage and the compensation loop form a pole
pair, s² + (gmc/Cc)s + gm2·gmc/(CL·C1), with damping
ζ = ½·√(gmc·CL·C1 / (gm2·Cc²)), where gmc is the cascodes'
transconductance. Without the standing current the formula gives ζ of
about 0.2, and a small step rang at 40 to 50 MHz (a transient at ff, run
outside the kit's compatibility mode). The sizing therefore works
in three steps for each capacitor side from 30 to 100 um. The common-mode
resistors set Gm for a hand loaded crossover of 8.4 MHz at the worst VIN on
ss, with ω_c = β·Gm / (Cc + C1·G2/gm2). The standing current brings ζ to
0.4 at ff. The hand margin at ff without the load is then
90° minus the phases of the OTA drain pole (R_cm against 0.39 pF) and of
the pole pair. A larger capacitor lowers the unloaded crossover against the
loaded one, but it needs larger common-mode resistors, which pull the OTA
drain pole down, so the margin has a maximum (47.3° at 63 um). The sizing
takes the smallest side whose hand margin reaches 46.5° (58 um, 46.7°),
because the slew rate and the MIM area fall with the capacitors. At 45°
(54 um) a 20 mV step down at 50 pF without the load overshot by 24.7 % at
ff against the 25 % row. The two capacitors take 6,728 um² of MIM, against
8,192 um² at 64 um. The hand model reads the loaded crossover about 9 %
above the ``loop`` bench and the margin about 5° under the
``loop_unloaded`` bench, because it leaves out
the mirror poles, takes one current at every corner and nominal resistors,
and puts the ff over ss spread of Gm at 2.0. Before the cascodes' bias
diodes changed, the PMOS mirror ran near triode, the loop bench read 15 %
under the hand crossover, and the capacitors were sized at 64 um against a
hand target of 8.8 MHz.

On the schematic both unloaded rows hold at every corner (51.5° at ff, and
22.1 % at ff on the falling step), with 13.0 MHz of bandwidth on ss (see
Results).

The attempts that led to the indirect compensation, in order, each run with
``signoff sim`` on a netlist edited from the built one (those edit scripts
were not kept, so the figures below cannot be rerun as they stand):

1. Cascodes of 40/1 um with the 2 x 41 x 41 um capacitors moved to their
   sources: the loaded bandwidth on ss rose to 28 MHz and the unloaded
   margin at ff fell to 7°, because the capacitors no longer carry the
   gates' capacitance, so Gm had to fall or Cc had to rise.
2. Capacitors of 2 x 58 x 58 um: 53.6° at ff and 12 MHz on ss, but 34 %
   overshoot. The PMOS cascode was near triode at ff, because its 2/4 um
   bias diode put its gate 2.2 V under ``VDD`` (65 mV from source to drain
   with that diode in the final design, at ff). The bias diodes became
   4/2 um.
3. Common-mode resistors lowered instead, with the 41 um capacitors and no
   standing current: 52.5° and 15.9 % at ff but 10.3 MHz on ss. The step
   showed the ring of the pole pair, and a mirror of twice the
   current (which lowers R_cm for the same Gm) gave no better trade.
4. The standing current and the larger capacitors together, as sized now,
   with the standing currents taken from ``bias_n`` and ``bias_p``. The
   review of the change (``doc/design_review.rst``, D1 and D2) found the
   NMOS output mirror in triode at fs and 1.3 to 1.6 mV of offset from the
   two standing currents, which led to the wide-swing references and the
   2/2 um diode.

The four attempts before this change, on Miller compensation alone, moved
the capacitors (43° at ff, 11.3 MHz on ss), the quiescent current (49.5° at
ff, but the NMOS carried 0.67 mA at the 1 mA load point and the ratio
mismatch row missed) and the nulling resistors (-4° at 10 kΩ, 48° at ff
with 8.7 MHz on ss).

Slew rate
---------

On an edge each compensation capacitor carries Cc·SR, and both currents
come from the OTA's mirrors and whatever else drives ``ota_kp`` and
``ota_kn``. With the OTA alone the edge stops growing once one input device
takes the whole tail, because the mirror current is then set by the tail
current through R_cm. That gave 17.9 V/us at tt and 14.9 V/us on ss into
2 x 8.27 pF, against the 50 V/us that the envelope needs on its fastest
edges. Any lever that raises the OTA's output current together with its Gm
changes nothing, because the capacitors must then grow with Gm to hold the
unloaded crossover, and the slew per crossover is ΔI/(β·Gm) either way.

Each lever was worked out with hand formulas, the gm/ID tables and short operating
points, at the sized loop. The figures below are printed by ``python3 -m
tritile.sizing.linear_amp`` into the sizing record (lines ``slew lever,
...``), as rising and falling 10-90 % slew of the ``step`` bench. The hand
edge slews at the lever's peak current into both capacitors until one time
constant of the closed loop takes over.

.. list-table::
   :header-rows: 1

   * - lever
     - ss
     - ff
     - loaded crossover on ss, unloaded at ff
     - noise on ss
     - extra current
   * - OTA mirrors alone
     - 28 / 28 V/us
     - 45 / 45 V/us
     - 8.4, 19.4 MHz
     - 13.2 nV/√Hz
     - none
   * - adaptive tail (flipped voltage follower)
     - 28 / 28 V/us
     - 45 / 45 V/us
     - 8.4, 19.4 MHz
     - 13.2 nV/√Hz
     - 20 uA
   * - class-AB standing currents, twice the mirror current
     - 28 / 28 V/us
     - 45 / 45 V/us
     - 8.4, 19.4 MHz
     - 13.2 nV/√Hz
     - 200 uA
   * - half the capacitors and half R_cm
     - 26 / 26 V/us
     - 38 / 38 V/us
     - 7.4, 19.5 MHz
     - 15.0 nV/√Hz
     - none
   * - slew enhancement (chosen)
     - 74 / 74 V/us
     - 132 / 133 V/us
     - 8.4, 19.4 MHz
     - 13.2 nV/√Hz
     - 150 uA

The adaptive tail of the OTA that the reference paper cites for its slew
rate holds the input pair's common source with a flipped voltage follower.
Its sensing device must keep a saturation voltage above the follower's
gate, which sits one tail VSG under ``VDD``, so with the input device's
VSG (body effect included) the input must stay above 0.51 V on ss and
0.62 V at ff. The input runs from 0 V, so the lever was not drawn. Standing
currents that follow the OTA's drains add to Gm as much as to the slew
current. Smaller capacitors with a smaller R_cm leave the slew per
crossover where it was, lower the loaded crossover and raise the noise.

The slew enhancement adds current that the small-signal loop never sees. A
PMOS detector pair (``se_in``, with ``VIN`` on drain ``se_da`` and ``fb`` on
``se_db``, 150 uA tail) feeds each drain into a sink of 0.6 of the tail (``se_sink_*``, on
the standing-current reference ``ota_refn``) in parallel with a diode. In
small signal each drain carries half the tail, the sink holds it under
0.1 V in triode and each output carries under 6 nA at every corner. Once
the input error steers more than 0.6 of the tail to one side, the excess
flows into that side's diode. An output reaches 10 uA at 87 to 93 mV of
error at tt, 115 to 120 mV on ss and 79 to 86 mV at ff (a DC sweep of
``VFB`` apart from ``VOUT``, falling and rising edge). Over 10 mismatch
samples at each corner the review of the change found 57 to 130 mV, with
a σ of 8 to 12 mV. A rising
edge is mirrored by ``se_rise`` (9 x 10/0.5 um) as a sink at ``ota_kn``,
and a falling edge by ``se_fold`` and ``se_fold_d`` into ``se_fall``
(21 x 10/0.5 um) as a source at ``ota_kp``. Both add to the current through
the cascodes. A sink at ``ota_kp`` and a source at ``ota_kn`` were tried
first. They have more headroom, but they take the current away from one
cascode, and when it was starved (at ff on a falling edge) ``VOUT``
undershot to 0.1 V.

The output fingers come from a budget on ss. Each edge of the enhancement
must by itself carry the capacitor current that gives 70 V/us on the hand
edge, 1490 uA. That is the 50 V/us row with 40 % of margin, because the
enhancement and the mirrors give 20 to 30 % less while the cascodes'
sources move than at their operating points. One operating point of the
detector with one output finger of each kind, fully steered at 0.4 V of
error, gives 183 uA a rising finger and 73 uA a falling finger, so 9 and 21
fingers are drawn. The OTA's own mirror current is margin. The hand edge
reads about 30 % above the ``step`` bench at tt (98 against 68.7 V/us
rising, 97 against 77.2 V/us falling).

The cascodes' bias diodes were changed at the same time. With the old 2/2
and 4/2 um diodes ``ota_kp`` sat 0.35 V under ``VDD``, and the PMOS mirror
and the standing source went 260 to 420 mV into triode on every edge. On
the loop of 4e4b85c, 1/4 and 2/4 um diodes alone raised the slew at tt
from 20.9 / 17.9 V/us to 26.8 / 28.3 V/us. Those diodes were the first
choice (commit b83db93), but the review of the change found the cascodes
out of saturation at rest on ss and a falling 20 mV step at 50 pF over the
overshoot row (E1 and E3 in ``doc/design_review.rst``). With 1/2 and 2/2 um
diodes every cascode is saturated at rest, and on a full-scale edge the
mirrors go at most a few tens of millivolts into triode.

On the schematic, at commit c434881 in the run of the Results section:

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - rising
     - 68.7 V/us
     - 58.8 V/us
     - 64.8 V/us
     - 73.2 V/us
     - 65.9 V/us
   * - falling
     - 77.2 V/us
     - 65.8 V/us
     - 78.4 V/us
     - 78.4 V/us
     - 74.4 V/us

The enhancement costs 150 uA of quiescent current. Because it only acts
beyond about 80 mV of input error, the small-signal rows moved only with
the resized loop. A 0.8 V step at ff overshoots by 9 mV on the rising edge
and undershoots by 71 mV on the falling edge, where the output lands at
0.3 V with little PMOS current, and recovers without ringing.

Envelope tracking
-----------------

The ``envelope`` bench drives ``VIN`` with 10 us of the envelope of an OFDM
signal of 5 MHz bandwidth (QPSK on 500 subcarriers, 10.76 dB crest factor),
written by ``python3 benches/envelope_wave.py`` into
``tests/cases/envelope/`` with a fixed seed, into 100 Ω ∥ 50 pF. The plain
shaping maps the envelope to VIN = 0.1 + 0.8·env/peak. The Doherty shaping,
VIN = min(1.0, 0.1 + 1.8·env/peak), clips the supply at 3.0 V from the peak
power down to 6 dB below it, as for the carrier amplifier of the reference
paper (Section II-B), and needs 2.25 times the slope. The post script
``benches/envelope_post.py`` prints the NMSE of ``VOUT`` against 3·VIN
after the best fixed delay, the delay and the peak error. The rows
``envelope_plain`` and ``envelope_doherty`` hold the NMSE at -40 dB or less
at every corner.

.. list-table::
   :header-rows: 1

   * - NMSE
     - tt
     - ss
     - ff
     - sf
     - fs
   * - plain, before (4e4b85c)
     - -40.8 dB
     - -36.9 dB
     - -45.5 dB
     - -39.4 dB
     - -42.0 dB
   * - plain (b83db93, first diodes)
     - -49.9 dB
     - -44.9 dB
     - -52.1 dB
     - -49.3 dB
     - -49.7 dB
   * - plain (c75b13b)
     - -45.6 dB
     - -42.8 dB
     - -48.1 dB
     - -44.9 dB
     - -46.3 dB
   * - Doherty, before (4e4b85c)
     - -28.9 dB
     - -24.7 dB
     - -33.1 dB
     - -28.3 dB
     - -28.8 dB
   * - Doherty (b83db93, first diodes)
     - -41.5 dB
     - -35.4 dB
     - -42.6 dB
     - -41.8 dB
     - -40.9 dB
   * - Doherty (c75b13b)
     - -39.1 dB
     - -34.3 dB
     - -40.2 dB
     - -39.4 dB
     - -38.3 dB

The figures at c75b13b come from ``signoff run signoff/linear_amp.toml`` at
that commit, and the run of the Results section (c434881) gives the same to
0.1 dB; those at b83db93 from ``signoff run signoff/linear_amp.toml`` at that commit, and
those before from ``signoff sim`` of the same bench on the netlist of
4e4b85c. The best delay is 12 to 21 ns. The plain row holds at every
corner. The Doherty row holds only at ff. On ss the output PMOS carries
30 mA at 3.0 V with 135 mV across it, in triode, and the loop gain
collapses at the clipped top. At b83db93 about a third of the error power
on ss lay within 60 ns after the envelope leaves the top (-39.8 dB from
2 % of the time), and the rest was the linear tracking error of the loop.

The attempts, each run with ``signoff sim`` on the netlist of the named
commit with the named devices or sizing constants changed:

1. A faster loop (b83db93), with 52 x 52 um capacitors and 10.5 kΩ
   common-mode resistors (44.35 um long): 18.6 MHz of bandwidth and
   -36.6 dB on ss, but 33.7° and 41 % in the unloaded rows at ff.
2. Twice the enhancement (b83db93, ``se_rise`` 10 and ``se_fall`` 24
   fingers): -35.1 dB on ss, with 81 / 101 V/us on ss and 194 mV of
   undershoot on the falling step at ff.
3. A lower threshold (b83db93, sinks of 0.53 of the tail, 32 fingers
   each): -34.6 dB on ss.
4. The PMOS cascode's bias diode (c75b13b, sized again by ``python3 -m
   tritile.sizing.linear_amp``): at 2/4 um the row holds at tt, ff and sf
   (-40.2, -42.2 and -40.6 dB, -35.2 dB on ss), but the falling 20 mV step
   at 50 pF overshoots by 25.8 % at ff, and 26.5 % with 60 x 60 um
   capacitors. At 2/3 um it gives -40.0 dB at tt, -39.2 dB at fs and
   24.2 % of overshoot, with 0.8 % of margin left.

The unloaded overshoot is a stability row, so the 2/2 um diode stays, and
the Doherty row stands in ``signoff/pending`` at -34.3 dB on ss (-38.3 to
-39.4 dB at tt, sf and fs). The PMOS mirror's drain voltage on falling
edges sets the tracking at the top of the range, where the output PMOS is
in triode, and the output stage's size sets how far into triode it goes.
Compared with 4e4b85c the row moved by 7 to 11 dB at every corner.

Other figures
-------------

THD is -63.1 dB at tt against -40 dB (-56.9 dB before), a stretch row,
from the run of the Results section.

The kit's sf corner has the fast NMOS and the slow PMOS (an NMOS at
1 uA/um needs 0.717 V on sf and 0.939 V on fs, at L = 0.5 um), which is the
reverse of the names in the kit's own comment. The corners keep the kit's
names.
