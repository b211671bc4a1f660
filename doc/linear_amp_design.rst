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
       gates are joined to the drains through two 9.61 kΩ resistors (local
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
       stacked-diode references that copy the output devices at 1:34 (PMOS)
       and 1:35 (NMOS), and whose floating-device copies give the floating
       PMOS 0.85 of the floating current at rest
     - 10 uA a stack, 130 uA through the floating pair
   * - output stage
     - ``out_pmos`` (72 fingers of 98/0.5 um and an 18-finger replica) and
       ``out_nmos`` (80 fingers of 5/1 um and a 20-finger replica)
     - 0.35 mA quiescent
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
     - 56 x 56 um of MIM capacitor (6.27 pF of plate area each, drawn as
       2 x 2 units of 28 um) from ``VOUT`` to the sources of the two output
       cascodes (indirect compensation)
     -

The quiescent current is 1.17 mA at tt and 1.31 mA at ss against the 3 mA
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
  gate at 0.6 V. One operating point of a finger gives 9.16 uA/um there,
  so 3297 um is needed. The tables stop at vds = 0.2 V, and scaling them
  to 0.1 V by the square law read 3 % low. The finger count comes from the
  sense ratio row: one dropped replica finger must read beyond the ±5 %
  row by 0.5 % or more, which covers the sense path's own -0.2 % on ss, so
  the replica has at most 1 / 0.055 = 18 fingers, in shared-drain pairs.
  The main device has 4 x 18 = 72. The finger width comes from the
  replica's gate area, twice the 440 um² of the earlier design: 98 um
  (882 um²), which gives 7056 um to the main device, more than twice the
  3297 um needed. See Margin revision of the output stage.
- The NMOS replica has at least 100 um² (20 fingers of 5/1 um), so the
  output NMOS is 80 fingers at N = 4. Its gate capacitance and its gm at
  rest set the output pole pair without the load as much as the PMOS does,
  so it is half the area of the earlier 10/2 um fingers and runs nearer
  weak inversion. Its fingers are 5 um wide, because a pair of 10/1 um
  fingers carries 1.5 mA at 30 mA down a drain stripe that the project's
  current rule holds to 1.0 mA. The replica's term in σ at 1 mA is
  weighted by I_N/I_out and stays near 0.15 % by hand. N = 4 gives the largest replica for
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
- The quiescent current is 0.35 mA, a little above the earlier 0.3 mA,
  because the output pole pair without the load follows the output stage's
  gm at rest. The floating pair's PMOS takes 0.85 of the floating current
  at rest, so that the NMOS keeps less of the class-AB current when the
  output sources 1 mA. With every device of both translinear loops in
  weak inversion, share · I_Q / I_P + (1 - share) · I_Q / I_N = 1, which
  gives 0.073 mA in the NMOS at 1 mA (0.205 mA with an even split), and
  the sizing refuses a quiescent current that leaves more than 0.2 mA
  there. The output NMOS runs near moderate inversion, so the law reads
  low: an operating point at the 1 mA point of the ``sense`` bench at ff
  gave 0.238 mA with an even split at 0.3 mA and 0.203 mA with the 0.85
  share (netlists edited from the build, see Margin revision).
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
commit 50a91d9, and the σ figures come from the characterisation run named
in Mismatch.

.. list-table::
   :header-rows: 1

   * - figure
     - sizing
     - simulation
   * - input-referred noise at 1 MHz, tt
     - 11.8 nV/√Hz (divider 7.4, loads 6.6, input pair 4.8)
     - 13.3 nV/√Hz (``noise`` bench)
   * - loaded loop crossover on ss, VIN = 0.5 V
     - 9.45 MHz
     - 8.06 MHz (``loop`` bench)
   * - unloaded crossover on ss, 0 pF, VIN = 0.5 V
     - 10.1 MHz
     - 8.5 MHz (``loop_unloaded`` bench)
   * - unloaded phase margin at ff, 50 pF, VIN = 0.5 V
     - 59.4°
     - 52.6° (``loop_unloaded`` bench)
   * - loop crossover at the clipped top on ss, VIN = 1.0 V
     - 3.68 MHz
     - 2.25 MHz (the ``loop`` probe at VIN = 1.0 V)
   * - gate time constant of one output finger
     - 79.8 ps
     - 79.7 ps (an RC ladder of 40 segments)
   * - transconductance of both output cascodes, tt
     - 3.41 mS
     - 3.31 mS (operating point of the block)
   * - input pair saturation margin at VIN = 0, ss
     - 312 mV
     - 304 and 314 mV (``headroom`` bench)
   * - 10-90 % slew at tt, rising and falling
     - 87 and 86 V/us
     - 71.9 and 77.7 V/us (``step`` bench)
   * - sense ratio σ at 1 mA, tt
     - 0.85 %
     - 0.98 % (see Mismatch)
   * - sense ratio σ at 1 mA, ff
     - 1.02 %
     - 1.19 % (see Mismatch)
   * - sense ratio σ at 30 mA, ss
     - 0.50 %
     - 0.55 % (see Mismatch)

The noise prediction leaves out the reference of the standing currents. Its
noise reaches the output gates through the standing-current sources, and the
``noise`` bench's device shares put 5.9 nV/√Hz at tt (6.6 on ss) on
``ota_refp_sink`` at c434881, and 6.8 nV/√Hz on ss at 50a91d9. The slew enhancement carries no current in small signal
and has no share. The row keeps a margin of 15 nV/√Hz, so the reference is
not filtered.

Results
-------

The table gives the worst value of each row at each corner and its least
margin, from ``signoff run signoff/linear_amp.toml`` on the schematic at
commit 50a91d9, tabulated by ``python3 -m tritile.spec_table
signoff/linear_amp.toml build/signoff/linear_amp/spec/values.csv``.
Mismatch rows show mean - 3σ or mean + 3σ of 10 samples, whichever is
nearer its limit. The row ``slew_every_corner`` gives the worse edge at
each corner beside the stretch row's tt figure. With the planted faults
applied to copies of the same commit, ``signoff sim`` gave a bandwidth of
4.53 (tt), 3.61 (ss), 5.95 (ff), 4.45 (sf) and 4.55 MHz (fs) with
``ota_tail_halved``, and a ratio error of -6.51, -6.43, -6.61, -6.55 and
-6.47 % at 1 mA with ``sense_finger_dropped``, so both fail their rows at
every corner.

.. include:: linear_amp_results.rst

Mismatch
--------

Ten samples screen the mismatch rows in every sign-off run. The sense ratio
is characterised with 300 samples at tt, ss and ff by ``python3 -m
tritile.characterize`` (``make characterize``), which writes
``doc/linear_amp_mismatch.csv``. The figures below come from its run at
commit 50a91d9 (the file names the netlist's digest).

.. list-table::
   :header-rows: 1

   * - point
     - tt mean
     - tt σ
     - ss mean
     - ss σ
     - ff mean
     - ff σ
   * - 1 mA
     - 0.11 %
     - 0.98 %
     - 0.09 %
     - 0.84 %
     - 0.13 %
     - 1.19 %
   * - 30 mA
     - 0.02 %
     - 0.25 %
     - -0.22 %
     - 0.55 %
     - 0.03 %
     - 0.31 %

At 1 mA the mean + 3σ is 3.03 % at tt, 2.60 % on ss and 3.70 % at ff. At
ece15f7, with the 49 um output PMOS, σ at 1 mA was 1.23 % on tt and 1.06 %
on ss, and a scratch run of ``signoff sim signoff/linear_amp.toml sense
--schematic --corner ff --samples 300`` on the netlist of 7f848eb gave
1.46 % at ff (mean + 3σ 4.57 %).

The 1 mA point is set by the PMOS replica: its V_T mismatch (12 mV·um over
the 882 um² replica) times the gm/ID of the output PMOS in weak inversion,
times I_P/I_out, because the PMOS also carries the class-AB current that
the NMOS replica takes back out. The gm/ID of the weak-inversion replica
rises as the temperature falls, so the project's own row
``ratio_error_mismatch_ff`` holds the sense ratio at ff as well (same
limits, 10 samples, mean ± 3σ). The sizing's hand σ at 1 mA is 0.85 % on
tt and 1.02 % at ff, 12 to 14 % under the 300-sample figures, because its
class-AB law reads the NMOS current low (see Sizing). The 30 mA point on
ss is set by the offset of the VDS-matching amplifier.

On its fixed draw the ff row read +3.41 % on the flat netlist of c434881,
+5.61 % once the netlist held every cell as drawn at ece15f7, past its 5 %
limit, and now reads +4.71 % (the run of the Results section), so it no
longer stands in ``signoff/pending``. The locked row reads +3.87 % at tt
and +3.36 % on ss on its draws.

Margin revision of the output stage
-----------------------------------

At 7f848eb every binding row held on the schematic, but the sense ratio at
1 mA held by little. The fixed 10-sample draws read 4.74 % at tt and
5.61 % at ff against the 5 % row, and 300 samples at ff gave a mean + 3σ of
4.57 %. The 1 mA point rests on the PMOS replica in weak inversion, where
σ(ΔI/I) is gm/I_D times the V_T mismatch, and on the class-AB current,
which flows through both replicas and scales the PMOS term by I_P/I_out.
The revision gives the replica twice its area and keeps the loop's
margins with the changes below. Its target is a mean + 3σ of at most
3.5 % at 1 mA over 300 samples at tt and ff, because even at 3.5 % a fresh
10-sample draw exceeds 5 % about 7 % of the time.

.. list-table::
   :header-rows: 1

   * - part
     - 7f848eb
     - now
   * - ``out_pmos``
     - 72 + 18 fingers of 49/0.5 um, gates contacted at one end
     - 72 + 18 fingers of 98/0.5 um, gates contacted at both ends
   * - PMOS replica gate area
     - 441 um²
     - 882 um²
   * - ``out_pmos`` LEF area
     - 6,284 um²
     - 12,013 um²
   * - ``out_nmos``
     - 40 + 10 fingers of 10/2 um
     - 80 + 20 fingers of 5/1 um
   * - NMOS replica gate area
     - 200 um²
     - 100 um²
   * - floating pair's share in its PMOS at rest
     - 0.5
     - 0.85
   * - output quiescent current
     - 0.3 mA
     - 0.35 mA
   * - compensation capacitors
     - 2 x 58 x 58 um, 6,728 um² of MIM
     - 2 x 56 x 56 um, 6,272 um² of MIM
   * - common-mode resistors
     - 9.89 kΩ
     - 9.61 kΩ
   * - slew enhancement outputs, rising and falling
     - 9 and 21 fingers
     - 10 and 23 fingers

Each lever was first worked out by hand in the sizing record (lines
``output lever, ...``), at the chosen capacitor side, with the gm/ID
tables and operating points of the kit's models. The unloaded margin at
ff is the hand margin less the layout reserve, the top crossover is the
loop crossover at the clipped top of the Doherty envelope (VIN = 1.0 V on
ss), and σ is the hand σ of the 1 mA point.

.. list-table::
   :header-rows: 1

   * - lever
     - unloaded margin at ff
     - top crossover on ss
     - slew on ss
     - supply
     - σ at 1 mA, tt and ff
   * - 49/0.5 um, even share, 0.3 mA, NMOS of 10/2 um (7f848eb)
     - 61.8 - 3.1°
     - 2.15 MHz
     - 74 V/us
     - 0
     - 1.20 and 1.41 %
   * - 98/0.5 um alone
     - 52.2 - 3.4°
     - 3.49 MHz
     - 76 V/us
     - 0
     - 0.92 and 1.10 %
   * - and the 0.85 share
     - 52.2 - 3.4°
     - 3.49 MHz
     - 76 V/us
     - 0
     - 0.84 and 1.00 %
   * - and 0.4 mA, more enhancement (541e723)
     - 56.3 - 3.4°
     - 3.49 MHz
     - 78 V/us
     - +100 uA
     - 0.86 and 1.03 %
   * - and the NMOS of 5/1 um, 0.35 mA (chosen)
     - 59.4 - 3.4°
     - 3.68 MHz
     - 78 V/us
     - +50 uA
     - 0.85 and 1.02 %
   * - chosen, with 160 uA of standing current
     - 59.7 - 3.4°
     - 3.68 MHz
     - 78 V/us
     - +130 uA
     - 0.85 and 1.02 %
   * - chosen, with 74/0.75 um fingers
     - 60.0 - 3.2°
     - 1.21 MHz
     - 76 V/us
     - +50 uA
     - 0.74 and 0.89 %
   * - chosen, with twice the OTA tail current
     - 68.8 - 3.4°
     - 3.68 MHz
     - 78 V/us
     - +250 uA
     - 0.85 and 1.02 %

Every lever keeps the hand loaded crossover on ss at 8.4 MHz, with
13.2 to 13.5 nV/√Hz of noise on ss by hand (12.1 with twice the tail).
The hand figures rank the levers but do not settle them, because the hand
unloaded margin leaves out the OTA's mirror poles and reads 10 to 12°
above the bench, and the hand noise leaves out most of the standing
sources' reference. Each lever was therefore run with ``signoff sim
signoff/linear_amp.toml BENCH --schematic`` on netlists edited from the
build of 7f848eb (rows b to f) or of 541e723 (row h), those edit scripts
not kept, or on the sizing's own output (rows g and i):

.. list-table::
   :header-rows: 1

   * - run
     - mean + 3σ at 1 mA, ff, 300 samples
     - overshoot without load, ff
     - bandwidth on ss
     - Doherty NMSE on ss
   * - a. 7f848eb
     - 4.57 %
     - 22.0 %
     - 12.9 MHz
     - -34.3 dB
   * - b. 98/0.5 um alone
     - 3.69 %
     - 24.8 %
     - 12.4 MHz
     - -35.0 dB
   * - c. b with 160 uA of standing current and the 0.85 share
     - 3.56 %
     - 22.8 %
     - not run
     - not run
   * - d. 74/0.75 um fingers
     - 3.15 %
     - 28.8 %
     - 11.4 MHz
     - -31.8 dB
   * - e. d at 0.45 mA
     - 3.43 %
     - 22.8 %
     - 11.4 MHz
     - -31.7 dB
   * - f. 74/0.75 um, twice the tail, R_cm of 5.0 kΩ
     - not run
     - 29.6 %
     - 12.9 MHz
     - -32.0 dB
   * - g. 541e723, 98/0.5 um, 0.85 share, 0.4 mA
     - 3.74 %
     - 23.6 %
     - 13.4 MHz
     - -35.4 dB
   * - h. g with an NMOS of 10/1 um at 0.35 mA
     - 3.71 %
     - 17.2 %
     - 13.3 MHz
     - -35.3 dB
   * - i. chosen, 50a91d9
     - 3.70 %
     - 16.0 %
     - 12.8 MHz
     - -35.0 dB

The wider PMOS lowers σ by a fifth (a to b), but its gate capacitance
costs the unloaded margin, and the quiescent current buys it back at a
cost in σ, because the class-AB current at 1 mA grows with it (b to g).
The 0.85 share gives back part of that. The law of the floating pair (see
Sizing) promises 0.073 mA in the NMOS at 1 mA, but at ``VOUT`` = 0.1 V the
output NMOS is in triode and the floating PMOS in moderate inversion, and
the bench gave about 0.2 mA, so the share is worth 3 to 4 % of σ. The
output NMOS sets the output pole pair without the load as much as the
PMOS: at L = 1 um it has half the gate area of the 10/2 um fingers and
runs nearer weak inversion, which took the overshoot from 23.6 to 17.2 %
(g to h). With the NMOS at L = 1 um the quiescent current was run at 0.3,
0.35 and 0.4 mA, for 3.55, 3.71 and 3.89 % at ff and 18.9, 17.2 and
15.8 % of overshoot, and 0.35 mA was taken. A 10/1 um finger pair carries
1.5 mA at 30 mA down a drain stripe rated 1.0 mA, so the NMOS is drawn as
twice as many fingers of 5/1 um, the same device.

Longer PMOS fingers (d, e) meet the σ target with room, because they also
raise the current density at 1 mA and lower gm/ID, but they halve W/L at
the top of the envelope. There the PMOS runs deeper into triode, the loop
crossover at the clipped top falls to a third by hand, and the Doherty
envelope lost 2.5 dB on ss with 1.5 MHz of bandwidth. More standing
current damps the output pole pair a little (0.9 % less overshoot in the
sizing of 541e723), but it doubles the gain from the standing sources'
reference to the output gates, and the noise bench read 19.4 against
14.8 nV/√Hz on ss. Twice the tail current moves the OTA's drain pole up,
which the hand margin counts fully, but at an equal bandwidth the bench
showed no gain (f, against d).

Buffers that drive the output gates inside the loop were worked out by
hand and not simulated. A PMOS follower that puts its pole at five times
the unloaded crossover into the 8.4 pF of gate at the top needs 3.5 mS,
0.35 mA at gm/ID of 10, and its V_SG is then 1.03 V on ss (an operating
point of a 260 um follower). The floating pair holds its own node at
least 0.6 V above ground, so the gate could reach 1.63 V, 0.18 V under
the 1.81 V that full load needs at the 3.0 V top on ss. The two followers
would take about 0.5 mA, add a pole inside the loop and need both
class-AB loops rebuilt around them, for a margin of 0.18 V at the worst
corner, so they were not drawn. A clamp on the output gate acts only
where the loop drives the gate past what the load needs, and at the
clipped top the gate sits at the top operating point, so a clamp has
nothing to hold.

The chosen stage meets every binding row and the project's own rows on
the schematic at every corner and over mismatch (see Results). Against
7f848eb the unloaded overshoot at ff fell from 22.0 to 16.0 % and the
unloaded phase margin moved from 51.4 to 49.2°, the slew on ss rose from
58.4 to 61.5 V/us, and the sense ratio's 10-sample draws read 3.87 % at
tt, 3.36 % on ss and 4.71 % at ff, against 4.74, 4.08 and 5.61 % before.
The quiescent current rose from 1.09 to 1.17 mA at tt. The tracking moved
by a little: the plain envelope from -42.6 to -41.9 dB on ss and from
-45.6 to -44.6 dB at tt, and the Doherty envelope from -34.3 to -35.0 dB
on ss but from -40.2 to -39.3 dB at ff, where it no longer holds. The
noise is 15.2 against 15.1 nV/√Hz on ss.

The 3.5 % target is met at tt and missed at ff. ``make characterize`` at
50a91d9 gave a mean + 3σ of 3.03 % at tt, 2.60 % on ss and 3.70 % at ff
over 300 samples (see Mismatch). Of the stages run, only the longer
fingers (d and e) reached 3.5 % at ff, and they cost the top of the
envelope and the bandwidth. The uneven share with more standing current
(c) came nearest with the 98 um fingers, at 3.56 %, and its standing
current raised the noise on ss from 14.8 to 19.4 nV/√Hz. The best figure at ff within every other row is 3.70 %.

The sizing's hand model changed with the revision in two places. The
tables hold every current fixed, so they put the OTA's transconductance
at ff at 2.0 times its value on ss. The reference is a constant-gm beta
multiplier, so the currents move with the resistors, and an AC point of
the OTA with its reference and the kit's high_po resistors at each corner
gives 1.30. The sizing now anchors Gm at ss, where its hand crossover
reads 10 to 17 % above the ``loop`` bench, and takes the spread from that
simulation. With the tables' spread the hand margin at ff read 5° under
the bench for 49 um fingers and 15 to 20° under it for 98 um, which
refused every capacitor. The budget is now 56° of hand margin, the row's
45° and the 11° by which the hand margin reads above the bench, and a
layout reserve comes on top: the gate's own RC (80 ps a finger with both
ends contacted, 0.4° at the unloaded crossover) and 3° for the routing of
the gates and the OTA's nodes. The bench gives 49.2° at ff, 4.2° over the
row.

The sizing's new predictions are compared with simulations in
``tests/test_sizing_predictions.py``. One finger's gate time constant,
79.8 ps by hand (a twelfth of its 9.45 kΩ of poly with a contact at each
end, against its gate capacitance at rest), matches a 40-segment RC ladder
of the same finger to 0.1 %. The loop crossover at the clipped top on ss
reads 3.68 MHz by hand against 2.25 MHz from the loop probe at
VIN = 1.0 V (ratio 0.61). The same probe gave 1.71 MHz on the netlist of
7f848eb, so the wider PMOS raised the crossover at the top by a third.

Output stage and sense mirror
-----------------------------

The locked fault ``sense_finger_dropped`` removes one finger of the PMOS
replica. With 44 fingers of 20 um it moved the ratio by 2.3 %, inside the
±5 % row. The replica now has 18 fingers of 49/0.5 um, so one finger is
5.6 % of it. The fault was applied to a copy of the project at 50a91d9,
which was rebuilt, and ``signoff sim signoff/linear_amp.toml sense
--schematic --corner tt,ss,ff,sf,fs --samples 0`` gave, at the worst load
point (1 mA):

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - ratio error, fault applied
     - -6.51 %
     - -6.43 %
     - -6.61 %
     - -6.55 %
     - -6.47 %

At 1 mA the PMOS carries the load and about 0.2 mA of class-AB current,
which the NMOS replica takes back out of the sense current, so a missing
PMOS finger weighs 1/18 x I_P / I_out, about 6.5 %. ``signoff run`` now
counts the fault as caught by ``ratio_error/schematic``, and the own
fault ``sense_finger_dropped_mismatch`` by ``ratio_error_mismatch``
(-8.7 % at tt at c434881), so neither stands in ``signoff/pending``.

``out_pmos`` is one row of 92 fingers (two dummies) of 98/0.5 um, and its
LEF view as built at commit 2dedb15 is 113.1 x 106.3 um (12,013 um²,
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

At c434881, before the margin revision, a replica of more area lowered σ
but widened the output PMOS with it, and the sizing's hand model of that
time then left no compensation capacitor with the 46.5 degrees of unloaded
hand margin at ff that it asked for. Three sizes were run through that
sizing:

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

That hand model took the OTA's spread over corners from the tables and
read the margin 15 to 20° under the bench for wider fingers. Margin
revision of the output stage gives the model that replaced it and the
98 um fingers that it sized.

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
keeping the loaded crossover on ss at the sizing's target. The figures below were
printed by ``python3 -m tritile.sizing.linear_amp`` into the sizing record
(lines ``lever, ...``) at 7f848eb. The record now prints the same levers for
the 98 um output PMOS and with the simulated spread of Gm (see Margin
revision of the output stage). The ratio is the output pole over the unloaded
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
drain pole down, so the margin has a maximum (47.3° at 63 um at 7f848eb).
The sizing takes the smallest side whose hand margin reaches its budget
(46.5° at 7f848eb, which gave 58 um and 46.7°), because the slew rate and
the MIM area fall with the capacitors. At 45°
(54 um) a 20 mV step down at 50 pF without the load overshot by 24.7 % at
ff against the 25 % row. The two capacitors take 6,728 um² of MIM, against
8,192 um² at 64 um. The hand model reads the loaded crossover about 9 %
above the ``loop`` bench and the margin about 5° under the
``loop_unloaded`` bench, because it leaves out
the mirror poles, takes one current at every corner and nominal resistors,
and puts the ff over ss spread of Gm at 2.0. The margin revision replaced
that spread and the budget (see Margin revision of the output stage).
Before the cascodes' bias
diodes changed, the PMOS mirror ran near triode, the loop bench read 15 %
under the hand crossover, and the capacitors were sized at 64 um against a
hand target of 8.8 MHz.

At 7f848eb both unloaded rows held at every corner on the schematic (51.5°
at ff, and 22.1 % at ff on the falling step), with 13.0 MHz of bandwidth
on ss. Results gives the figures of the present stage.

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

On the schematic, at commit 50a91d9 in the run of the Results section, with
10 rising and 23 falling output fingers (see Margin revision of the output
stage for the budget's new margin):

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - rising
     - 71.9 V/us
     - 61.5 V/us
     - 67.5 V/us
     - 75.8 V/us
     - 68.9 V/us
   * - falling
     - 77.7 V/us
     - 68.0 V/us
     - 79.0 V/us
     - 80.5 V/us
     - 75.6 V/us

At c434881, with 9 and 21 fingers and the 49 um output PMOS, the same run
gave 58.8 V/us rising and 65.8 V/us falling on ss.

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
   * - plain (50a91d9, margin revision)
     - -44.6 dB
     - -41.9 dB
     - -47.2 dB
     - -43.9 dB
     - -45.2 dB
   * - Doherty (50a91d9, margin revision)
     - -38.3 dB
     - -35.0 dB
     - -39.3 dB
     - -38.4 dB
     - -37.8 dB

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

The unloaded overshoot is a stability row, so the 2/2 um diode stays.

The margin revision doubled the output PMOS's width, which raised the loop
crossover at the clipped top on ss from 1.71 to 2.25 MHz (the loop probe at
VIN = 1.0 V, see Margin revision of the output stage). The figures at
50a91d9 come from ``signoff run signoff/linear_amp.toml`` at that commit.
The row gained 0.7 dB on ss and lost 0.9 dB at ff, where it no longer
holds, and the plain row lost 0.7 dB on ss. Four attempts were run on the
new stage with ``signoff sim signoff/linear_amp.toml envelope --schematic``
(runs b, d, f and g of the table in that section):

5. 98/0.5 um fingers alone: -35.0 dB on ss.
6. 74/0.75 um fingers, which halve W/L at the top: -31.8 dB on ss.
7. 74/0.75 um fingers with twice the OTA tail current at the same
   bandwidth on ss: -32.0 dB on ss.
8. 0.4 mA with the 10/2 um NMOS (541e723): -35.4 dB on ss and -39.7 dB at
   ff, and with 160 uA of standing current as well -35.7 dB on ss and
   -39.97 dB at ff (a run of the working tree before 541e723), with 19.4
   against 14.8 nV/√Hz of noise on ss.

The Doherty row stands in ``signoff/pending`` at -35.0 dB on ss (-37.8 to
-39.3 dB at the other corners). The PMOS mirror's drain voltage on falling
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
