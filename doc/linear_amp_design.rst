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
the schematic ``build/netlist/linear_amp.spice``. Run the sizing with
``--check`` to see whether the committed files still agree with a fresh
sizing.

Circuit
-------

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
       gates are joined to the drains through two 8.2 kΩ resistors (local
       common-mode feedback), and NMOS and PMOS mirrors that drive both
       output gates push-pull
     - 100 uA tail, 50 uA in each mirror
   * - class-AB control
     - floating PMOS and NMOS between the output gates, biased by two
       stacked-diode references that copy the output devices at 1:29 (PMOS)
       and 1:30 (NMOS)
     - 10 uA a stack, 50 uA through the floating pair
   * - output stage
     - ``out_pmos`` (176 fingers of 20/0.5 um and a 44-finger replica) and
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
     - 41 x 41 um MIM capacitors from ``VOUT`` to each output gate, each
       with a 0.95 kΩ nulling resistor
     -

The quiescent current is 0.81 mA at tt against the specification's 3 mA,
from the ``supply`` bench in the run of the Results section.

Two additions to the plan carry the sense loop. The Miller capacitor of the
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

Sizing
------

Each size comes from one budget of the plan, in
``tritile/sizing/linear_amp.py``:

- The output PMOS carries 30 mA with a 100 mV channel drop on ss with its
  gate at 0.6 V. One operating point of a 20/0.5 um finger gives
  9.14 uA/um there, so 3304 um is needed, drawn as 176 fingers of 20 um, the
  next multiple of 4N, so that the replica fingers come in shared-drain pairs
  in both rows of the layout. The tables stop at vds = 0.2 V, and scaling them
  to 0.1 V by the square law read 3 % low. The finger
  stays at 20 um because the tiler refuses a wider finger whose stripes
  would break the project's current-density rule.
- The NMOS replica has at least 200 um² (10 fingers of 10/2 um), so the
  output NMOS is 40 fingers at N = 4. N is the lowest of the plan's range,
  for the largest replica.
- The input pair runs at gm/ID = 16 at tt, not the plan's 20. At L = 1 um a
  gm/ID of 20 needs under 0.05 uA/um, which would make each input device
  about 1 mm wide. The halved-tail fault is still caught with a wide margin,
  because the OTA's transconductance is gm_in · gm_load · R_cm and both
  transconductances follow the tail current: with the tail halved, the
  bandwidth falls from 15.3 to 4.8 MHz on ss.
- The common-mode resistors put the pole of the OTA drains five times above
  a 10 MHz crossover (8.2 kΩ against 0.39 pF).
- The Miller capacitors are the largest pair that keeps the plan's
  two-node crossover, ω_c = β·Gm / [Cc(1 + G2/gm2) + C1·G2/gm2], at 10 MHz
  on ss at VIN = 0.1, 0.5 and 0.9 V. The closed-loop bandwidth lies above
  the crossover. The nulling resistors put the zero five times above the
  crossover.
- The quiescent current is 0.3 mA, so that the NMOS keeps under 0.2 mA when
  the output sources 1 mA (0.187 mA at tt and 0.168 mA on ss from the
  operating point). The sizing refuses a quiescent current whose
  weak-inversion translinear lower bound already exceeds 0.2 mA.
- The pass NMOS carries 7.5 mA on ss with 0.3 V of overdrive. With 0.45 V
  the pass gate sat at 2.33 V at 30 mA on ss, which left the amplifier's
  output cascode at 19 mV and in triode, and the lost gain cost -0.55 % at
  that point. Each input device of the VDS-matching amplifier has 300 um²,
  twice the plan's floor, because the offset moves the 30 mA ratio by about
  0.65 % per mV on ss.
- The divider units are 2.85 um wide. At 1.41 um the unit mismatch gave
  mean - 3σ = 2.937 V/V on the gain mismatch row, under its 2.94 V/V limit.

The sizing also prints its predictions, and the tests compare each with a
fresh simulation at one point (``tests/test_sizing_predictions.py``).

.. list-table::
   :header-rows: 1

   * - figure
     - sizing
     - simulation
   * - input-referred noise at 1 MHz, tt
     - 11.6 nV/√Hz (divider 7.4, loads 6.6, input pair 4.8)
     - 11.4 nV/√Hz (``noise`` bench)
   * - loop crossover on ss, VIN = 0.5 V
     - 13.0 MHz
     - 12.8 MHz (``loop`` bench)
   * - input pair saturation margin at VIN = 0, fs
     - 258 mV
     - 257 mV (``headroom`` bench)
   * - sense ratio σ at 1 mA, tt
     - 1.13 %
     - 1.31 % (300 samples, see Mismatch)
   * - sense ratio σ at 30 mA, ss
     - 0.50 %
     - 0.50 % (300 samples)

