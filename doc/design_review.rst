Design review
=============

The linear amplifier (``linear_amp``) is the linear half of a hybrid
envelope-tracking supply modulator, after the linear amplifier and current
sensing unit of "Optimized Envelope Tracking Operation of Doherty Power
Amplifier for High Efficiency Over an Extended Dynamic Range" (Sections III-B-1
and III-B-2). A class-AB OTA with local common-mode feedback drives a
common-source output stage in a loop with a gain of 3 V/V, so a 0 to 1 V DAC
signal at ``VIN`` gives 0 to 3 V at ``VOUT`` into 100 Ω ∥ 50 pF. A 1:N sense
mirror copies the output current into a resistor at ``ISNS``. The plan of the
linear amplifier was reviewed before any design work by reviewers who had only
the requirements and the plan. The plan was then fixed, and each finding is
kept here with the test or run that covers it. The numbers come from the
design review of the architecture (Serious findings and Minor findings). If you
change the architecture, the change gets the same review and its findings are
added to these tables.

Findings
--------

R1 to R10 are the serious findings and M1 to M7 the minor ones. The status
column says whether the covering test or run has been run.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 22 13

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - R1
     - Into 100 Ω ∥ 50 pF the output stage gain is only 2 to 7 (1.9 at the
       ends of the range on ss), so a 2 pF Miller capacitor is barely
       multiplied and the 3 to 4 pF at the output gates loads the OTA. With
       Gm = 0.75 mS a two-node model gave 12.3 MHz at tt, 9.3 to 9.5 MHz on ss
       at VIN = 0.5 V and 5.4 to 6.2 MHz at the range ends on ss, with 80 to
       88° of phase margin.
     - serious
     - The loop is sized at ss at every VIN with
       ω\ :sub:`c` = β·Gm / [Cc(1 + G2/gm2) + C1·G2/gm2], which gives Gm near
       1.2 mS and Cc near 1.2 pF. Bandwidth is judged at VIN = 0.1, 0.5 and
       0.9 V in the locked row.
     - ``closed_loop`` bench at every corner, schematic and extracted, in
       ``signoff run signoff/linear_amp.toml``, with one point compared with
       the two-node hand model.
     - run: ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e, worst 12.8 MHz on ss; the sizing's hand model gives
       9.4 MHz of loaded crossover on ss at VIN = 0.5 V against 8.1 MHz from the
       ``loop`` bench (``tests/test_sizing_predictions.py``)
   * - R2
     - With the input pair in moderate or strong inversion, halving the tail
       leaves 0.58 to 0.71 of gm. A design with 17 MHz at tt then still meets
       the bandwidth row with the fault planted.
     - serious
     - The input pair runs in weak inversion (gm/ID of at least 20), so gm
       and bandwidth scale with the tail current. Bandwidth gets no upper
       bound, because a design is not weakened to catch a fault.
     - Locked ``ota_tail_halved`` fault at every corner in
       ``signoff run signoff/linear_amp.toml``. The sizing study records
       bandwidth with the tail halved, and a fault that is not caught is
       listed as a miss.
     - run: the input pair sits at gm/ID = 16, not 20, because 20 needs a
       1 mm device, but the OTA's Gm is gm_in · gm_load · R_cm and follows
       the tail faster than gm_in alone. In ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e the fault is caught at every
       corner, with 3.8 to 6.8 MHz against 10 MHz
   * - R3
     - At VIN = 0.5 V with 15 mA into 100 Ω and a switcher pushing 20 mA into
       ``VOUT``, the stage sinks 5 mA. The pass NMOS turns off and ``ISNS``
       reads 0 V, so the next release's comparator would not reach its lower
       trip point.
     - serious
     - No fix in this release. The ratio row covers sourcing from 1 to 30 mA
       only, and reading sinking current with 5 % accuracy at 1 mA needs
       either a standing bias that is large against 1 mA or folding mirrors
       that fail at one end of the 0.1 to 3.0 V range. That trade is studied
       in the next release with the comparator. The datasheet states that
       ``ISNS`` reads sourcing current only.
     - The next release's ``sense`` bench from −10 to +30 mA.
     - not run yet: belongs to the next release. The 2.5 kΩ resistor from
       the replica drains to ``VOUT`` does not hold them near ``VOUT`` while
       the output sinks (C2), and the sense path recovers when the output
       sources again
   * - R4
     - The build wrote ``netlist/`` and ``lef/`` in place, so the check of
       committed views compared each file with itself. A stale committed LEF
       would be overwritten in the CI clone and pass.
     - serious
     - The build writes only under ``build/``, ``make views`` copies into
       ``netlist/`` and ``lef/``, and ``[[rebuilt]]`` compares each committed
       file with the one just built.
     - ``[[rebuilt]]`` entries for ``netlist/*.spice`` and ``lef/*.lef`` in
       ``signoff/primitives.toml``, checked in every ``signoff run``. The
       block's views fall under the same entries once they are written.
     - runs in CI from the library-core issue
   * - R5
     - CI judged ``signoff`` by the words ``SIGNOFF FAIL`` and
       ``SIGNOFF ERROR`` alone. A missing tool (exit 127), a killed run
       (exit 137), a traceback or a pipe without pipefail would pass.
     - serious
     - ``.ci/run`` runs under ``set -euo pipefail``, stops at once when
       ``signoff``, Magic, netgen, ngspice, KLayout or OpenVAF is missing, and
       fails on any non-zero exit.
     - Unit test ``tests/test_ci_tools.py`` runs the CI tool check with a
       PATH lacking ``signoff`` and expects a non-zero exit before any build.
     - runs in CI from the library-core issue
   * - R6
     - ``signoff`` applies each fault patch to a copy of the project and
       builds there, but a console script from an editable install imports
       the original checkout and an up-to-date target rebuilds nothing. Every
       planted fault would read as not caught.
     - serious
     - The build runs ``PYTHONPATH=. python -m tritile`` from the working
       tree and writes relative to the working folder. ``make`` depends on
       every source under ``tritile/``.
     - Unit test ``tests/test_fault_copy.py`` patches a temporary copy and
       builds there, then finds the change in that copy's netlist. The three
       locked faults run in ``signoff run``.
     - run: ``ota_tail_halved`` is caught in ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e. ``sense_finger_dropped``
       has no layout item to judge yet and moves the ratio by only −2.3 %
       (one finger of 44), inside the ±5 % row, so it stays pending. The own
       fault ``sense_finger_dropped_mismatch`` holds the same patch to the
       mismatch row, which caught it until the standing currents of the
       OTA's cascodes took one reference (-6.21 % at 152d1ea, -4.90 % at
       be2ef5e),
       and it stood in ``signoff/pending``. At c434881 the replica has 18
       fingers of 49 um, and both faults are caught on the schematic
       (``ratio_error/schematic`` -6.50 to -6.70 %, ``ratio_error_mismatch``
       -8.71 % at tt). The guard-ring rule is built (``make guard-check``)
       and catches the own fault ``ring_deleted``, and ``guard_ring_deleted``
       waits for the block layout that it deletes a ring from
   * - R7
     - A 10/0.5 ``nfet_g5v0d10v5`` at 50 uA has 32.8 nV/√Hz of flicker
       noise at 1 MHz (17.5 pA/√Hz at the drain). Two such OTA loads referred
       through Gm = 0.72 mS give 34 nV/√Hz, and the total reaches 35 nV/√Hz
       at tt and 36 at ss against the 30 nV/√Hz row.
     - serious
     - Every NMOS in the signal path has L of at least 2 um and W·L of at
       least 80 um² (a 40/2 device gave 3.8 pA/√Hz at 50 uA). Noise is
       budgeted device by device, and the mirror poles at 100 to 150 MHz
       enter the loop budget.
     - ``noise`` bench at every corner with each device's contribution
       listed, and a unit test that compares one device's noise at one point
       with a fresh ngspice run.
     - run: ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e, worst 16.3 nV/√Hz on ss, with the share of each device
       printed by ``benches/noise_shares.py``. ``tests/test_gmid.py`` compares
       a 40/2 um NMOS at 50 uA with a fresh ``.noise`` run (3.78 pA/√Hz)
   * - R8
     - A row with mismatch samples ran only at tt, so gain, ratio and
       quiescent current were not judged at ss, ff, sf or fs, and the 30 mA
       ratio was not judged on ss, where VDS is 112 to 135 mV. Ten samples
       that must all pass screen only about 1.8σ.
     - serious
     - The locked limits hold each of these rows at every corner without
       samples. A separate mismatch row takes 10 samples judged as
       mean ± 3σ at tt (and at ss for the ratio), and a 300-sample
       characterisation at tt and ss gives the real σ.
     - ``signoff run -v signoff/linear_amp.toml`` lists each row at each
       corner. The σ of the characterisation run is printed in the
       datasheet.
     - run: ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e lists every row at every corner (``-v``). The 300-sample σ
       is in ``doc/linear_amp_mismatch.csv``, written by
       ``python3 -m tritile.characterize``; the datasheet is not written yet
   * - R9
     - The sense budget left out the NMOS replica, the class-AB current and
       the VDS-amplifier offset. At 1 mA, with I_N near 0.3 mA, a 40 um² NMOS
       replica adds 0.85 % and brings 3σ to about 5.7 %. At 30 mA on ss each
       mV of VDS offset costs 0.7 to 0.85 %.
     - serious
     - Term-by-term budget at 1 mA and 30 mA, NMOS replica of at least
       200 um², class-AB minimum current under 0.2 mA at light load,
       VDS-amplifier offset σ of at most 1.5 mV and the replica strap scaled
       to 1/N.
     - 300-sample ``sense`` runs at tt and ss. A deliberate test-bug patch
       that adds 3 mV at the VDS amplifier's input must move the 30 mA ratio
       on ss by 2.1 to 2.6 %. The arrays' own share is judged by the
       ``replica`` bench of ``signoff/primitives.toml``, at every corner and
       over 10 mismatch samples.
     - run: 300 samples at tt and ss in ``doc/linear_amp_mismatch.csv``,
       with the 1 mA σ at tt within 6 % of the hand figure
       (``tests/test_mismatch_hand.py``). The 3 mV patch
       (``tests/cases/vds_offset_3mv.patch``) moves the 30 mA ratio on ss by
       2.04 %, under the 2.1 % bound, because the PMOS at 129 mV is not in
       deep triode (the replica's gds/ID gives 2.13 % against 2.32 % from
       1/VSD). It moved 1.92 % before the compensation changed and 2.11 %
       with the first cascode bias of the change (commit 35971c7). The case
       stays in ``tests/test_vds_offset.py`` as a listed miss
   * - R10
     - At 30 mA on ss the output has 165 mV to reach 2.97 V from 3.135 V.
       A 2.5 mm PMOS channel needs 112 to 133 mV, the contacts drop about
       9.5 mV and the strap drop was expected to be comparable to VDS, so
       ``VOUT`` would miss by 60 mV or more.
     - serious
     - The output PMOS is sized for a 100 mV channel drop with its gate at
       0.6 V (about 3.3 mm). The ``VDD`` pin to ``VOUT`` pin resistance is
       held within 0.7 Ω. Current density is limited to 0.5 mA/um on metal 1
       and 2 and 1.0 mA/um on metal 3 and 4, a rule of the project's own
       because the PDK here gives none.
     - The project's ``swing`` row on ss on the RC-extracted netlist, and the
       extracted pin-to-pin resistance compared with the hand figure. The
       tiler refuses a stripe over the current-density rule, and unit test
       ``tests/test_current_density.py`` compares strap heights with a hand
       calculation.
     - run: swing of 3.002 V on ss and 3.001 V at fs in ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e, on the schematic. The
       RC-extracted swing and the pin-to-pin resistance wait for the block
       layout
   * - M1
     - If the sense bench ties ``VFB`` on the amplifier side of the ``VOUT``
       meter, the divider current biases the ratio by +0.67 %.
     - minor
     - The ``sense`` bench ties ``VFB`` on the load side of the meter.
     - ``sense`` bench at every corner in
       ``signoff run signoff/linear_amp.toml``.
     - run: ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e
   * - M2
     - ``load_ma`` was not judged, so the 30 mA point could be measured at a
       lower current and still pass.
     - minor
     - The swing row judges the full-scale point, and ``sense.load_ma`` is
       printed at every ratio point.
     - The project's ``swing`` row in ``signoff/linear_amp.toml``.
     - run: ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e
   * - M3
     - The quiescent row was written for 3.3 V, but the benches take VDD
       from the corner (3.135 V on ss, 3.465 V on ff).
     - minor
     - The locked row sets ``at = {vdd = 3.3}``.
     - ``supply`` bench at every corner in
       ``signoff run signoff/linear_amp.toml``.
     - run: ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e
   * - M4
     - A 0.5 um NMOS has an Early voltage of about 4 V, so an OTA of short
       devices has too little gain at VIN = 0.9 V on ss.
     - minor
     - OTA devices are long (as for R7) and the OTA gain is at least 70 dB.
     - Gain row of the ``closed_loop`` bench at VIN = 0.9 V on ss, and the
       OTA gain recorded by the sizing study.
     - run: gain of 2.9990 V/V at VIN = 0.9 V on ss in ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e. The loop gain
       of 65 dB at 1 kHz (about 74 dB from the OTA and output stage
       together) was read at commit 8a681bc, before the compensation
       changed, and was not read again; the OTA alone is not measured
   * - M5
     - A 1:5 replica of a 0.4 mm NMOS is 1.6 fingers of 50 um.
     - minor
     - The tiler refuses a ratio that cannot be drawn in whole fingers.
     - Unit test ``tests/test_refusals.py``.
     - runs in CI from the library-core issue
   * - M6
     - The CI time table left only an 8 % margin against 60 minutes on
       2 cores.
     - minor
     - CI time is measured on a clean clone with 2 cores (``taskset -c 0,1``)
       and must stay under 60 minutes there.
     - CI run time on this machine.
     - measured at the commits listed in the README's CI table, not at
       every landing
   * - M7
     - At VIN = 1.0 V on ss the loop gain falls to about 23 and the gain
       error to about 4 %.
     - minor
     - The gain row stops at 0.9 V, and the swing row judges the 1.0 V point.
     - ``closed_loop`` gain at VIN = 0.1, 0.5 and 0.9 V and the project's
       ``swing`` row at every corner.
     - run: ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e

Second review
-------------

A second review of the plan raised the three cases below. They came from
reading the plan and the specification, and nothing was simulated. Each is
kept as a row of the project's own in ``signoff/linear_amp.toml`` and on
the pending list until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - ID
     - Case
     - Severity
     - Planned fix
     - Covering run
     - Status
   * - S1
     - The quiescent row removes the load but is DC only, and every AC and
       transient row keeps the 100 Ω. Unloaded, G2/gm2 is near zero and the
       crossover moves toward 53 MHz, where the 100 and 150 MHz mirror poles
       take 47° of margin. With the 50 pF still present (power amplifier
       biased off) the output pole falls to about 10 MHz at gm2 = 14 mS,
       which leaves about 4° at a 22 MHz crossover.
     - serious
     - Binding rows of the project's own hold the loop probe and a small
       step with the 100 Ω removed, at 0 and 50 pF, at every corner. The
       compensation is sized for these rows.
     - ``loop`` probe and small-step transient without the 100 Ω, at 0 and
       50 pF, at every corner in ``signoff run signoff/linear_amp.toml``.
     - run and met on the schematic: ``signoff run signoff/linear_amp.toml``
       at commit be2ef5e gives 51.6° and 14.6 % at ff with 50 pF, the worst
       of every corner. With Miller compensation (commit 2556a16) the rows
       gave 35° and 36 %, and the change to indirect compensation is in
       ``doc/linear_amp_design.rst`` (Compensation) and below (Review of the
       indirect compensation)
   * - S2
     - The sense loop runs from the VDS amplifier output through the pass
       gate and the replica drains back to the amplifier input, all inside
       the block. The testbenches reach the block only by its seven pins,
       ``VFB`` opens only the main loop and a probe at ``ISNS_RTN`` has
       ground on one side, so the ``sense_loop`` row cannot be measured on
       the extracted netlist. The locked ratio row is DC only, so a sense
       loop that oscillates at VOUT = 3.0 V after layout still passes.
     - serious
     - The VDS amplifier output and the pass gate are brought out as two
       pins joined outside the block, and the loop probe opens the sense
       loop there, on the extracted netlist as on the schematic.
     - ``sense_loop`` bench with the probe between the two pins at
       VOUT = 0.1, 1.0 and 3.0 V on the extracted netlist.
     - run on the schematic: 81.8° at ff in ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e. The extracted netlist
       waits for the block layout
   * - S3
     - The start-up bench ramps VDD in 10 us (0.33 V/us), so 1 pF of
       coupling into a bias gate injects 0.33 uA and can start the
       constant-gm reference even when its start-up branch is too weak at one
       corner. On a 10 ms ramp the same coupling gives 0.33 nA, comparable
       with leakage, and the reference can stay at zero current with ``VOUT``
       dead. The DC and AC benches miss this because the operating point may
       settle on the live solution.
     - serious
     - A 10 ms supply ramp in the start-up bench at every corner, and a
       transient that starts from full VDD with the bias nodes held at the
       zero-current state.
     - ``startup`` bench with the 10 ms ramp and the transient from full
       VDD, at every corner in ``signoff run signoff/linear_amp.toml``.
     - run: settled at once after the 10 ms ramp and within 0.13 us from the
       zero-current state, at every corner, in ``signoff run signoff/linear_amp.toml`` on the schematic at commit be2ef5e

Review of the changes
---------------------

The sizing changed the plan in six places: the OTA drives both output gates
push-pull, a resistor ties the replica drains to ``VOUT``, the sense loop's
Miller capacitor runs from the pass gate to the replica drains, the output
stage idles at 0.3 mA, the input pair runs at gm/ID = 16, and the
VDS-matching amplifier is a folded cascode with complementary inputs. The
changes got the same review as the plan, with only the requirements, the
plan and the changes (``doc/linear_amp_design.rst`` and the schematic) at
hand and with cases worked in ngspice at the corners. Those are the
documents that the review's record names. Which benches it ran beyond the
cases in the table below is not recorded. Nothing was found in
the push-pull drive, the quiescent current, the input pair or the folded
cascode.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - C1
     - With 20 kΩ from the replica drains to ``VOUT``, VIN = 0.5 V, 50 pF
       and no 100 Ω, a current of 80 to 98 uA pushed into ``VOUT`` (a
       switcher carrying the load) leaves 0.5 to 5 uA in the pass device.
       The sense loop then had -47° of phase margin at tt and -87° on ss,
       and a 5 mV kick started a limit cycle at 2.6 MHz. The nulling
       resistor (2.7 kΩ) is under 1/gm of the pass device (7 kΩ at 5 uA),
       so the Miller zero stays in the right half plane.
     - serious
     - The resistor is now 2.5 kΩ, so the pass stage's gain stays near 1
       at a few microamperes. Raising the nulling resistor to 27 kΩ instead
       cut the margin at the 1.0 V point to 40° on ss.
     - Row ``sense_loop_light`` (at least 45°, bench
       ``benches/sense_loop_light.sp``, 15 to 100 uA out of ``VOUT``):
       57° at fs, 62° on ss in ``signoff sim`` on the schematic.
   * - C2
     - When the output sinks 9.9 mA, the replica drains sit at 18 mV with
       ``VOUT`` at 1.5 V, against the design document's claim that the
       resistor holds them near ``VOUT``. The sense current was back within
       5 % in 40 to 50 ns after the sinking ended.
     - minor
     - The claim is corrected. Sinking current is read in the next release
       (R3).
     - None in this release.
   * - C3
     - On a 0.1 to 0.9 V step the replica drains trail ``VOUT`` by up to
       1.05 V, and the sense current is 34 % low for up to 333 ns after the
       edge, while ``VOUT`` settles in 99 ns. The 3.9 pF Miller capacitor
       on the replica drains is slewed by the amplifier's small current.
     - minor
     - None yet. No row covers the sense settling time, and the next
       release's comparator defines what it needs.
     - None in this release; listed in ``signoff/pending``.

Review of the indirect compensation
-----------------------------------

The compensation changed from Miller capacitors at the output gates to
capacitors at the sources of cascodes in the OTA's outputs, with a
standing current through each cascode and the floating class-AB pair
(``doc/linear_amp_design.rst``, Compensation). The change was reviewed
before the full sign-off run by a reviewer who had no part in it and had
the requirements, the limits, the design document, the diff of the block
and sizing code, and the built schematic. The reviewer ran every bench at
all five corners on the schematic of commit 53a2e8d, and decks of its own
for device margins, offsets, sinking and 100-point-per-decade loop sweeps.
Nothing serious was found.

The reviewer's own decks ran ngspice without ``set ngbehavior=hsa``, which
``signoff`` sets for the kit. Without it the ff and ss corners give other
figures (50.1° against 52.9° for the same unloaded loop deck at ff), while
tt, sf and fs agree. Each finding below was therefore measured again with
that setting, and the figures given are those. The cases worked without a
fault were the headroom of every new device from VIN = 0.03 to 1.0 V at
every corner, start-up from the zero-current state and on both ramps, the
large step at ss and ff, the sense loop at light load, full load on ss,
resistive loads from 300 Ω to 100 kΩ at ff, and the quiescent current. The
bench figures of these cases are in the run of the design document's
Results section.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - D1
     - ``ota_mo_n`` ran with almost no drain headroom under the NMOS
       cascode. At fs it was in triode at every VIN (VDS − VDSAT of
       −15 mV) and its gm/gds was 3.3, against over 1000 for its partner
       ``ota_mo_p``, which put 1.6 mV of offset at the input.
     - minor
     - Fixed. The NMOS cascode's bias diode is 2/2 um instead of 4/2 um,
       which holds ``ota_kn`` at least 102 mV over the mirror's saturation
       voltage at every corner.
     - Operating points at every corner on the schematic, and the
       ``closed_loop`` rows at every corner in the run of the design
       document's Results section.
   * - D2
     - The two standing currents came from different references (``bias_n``
       and ``bias_p``) and did not match over the corners, by 3.0 uA at ff
       and −3.0 uA at fs. The difference flows into the output gates and
       is corrected by an input offset: 1.3 mV at ff and −1.6 mV at fs,
       against −0.1 to 0.4 mV at ff, fs and tt before the change.
     - minor
     - Fixed. Both standing currents now mirror one reference current
       through wide-swing diodes whose drains sit where the cascodes'
       sources do. The difference is under 0.7 uA at every corner and the
       input offset is 0.6 to 1.2 mV, from the NMOS mirrors' drain
       voltages (``ota_kn`` sits near 0.3 V and ``ota_fold`` near 2.1 V at
       tt). No row judges the DC error, because the gain row is
       small-signal.
     - Operating points at VIN = 0.03 and 0.5 V at every corner on the
       schematic; not in CI.
   * - D3
     - The slew rate fell from 37 to 14.7 V/us at tt, and THD from
       -61.5 to -50.9 dB at tt and to -42.8 dB at fs.
     - serious (first graded minor)
     - Graded again as serious, because the block exists to follow an
       envelope: a 5 MHz OFDM envelope needs about 19 V/us at ``VOUT``, and
       about 42 V/us in the Doherty shaping. D1 mended it only to 17.9 V/us
       at tt. Fixed by the slew enhancement and the cascodes' bias diodes
       (Review of the slew enhancement, below): at least 55.7 V/us on both
       edges at every corner, and -63.1 dB of THD at tt.
     - Row ``slew_every_corner`` (``step`` bench at every corner) and rows
       ``envelope_plain`` and ``envelope_doherty`` in ``signoff run
       signoff/linear_amp.toml``.
   * - D4
     - The loop benches sweep 20 points a decade, and at 100 points the
       reviewer read 50.1° instead of 52.9° for the unloaded margin at ff.
     - minor
     - Not reproduced. The difference came from the compatibility mode
       above. The bench at 100 points a decade under ``signoff`` gives
       52.93° against 52.90° at 20 points on the same netlist.
     - ``signoff sim signoff/linear_amp.toml loop_unloaded --schematic
       --corner ff`` with the sweep edited to 100 points, once; not kept.
   * - D5
     - The sizing's noise budget left out the bias reference, which the
       standing-current sources now carry into the output gates: 13.7
       nV/√Hz simulated at tt against 11.3 predicted, with ``b_n1`` the
       largest share.
     - minor
     - The budget now holds the standing-current sources, and the design
       document names the reference's share. The row keeps a wide margin.
     - ``noise`` at every corner in ``signoff run
       signoff/linear_amp.toml``, and ``test_noise_at_tt``.
   * - D6
     - Without the load at ss, 26 and 28 mA pushed into ``VOUT`` at
       VIN = 0.5 V were read to move it by 2.7 and 8 %.
     - minor
     - Not reproduced with the kit's compatibility mode: 1.5054 V at
       26 mA and 1.5073 V at 28 mA, against 1.5051 and 1.5061 V before
       the change. The sinking range is not a row of this release, and the
       sense path reads sourcing current only (R3).
     - Operating points on the schematic at ss; not in CI.

Review of the slew enhancement
------------------------------

The slew enhancement, the cascodes' new bias diodes and the resized
compensation (``doc/linear_amp_design.rst``, Slew rate) were reviewed at
commit b83db93, before the full sign-off run, by a reviewer who had no part
in the change. It had the requirements, the limits, the design document,
the diff of the block and sizing code and the built schematic, and ran
every deck through ``signoff sim`` on the schematic, so the kit's models
and options were those of the sign-off. The cases worked without a fault
were the headroom of every new device at rest (VIN = 0.03, 0.5 and 1.0 V)
and on full-scale edges at every corner, the enhancement's rest current
and turn-on error at every corner and over 10 mismatch samples, start-up
from the zero-current state, on both ramps and from eight held states of
the bias, enhancement and gate nodes, full-scale steps into the load and
without it, steps into the triode region (0.9 to 1.0 V), the sense loop at
light load, the noise shares and the planted tail fault on an edited
netlist. Nothing stuck or latched. No layout exists, so nothing was run
after extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - E1
     - A 20 mV step down at 50 pF without the 100 Ω load overshot by
       26.3 % at tt, 29.8 % at ff and 28.2 % at sf, against the 25 % row,
       while the ``step_unloaded`` bench stepped up only (20.6 to 21.5 %).
       The resized loop and the bias diodes caused it, with the
       enhancement disconnected it was the same within 0.2 %. Before the
       change the falling step gave 9.8 to 19.7 %.
     - serious
     - Fixed. ``step_unloaded`` steps up and back down and both edges are
       judged. The cascodes' bias diodes are 1/2 and 2/2 um, and the
       capacitors are the smallest whose hand margin reaches 46.5°
       (58 um). The worst edge is now 21.9 % at ff.
     - Row ``unloaded_overshoot`` at every corner in ``signoff run
       signoff/linear_amp.toml`` at c75b13b.
   * - E2
     - ``envelope_doherty`` gave -35.4 dB on ss against -40 dB.
     - serious
     - None found. The row is in ``signoff/pending`` with four attempts
       (``doc/linear_amp_design.rst``, Envelope tracking). With the fix of
       E1 it holds at ff only (-34.3 dB on ss). With the enhancement
       disconnected it gave -32.2 dB on ss, so the enhancement helps.
     - Row ``envelope_doherty`` at every corner.
   * - E3
     - With 1/4 and 2/4 um bias diodes ``ota_kn`` sat 0.61 to 0.83 V above
       ground and ``ota_kp`` 0.70 to 1.01 V under ``VDD``, not 0.55 V as
       the change claimed. On ss ``ota_cas_n`` was 67 to 124 mV into
       triode at rest and ``ota_cas_p`` 289 mV at VIN = 0.03 V, which cut
       the gain at VIN = 0.1 V on ss from 2.998 to 2.994.
     - minor
     - Fixed with E1. At c75b13b every cascode, mirror and current source
       on those nodes is saturated at rest at every corner and VIN, the
       least margin being 89 mV (``ota_cas_p`` on ss at VIN = 0.03 V).
     - The reviewer's ``rest`` deck on the netlist of c75b13b, at every
       corner; not in CI.
   * - E4
     - A 0.3 V step down at 50 pF without the load rang at about 17 MHz
       and undershot by 14 to 23 %, against 3 to 4 % before the change
       and 11 % with the enhancement disconnected. ``se_rise`` stayed under
       0.2 uA, so the two outputs did not fight.
     - minor
     - No row covers medium unloaded steps. At c75b13b the undershoot is
       10.6 to 18.5 %, with a decaying ring.
     - The reviewer's ``fall_mid`` deck at every corner on the netlist of
       c75b13b; not in CI.
   * - E5
     - The design document gave 6 fingers for ``se_rise`` where the
       netlist had 5, the sizing said the sinks take 80 % of the tail
       where they take 0.6, and turn-on and rest-current figures did not
       match the runs (73 to 114 mV at nominal, 57 to 130 mV over
       mismatch, up to 5.7 nA at rest).
     - minor
     - Fixed in the documents and the sizing's docstring, with the
       figures of c75b13b.
     - Reading of ``doc/linear_amp_design.rst`` and
       ``tritile/sizing/linear_amp.py`` against the netlist.

Review of the output-stage margin change
----------------------------------------

The output PMOS grew to 72 main and 18 replica fingers of 98/0.5 um, the
floating class-AB pair gives its PMOS 0.85 of its current at rest, the
output stage idles at 0.4 mA, and the slew enhancement, compensation
capacitors and common-mode resistors were resized with it
(``tritile/sizing/linear_amp_sizing.txt``, lines ``output lever, ...``).
The change was reviewed at commit 541e723, before the full sign-off run,
with the requirements, the limits, the project's rows, the design document,
the diff of the block and sizing code against 7f848eb, the sizing record and
the built schematic at hand. Every deck ran through ``signoff sim
--schematic`` from a scratch configuration, one ngspice thread a run. The
project's ``startup``, ``step``, ``loop_unloaded``, ``step_unloaded``,
``sense_loop_light``, ``sense`` and ``noise`` benches ran as they are, and
the review's own decks (``rv_headroom`` for operating points, ``rv_step``
for edges with time in triode, ``rv_top`` for the 3.0 V top and ``rv_sink``
for sinking current) stay outside the project. The netlist of 7f848eb and a
copy of the new netlist with the stacks that ``class_ab`` gives for an even
share
(``ab_sp2`` 9/0.5 um, ``ab_sn2`` 4.5/0.5 um) ran through the same decks, so
each figure below can be set against the design before the change and
against the share alone.

These cases were worked without a fault:

- start-up on the ``startup`` bench at every corner (0.12 to 0.13 us from the
  zero-current state, 5.0 to 8.0 us on the 10 us ramp);
- full-scale steps (0.1 to 0.9 V and back) at ss and ff, with 60.0 V/us of
  slew at least, 0.45 % overshoot rising and 3.8 % falling at ff (2.7 %
  before), and no device in triode for more than 24 ns after an edge;
- 0.9 to 1.0 V and back on ss and ff, where ``VOUT`` leaves the 3.0 V top
  and settles within 1 % in 67 ns on ss (79 ns before);
- ``sense_loop_light`` at every corner (59.5° at fs at least);
- operating points on ss at rest, at 1, 3 and 30 mA of sourcing load, and
  while sinking up to 3 mA without the load. As expected, the output PMOS is
  in triode at 30 mA and the output NMOS at 1 mA (``VOUT`` at 0.10 V), and
  every other changed device is saturated.

The ``envelope`` bench, extraction and other seeds were not run.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - G1
     - The unloaded loop at ff, 50 pF and VIN = 0.9 V has 46.99° of phase
       margin on the schematic against the 45° row (48.0° at 0.5 V), down
       from 51.45° at 7f848eb, with 3.9 to 4.7° lost at every corner. The
       change reserves 3.38° for the gate RC of the 98 um fingers, which is
       more than the 2.0° left, so the row is expected to fail after
       extraction. The sizing's hand margin (56.97° at ff, 53.6° after the
       reserve) sits 10° above the bench, so the reserve was taken from a
       figure that the bench does not reach. The unloaded overshoot at ff
       is 23.56 % against 25 % (22.03 % before).
     - serious
     - Open. The hand margin must be calibrated to ``loop_unloaded`` (10°
       at ff both before and after the change) before a lever is chosen,
       and the layout reserve must then hold on the simulated figure.
     - Rows ``unloaded_phase_margin`` and ``unloaded_overshoot`` at every
       corner, on the extracted netlist once the layout exists.
   * - G2
     - The sense ratio over 10 mismatch samples at ff reads 4.69 % (mean
       ± 3 sigma at the worst point, 1 mA) against the 5 % row, so 0.31 %
       is left on the row that the change was made for. The simulated sigma at 1 mA is
       1.55 % against the record's hand sigma of 1.04 %, so the hand model
       that chose the replica area is 1.5 times optimistic. At the 1 mA
       point on the same seeds the new netlist reads 4.71 %, the even share
       5.01 % and the netlist of 7f848eb 5.62 %.
     - serious
     - Open. The replica area and share must be sized against the
       simulated sigma, with the 1.5 factor of this run, to leave margin
       that a second draw of 10 samples does not take away.
     - Row ``ratio_error_mismatch_ff``, ``signoff sim`` of the ``sense``
       bench at ff with 10 samples.
   * - G3
     - The 0.85 share leaves 207 to 246 uA in the output NMOS at 1 mA of
       sourcing load, against the 0.087 mA in the sizing record. The even
       share leaves 254 to 307 uA (0.239 mA in the record) and 7f848eb 178
       to 214 uA, so the PMOS carries 1.20 to 1.24 times the load at 1 mA
       instead of the 1.09 that the hand sigma assumes. At 1 mA into 100 Ω
       ``VOUT`` sits at 0.10 V, where the NMOS is in triode (VDS 0.102 V,
       VDSAT 0.160 V on ss), and the floating PMOS carries 78 to 89 uA in
       moderate inversion, so the weak-inversion translinear formula does
       not hold. At 3 mA the NMOS keeps 162 to 180 uA.
     - minor
     - The share still helps (47 to 61 uA less in the NMOS and 0.3 % less
       on the mismatch row), so it stays. The record's line and ``light_nmos_a``
       must use the 1 mA operating point instead of the weak-inversion
       formula.
     - The reviewer's ``rv_headroom`` deck at every corner on three
       netlists; not in CI.
   * - G4
     - ``ota_cas_p`` has 24 mV of VDS over VDSAT on ss at rest without the
       load (VDS 0.230 V, VDSAT 0.206 V), 49 mV at 1 mA and 1 mV while
       sinking 3 mA, against 50 and 95 mV at 7f848eb. The 98 um PMOS needs
       only 0.82 V of VSG at its quiescent current on ss, so ``gp`` sits
       closer to ``ota_kp``. It stays saturated in every case run, and the
       least margin of 89 mV recorded under E3 no longer holds.
     - minor
     - None. No row fails, and the falling edge on ss spends no time with
       the cascode in triode. A headroom check of every cascode at rest
       would catch further loss.
     - The reviewer's ``rv_headroom`` and ``rv_sink`` decks on ss and ff;
       not in CI.
   * - G5
     - The ``noise`` bench gives 12.90 nV/√Hz at tt and 14.82 nV/√Hz on ss
       against the record's budget of 11.69 and 13.12. The standing-current
       group (``ota_refp_sink`` 5.46, ``ota_stand_n`` 1.94, ``ota_refp_d``
       1.92 nV/√Hz at tt) adds to 6.2 nV/√Hz against 2.28 in the budget.
       The noise that rejected the standing-current lever (13.3 against
       13.1 nV/√Hz on ss) comes from that budget.
     - minor
     - The row keeps a wide margin (14.8 against 30 nV/√Hz). The budget
       must take the reference's share from the bench, as D5 asked.
     - Row ``noise`` at every corner, and ``test_noise_at_tt``.

After the review the output NMOS changed from 40 + 10 fingers of 10/2 um
to 80 + 20 fingers of 5/1 um, the quiescent current from 0.4 to 0.35 mA,
the unloaded budget from 53.5 to 56° of hand margin and the capacitors from
59 to 56 um (commit 50a91d9). That change answers G1 and was not reviewed
again. It halves the NMOS replica to 100 um², under the 200 um² that R9's
fix asked for. R9 set that area when the class-AB current at 1 mA was
0.3 mA and the replica's term 0.85 %, and the term is now 0.15 % by hand
at ff, against 1.02 % for the PMOS replica. Each finding's standing at
50a91d9:

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - ID
     - Standing at 50a91d9
   * - G1
     - Fixed. The budget is now the row's 45° plus the 11° by which the hand
       margin reads above the bench, with the layout reserve on top. The
       L = 1 um NMOS has half the gate area and runs nearer weak inversion,
       so ``loop_unloaded`` gives 49.2° at ff (4.2° over the row, against
       the 3.4° reserve) and ``step_unloaded`` 16.0 % of overshoot, in
       ``signoff run signoff/linear_amp.toml`` at that commit.
   * - G2
     - Not fixed. The fixed ff draw reads 4.71 %, and 300 samples give
       3.70 % at ff as mean + 3σ (σ 1.19 %), so the true margin is 1.3 %
       and the draw is an unlucky one. No lever that was run lowers σ at ff
       without costing the top of the envelope or the noise (the design
       document's Margin revision lists them). The hand σ still reads 12 %
       low, which the record's class-AB line and the design document state.
   * - G3
     - Kept as found. The record gives both splits, and the design document
       states that the weak-inversion law reads the NMOS current low and
       that the bench gave about 0.2 mA.
   * - G4
     - Not re-run on 50a91d9. No row fails.
   * - G5
     - Kept as found. The design document gives the bench's share of the
       standing sources' reference (6.8 nV/√Hz on ss) beside the budget.

Findings of the margin review
-----------------------------

The review of the plan's revision for margin before layout (the plan's
own findings M1 to M5, numbered apart from M1 to M7 above) led to the
output-stage change reviewed in the section before. Each finding and the
test or run that now covers it:

.. list-table::
   :header-rows: 1
   :widths: 22 34 10 34

   * - finding
     - disposition
     - severity
     - covering test or run
   * - M1. Half again the PMOS gate capacitance does not reach a 3σ of
       3.5 % at 1 mA at ff, because σ falls only as about area^-0.35 at a
       fixed current.
     - The replica's gate area doubled (18 fingers of 98/0.5 um, 882 um²).
       The 3.5 % target is met at tt and missed at ff (see the design
       document, Margin revision of the output stage, with the attempts).
     - serious
     - ``make characterize`` at 50a91d9: mean + 3σ at 1 mA of 3.03 % at
       tt, 2.60 % on ss and 3.70 % at ff over 300 samples (σ 0.98, 0.84
       and 1.19 %), against 4.57 % at ff for 7f848eb.
   * - M2. The gate resistance of wider fingers outgrows a 3° layout
       reserve.
     - Every output finger is contacted at both ends (``gate_ends=2``).
       The sizing adds the gate's own RC (79.8 ps a finger, 0.4° at the
       unloaded crossover at ff) and 3° for routing to its budget.
     - serious
     - ``tests/test_butted.py`` holds the wiring bench's 29.07 Ω against
       the 27.1 Ω hand count; ``test_gate_time_constant_of_a_finger`` in
       ``tests/test_sizing_predictions.py`` holds the sizing's 79.8 ps
       against an RC ladder (79.7 ps).
   * - M3. A wider PMOS barely helps the top of the Doherty envelope, where
       the crossover is set by the triode PMOS.
     - The sizing models the crossover at the clipped top from a triode
       operating point (3.68 MHz by hand). The loop probe at VIN = 1.0 V on
       ss gave 2.25 MHz at 50a91d9, against 1.71 MHz at 7f848eb, because
       the gate rises from 1.40 to 1.81 V and the PMOS sits less deep in
       triode. The row still misses (-35.0 dB on ss) and stands in
       ``signoff/pending`` with eight attempts.
     - serious
     - ``test_top_crossover_on_ss`` in ``tests/test_sizing_predictions.py``;
       the ``envelope`` bench at every corner in every ``signoff run``.
   * - M4. A lower class-AB minimum current uses up unloaded margin.
     - Counted as a cost. The quiescent current rose to 0.4 mA, and the
       floating pair's 0.85 share lowers the NMOS current at light sourcing
       load at a fixed quiescent current. The sizing record's lever lines
       give 52.2° of hand margin at 0.3 mA and 56.3° at 0.4 mA with the
       10/2 um NMOS, and the design document gives the bench's 3.55, 3.71
       and 3.89 % at ff for 0.3, 0.35 and 0.4 mA with the 5/1 um NMOS.
     - minor
     - The sizing record (lines ``output lever, ...``) and the
       ``loop_unloaded`` and ``step_unloaded`` rows at every corner.
   * - M5. One dropped NMOS replica finger passes the ratio row.
     - None in the design, which is not weakened to catch it.
     - minor
     - The fault ``nmos_replica_finger_dropped`` of the project's own:
       +0.88 % at 1 mA on tt and +0.97 % at ff at 50a91d9 (one finger of
       20), not caught, listed as a miss in ``signoff/pending``.