Results
-------

The table gives the worst value of each row at each corner and its least
margin, from ``signoff run signoff/linear_amp.toml`` on the schematic at
commit 7bd21cf (the same netlist as this document's commit), tabulated by ``python3 -m tritile.spec_table signoff/linear_amp.toml
build/signoff/linear_amp/spec/values.csv``. Mismatch rows show mean - 3σ
or mean + 3σ of 10 samples, whichever is nearer its limit.

.. include:: linear_amp_results.rst

Mismatch
--------

Ten samples screen the mismatch rows in every sign-off run. The sense ratio
is characterised with 300 samples at tt and ss by ``python3 -m
tritile.characterize``, which writes ``doc/linear_amp_mismatch.csv``. The
figures below come from its run at commit 2556a16.

.. list-table::
   :header-rows: 1

   * - point
     - tt mean
     - tt σ
     - ss mean
     - ss σ
   * - 1 mA
     - -0.12 %
     - 1.31 %
     - -0.10 %
     - 1.14 %
   * - 30 mA
     - -0.02 %
     - 0.24 %
     - -0.30 %
     - 0.50 %

The hand figure at 1 mA on tt, from the kit's V_T mismatch and the gm/ID
of each device at its operating point, is 1.22 %, within 8 % of the
300-sample σ (``tests/test_mismatch_hand.py``).

The 1 mA point is set by the PMOS replica: its V_T mismatch (12 mV·um over
the 440 um² replica) times the gm/ID of the output PMOS in weak inversion.
The 30 mA point on ss is set by the offset of the VDS-matching amplifier.

Unloaded stability
------------------

The project's rows ``unloaded_phase_margin`` (at least 45°) and
``unloaded_overshoot`` (at most 25 %) are not met at 50 pF without the
100 Ω load. The figures are 34° and 37 % at ff. At 0 pF both rows are met
at every corner. The best figure reached was 49.5° (attempt 2 below), at a
cost that breaks a locked row.

Without the load the output stage has a large gain, so the Miller
capacitors act in full and the crossover is β·Gm/Cc, about 2.3 times the
loaded crossover. The loaded bandwidth row on ss fixes Gm/Cc, and Gm is
1.45 times higher on ff than on ss, so the unloaded crossover on ff reaches
20 MHz. The output pole, gm2·Cc / (C1·CL + Cc(C1 + CL)), lies near it
unless gm2 is about 25 mS, which needs about 1 mA of quiescent current.
That current leaves 0.7 mA in the NMOS at the 1 mA load point and breaks
the light-load sense budget.

Four attempts were recorded. Each was measured on the schematic at that
attempt's sizes, with a Tian loop-probe deck of the same construction as
``benches/loop_unloaded.sp`` and with the ``closed_loop`` and ``sense``
conditions of the specification. Those working decks were not kept, so the
figures below cannot be rerun as they stand.

1. Miller capacitors raised from 2 x 0.8 pF to 2 x 3.4 pF, with the
   common-mode resistors raised to keep the bandwidth: the unloaded margin
   at ff rose from 24° to 43°, and the loaded bandwidth on ss fell to
   11.3 MHz.
2. Quiescent current raised from 0.4 mA to 1.2 mA: the unloaded margin at
   ff reached 49.5° with 11.9 MHz on ss, but the NMOS carried 0.67 mA at
   the 1 mA load point and the sense ratio σ at 1 mA grew from 1.2 % to
   2.5 %, so ``ratio_error_mismatch`` missed (mean ± 3σ of -8.2 % to
   +6.8 % at tt).
3. Nulling resistors from 0.7 kΩ to 10 kΩ: the margin fell, to -4° at
   10 kΩ, because the resistor and the gate capacitance add a pole near the
   crossover.
4. With the sense loop damped (2.5 kΩ), nulling resistors of 2.3 kΩ and
   Miller capacitors of 2 x 4.6 pF: the unloaded margin at ff rose to 48°,
   but the loaded margin rose to 95° on ss, where the closed-loop bandwidth
   sinks to the crossover, and the bandwidth fell to 8.7 MHz on ss.

The rows stay on the pending list with these figures. A compensation that
does not rest on the Miller capacitors alone (for example indirect
compensation through a cascode of the OTA) is the next step, and it is an
architecture change that needs its own review.

Other figures
-------------

The slew rate is 37 V/us at tt against the 50 V/us stretch target, because
the OTA's mirror current charges about 8 pF of gate and Miller capacitance
at each output gate. THD is -61.5 dB at tt against -40 dB. Both are stretch
rows.

The kit's sf corner has the fast NMOS and the slow PMOS (an NMOS at
1 uA/um needs 0.717 V on sf and 0.939 V on fs, at L = 0.5 um), which is the
reverse of the names in the kit's own comment. The corners keep the kit's
names.
