Design review
=============

The LNA matches its input with the common-gate device M1 and senses the same input with the common-source device M2. M3 turns the common-gate output into a current that cancels M1's noise at the summing node, and the cascode M4 carries the sum to the load R2. A self-biased reference sets every current, and the source follower ``lna_buffer`` drives the 50 ohm port.

Each table below holds the findings of one review of this design, of its benches and checks, of a complementary common-source change, or of its bias and buffer. For each finding you find the failing case, its severity, the fix in the design or the reason for none, and the test or run that covers it. The Status column says whether the covering part is built. The rows that the extracted layouts miss are listed in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 1
     - S11 misses -10 dB from about 1.3 GHz, because a common-source device sized for 60 mS puts 1.4 to 1.9 pF of Miller capacitance at IN against a 0.88 pF budget.
     - high
     - A cascode M4 at the summing node, biased below VDD, and M2 sized against an input-capacitance budget from the kit's Cgg and Cgd.
     - ``sparam`` row ``s11``, and the capacitance budget of ``lna/analysis.py`` compared with the input impedance of the ``.ac`` run at 2.4 GHz.
     - built on the schematic. With the 100 fF pad the ``sparam`` bench reads S11 at -10.27 dB at worst, and at typical the analysis's S11 at 2.4 GHz lies 0.12 dB from the bench's in ``tests/test_lna_analysis.py``.
   * - 2
     - The gain is 12 to 14 dB, because the balance rule ignored RB and the budget ignored gds of M1 and M2 and the C2 divider.
     - high
     - Gain written as (gm2·k2 + gm3·Acg)·(R2 ∥ rout) with the kit's gm, gmb and gds, the cascode, R2 of 100 ohm and C2 of 10 pF, with a 16 dB target on the schematic at 2.4 GHz.
     - ``sparam`` row ``gain``, and the hand gain compared with the ``.ac`` run at 1 GHz.
     - built on the schematic. The ``.ac`` gain is at least 14.74 dB at the seven corners and 16.7 dB at typical, and at typical the hand gain lies 0.24 dB above it.
   * - 3
     - The noise figure is read against a source at the deck temperature, so the hot corners read 0.7 to 0.9 dB low and pass falsely. ``temp=16.85`` on the source resistor gives 317 K in ngspice 45.
     - high
     - The source noise is held at 290 K by ``dtemp`` set to 16.85 minus the corner temperature, or F - 1 is scaled by T/290 in the post script. The hand analysis takes device noise at the corner temperature.
     - A pytest case in which a matched 6.02 dB pad reads 6.13 dB at 27 °C and 7.09 dB at 125 °C through the ``noise`` bench.
     - built. ``tests/test_lna_benches.py`` reads the pad at 6.13 and 7.09 dB.
   * - 4
     - Halving the common-source width does not push the noise figure past 4.5 dB at most corners, so the planted fault may go uncaught.
     - high
     - The patch halves the fingers of M2 and leaves its bias replica alone. Its noise figure is computed at every corner beside the nominal one. If no corner crosses 4.5 dB the entry stays, the miss is listed with its figure, and the design is not weakened.
     - ``[[fault]]`` ``halved_cs_width`` with ``fails = "spec:nf"``, and the patched column of the sizing study.
     - built. ``tests/faults/halved_cs_width.patch`` is a ``[[fault]]`` of ``signoff/lna.toml`` with ``build = "make lna"``, and the ``nf`` row catches it at the three hot corners, at 4.83 to 5.10 dB.
   * - 5
     - ``av_min_db`` can't come from the ``.sp`` run, because port 2 sits after the buffer and the node vectors kept after ``.sp`` belong to the last port excited.
     - medium
     - A separate ``.ac`` run with only the input driven gives \|v(OUT)/v(IN)\| at the ``lna`` pins.
     - ``sparam`` row ``gain``, and a pytest case on a resistive divider of known ratio.
     - built. ``tests/test_lna_benches.py`` reads a divider of 1 to 3 and RC sections whose least gain lies at either band edge within 0.01 dB.
   * - 6
     - M1 runs out of headroom at fast and hot, where the currents grow by up to 1.35 and M1's Vds falls to 0.23 V, and to 0.11 V at 1.08 V.
     - high
     - Every DC drop is budgeted at 1.25 times the typical current and at 1.08 V, the typical current is held at or below 8.8 mA, and the DC headroom of M1 to M4 becomes a row of the project's own configuration.
     - Project rows on the ``sparam`` operating point, and the crossing study.
     - built on the schematic as the rows ``headroom_m1`` to ``headroom_m4`` of ``signoff/lna.toml``, at least 55 mV at the seven corners. The crossing study waits for the layout.
   * - 7
     - The LU.b rule as worded passes a 60 um active strip tied at one end, because a whole-shape rule sees its near end within 20 um. The kit's own deck has this whole-shape form.
     - medium
     - The own rule is (N+ Activ outside NWell) minus (ties grown by 20 um), which must be empty.
     - pytest: a strip tied at one end fails, a 39 um strip tied at both ends passes and a 41 um strip tied at both ends fails.
     - not built, comes with the own rule scripts
   * - 8
     - The requirements ask for KLayout LVS on SG13G2, but signoff's ``lvs`` extracts with Magic and matches on both kits.
     - medium
     - The kit's KLayout LVS deck runs on every SG13G2 cell as the project's own CI step, and a ``tool:`` row in ``signoff/pending`` states the gap.
     - ``make lvs-klayout``, run by ``make test`` in CI, with tests in ``tests/test_lvs_klayout.py`` that a planted wrong width, a missing layout and a garbled netlist fail.
     - built
   * - 9
     - The hot corners miss S11 and gain even before extraction, and a constant-gm bias can't hold gm there within 12 mA.
     - high
     - The hand analysis sizes at the hot corners first and chooses the bias law there. It carries 1 dB of gain margin and 0.5 dB of noise-figure margin into extraction.
     - ``signoff sim --schematic`` at all seven corners, kept as the schematic column of the datasheet.
     - partly built. The schematic column is ``doc/lna_schematic.rst``. The drawn design carries 0.74 dB of gain margin and 0.35 dB of noise-figure margin at fast_hot, short of 1 and 0.5 dB.

Findings on the revised benches and checks
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 10
     - The start-up row can't fail as first planned. A self-biased reference with no start-up device, ramped from 0 V with every node at 0 V, still settles to its operating current at every corner, because the ramp's displacement currents start it. Started from the dead state at full VDD it stays off.
     - high
     - The ``startup`` bench also starts from the zero-current state at full VDD, with the reference gates held at their dead values until the ramp ends.
     - The ``startup`` project row, and a planted patch that removes the start-up device, which must fail it at slow_cold.
     - built. The ``startup`` bench starts from the dead state, and ``tests/faults/no_startup.patch`` fails it at every corner as a ``[[fault]]`` of ``signoff/lna.toml``.
   * - 11
     - Headroom probes in the ``sparam`` deck void it after extraction. Extraction renumbers the devices, and a probe of a missing device is an ngspice error that loses every row of the run at every corner.
     - high
     - Headroom is taken by its own ``command`` bench, which reads the extracted netlist and finds each device by its nets.
     - The ``headroom`` bench, checked on an extracted tile cell against the schematic's operating-point probe.
     - built. ``benches/headroom.py`` runs on the LNA's netlist with ``benches/lna/headroom_lna.toml``, and ``tests/test_headroom.py`` checks it on an extracted tile cell.
   * - 12
     - ``cancel_off`` would measure the normal LNA. The sign-off drops a deck's own copy of a cell and no deck line reaches a net inside a cell, so the figure with the cancellation defeated would equal the normal noise figure.
     - high
     - A ``command`` bench copies the extracted netlist, adds a large capacitor from M3's gate net to VSS and runs the noise analysis.
     - A test that ``nf_cancel_off_db`` differs from ``nf_db`` at typical, and the hand analysis with the M1 share uncancelled.
     - built. ``benches/lna/cancel_off.py`` reads 5.92 to 8.23 dB over the seven corners against 2.43 to 4.16 dB with the cancellation working, and the hand analysis lies within 0.05 dB of it at typical. The project row ``nf_cancel_off`` fails a bench that defeats nothing.
   * - 13
     - Neither planted fault rebuilds after its patch. The sign-off plants a fault in a copy of the project and its build, and only a ``build`` entry remakes what the patch touches.
     - high
     - Every ``[[fault]]`` has a ``build`` that remakes its output with relative paths.
     - Tests that the rebuilt netlist has half of M2's fingers and the rebuilt GDS has no ring around the core.
     - partly built. The ``no_startup`` and ``halved_cs_width`` faults have ``build = "make lna"``, and ``tests/test_lna_benches.py`` checks that their rebuilt netlists lost the start-up device and half of M2's fingers. The ring fault comes with the layout.
   * - 14
     - A resistor-size check can't see series or parallel wiring. netgen merges series and parallel resistors and does not compare bodies, so four units in parallel match four in series at 16 times less resistance. An M3 gate resistor wired that way would unbalance the cancellation by about 24 % with no row to flag it.
     - medium
     - The project's own check computes the resistance between each group's ends in the extracted netlist from each resistor's w and l with the kit's sheet and end resistance, and holds it to the schematic's within 1 %.
     - ``tests/test_resistor_network.py`` on the tile's arrays. Its cases lengthen one unit of the schematic by 10 %, split a series group into a longer and a shorter unit of the same sum, and wire a series group in parallel in the layout. The last is refused by the sign-off's own extraction, whose merged sizes differ, and the split lengths pass the sign-off's LVS, so only the project's check finds them.
     - built
   * - 15
     - Removing the buffer from the noise figure with the Friis sum and the voltage gain is off by about 0.9 dB, because the LNA's available gain into its output resistance is far below its voltage gain.
     - medium
     - The Friis sum takes the available gain and the buffer's noise figure from a source equal to the LNA's output resistance.
     - The de-embedded noise figure compared with the one taken directly at the LNA output.
     - built. At typical the analysis's chain noise figure lies 0.07 dB from the ``noise`` bench's, and the part that the buffer adds lies within 0.001 dB of it.
   * - 16
     - The kit deck's message for SG13G2 M2.f prints a 5 um width, where the rule and the deck's sizing use 10 um. A kit module that copied the message would space too widely or cite the wrong value.
     - low
     - The kit modules take each rule value from the kit's rule values, not from deck messages.
     - The long-gate, wide-finger cells of both tiles, judged by ``signoff run`` in CI, and the wide-metal tests of ``tests/test_kits.py``.
     - built

Review of the complementary common-source change
-------------------------------------------------

The hand analysis proposed a PMOS common-source device beside M2 that carries part of M2's current, so that R2 can be doubled. One reviewer who had no part in the change read only the requirements and the changed sizing and ran it with the kit's models, ideal passives and two bias schemes. The reviewer found that the change does not hold as written. It is not adopted, and the findings below stand against any sizing that uses it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 17
     - The noise figure with the complementary common-source path reads 4.51 dB at ff and 125 °C on the reviewer's bench, over the 4.5 dB row, and only 0.09 dB below the first topology.
     - high
     - The noise figure is shown at the hot corners at the design currents with 0.5 dB of margin within 8.8 mA before the sizing is fixed. The hand analysis reads 4.20 dB for the same sizing, and the difference is not explained yet.
     - The noise figure at all seven corners with the drawn bias circuit.
     - open. The complementary path is not adopted. The drawn design keeps the first topology and reads 4.15 dB at fast_hot on the ``noise`` bench with its drawn bias, 0.35 dB below the row.
   * - 18
     - The DC current of M4 and R2 is the difference of the currents of M2 and the PMOS. With replica bias M4 carries 1.43 to 1.56 mA instead of 2.30 mA and OUT sits 0.14 V high, and over 30 seeds M4's current spreads by 11 % against 5 % for the first sizing.
     - high
     - Replicas whose drain voltage matches each main device, from one reference and one bias law, or a slow loop that sets the PMOS gate from OUT against a copy of R2's drop.
     - DC at the seven corners, at 1.0 and 1.25 times the currents and at 1.2 and 1.08 V, and a 30-seed mismatch run with limits on M4's current and OUT.
     - open, the bias is not drawn
   * - 19
     - A PMOS gate bias referenced to ground fails at 1.08 V. The PMOS falls to 0.95 mA, M4 takes 3.86 mA and leaves saturation, OUT drops to 0.31 V and the gain to 14.0 dB, and at 1.32 V M4 cuts off.
     - high
     - The PMOS bias is referenced to VDD through a PMOS diode decoupled to VDD.
     - The 1.08 V run on the drawn bias.
     - open, the bias is not drawn
   * - 20
     - The changed sizing gave M4 4.8 mA, where its current is that of M2 and M3 less the PMOS, 2.3 mA.
     - medium
     - The parameter set gives M4 its real current, and the hand analysis refuses a cascode current that breaks the summing node's balance.
     - ``test_cascode_current_must_follow_the_summing_node`` in ``tests/test_lna_analysis.py``.
     - fixed
   * - 21
     - Doubling R2 leaves little IIP3 margin, -7.33 dBm at ss and -40 °C against the -8 dBm row, where the first sizing reaches -5.06 dBm. R2 of 150 ohm gives -4.55 dBm but raises the noise figure at ff and 125 °C to 4.58 dB.
     - medium
     - IIP3 is budgeted against the output swing and R2 is chosen for noise figure and IIP3 together.
     - The two-tone IIP3 at every corner at two input levels with the 3:1 slope.
     - open, the two-tone bench is not written
   * - 22
     - The supply reaches OUT with 7.7 dB of gain at 1 GHz, against -4.6 dB for the first sizing. No row covers it.
     - low
     - The LNA guide states it and the block carries supply decoupling.
     - An AC run from VDD to OUT.
     - open
   * - 23
     - The balance formula gm3·R1 = (gm2 + gmp)·(Rs ∥ RB) does not give the least noise. Sizing M3 to it worsens the noise figure to 4.79 dB at ff and 125 °C.
     - low
     - M3 is sized at the noise optimum found by simulation, not by the formula.
     - A noise figure sweep over the size of M3.
     - applied to the first topology, whose M3 of 14 fingers gives gm3·R1 2.0 times gm2·(Rs ∥ RB) at fast_hot in the hand analysis
   * - 24
     - M2 keeps only 61 mV of headroom at ff and 125 °C, and 46 mV at 1.25 times the currents.
     - low
     - The summing node is raised or M2 widened.
     - The headroom table of the hand analysis across corners and currents.
     - open

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 1
     - A self-biased reference has a second stable state at zero current. The ``.op``, ``.sp``, ``.ac``, ``.noise`` and two-tone runs all start from the operating point that the solver finds, so an LNA whose start-up device is too weak at ss and -40 °C passes every row while the real circuit stays off.
     - high
     - A transient bench ramps VDD from 0 V with every node at 0 V, fast and slow, at every corner. A project row requires the supply current to settle at its ``.op`` value.
     - The ``startup`` bench and row in ``signoff/lna.toml``, and the fault ``tests/faults/no_startup.patch``.
     - built. The bench holds the reference's nodes in the zero-current state for the initial point and lets them go, because a plain ramp from 0 V starts the reference through displacement currents. Without the start-up device the settled current is zero at slow_cold while ``.op`` finds 6.8 mA.
   * - 2
     - A DC-coupled NMOS follower sits a gate-source voltage below OUT, near 0.2 V, and lower at slow and cold. If its current sink collapses there the gain to the port falls while the gain, NF, IIP3 and current rows, taken at the LNA pins, hardly move. K rises as \|S21\| falls, so a dead buffer improves that row, and the chain figures have no limit.
     - high
     - Project rows at every LNA corner after extraction for the buffer's voltage gain into 50 ohm and for its current sink's headroom. The buffer's datasheet states whether its input is AC- or DC-coupled.
     - The rows ``buffer_gain`` and ``buffer_sink_headroom`` in ``signoff/lna.toml``.
     - built on the schematic and held after extraction once ``lna_buffer`` is drawn. The buffer's input is AC-coupled, and its sink keeps at least 106 mV of headroom.

Review of the LNA bias and output buffer
----------------------------------------

The bias and the buffer were drawn before they were reviewed, since the specification left their circuits open. One reviewer who had no part in them ran the schematic netlists with the kit's models at the seven corners, at the crossed corners (slow transistors with fast passives and the reverse) and at 1.08 and 1.32 V. The fixes were then made, and the reviewer's own decks were run again on the new netlist. The crossed corners and 1.08 V belong to the crossing study, which runs once the layout exists, so the findings that stand only there stay open under ``hebrix:lna:crossings``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 25
     - At 1.08 V and 125 °C the gain fell to 13.6 to 13.9 dB, with M4 up to 78 mV out of saturation, and moving the summing node moved the shortage from M4 to M2.
     - high
     - The drop across R2 is budgeted at the low supply, or the specification states a gain at 1.08 V.
     - The reviewer's corner deck at 1.08 V and the crossing study.
     - open. On the new sizing, without the input pad, the gain at 1.08 V reads 14.2 to 15.0 dB at tt, ss and ff at 125 °C and 13.8 dB with fast transistors and slow passives. M4 is 17 mV out of saturation at ss and 125 °C and 61 mV with slow transistors and fast passives.
   * - 26
     - Each replica of M2 and M3 was one finger, so mismatch spread the currents by 6 to 8 % and took the gain below 14 dB in 3 of 30 samples at the slow-transistor, fast-passive hot corner.
     - high
     - Replicas of several fingers at the same current density.
     - The rows ``nf_mismatch`` and ``gain_mismatch``, 30 samples at typical.
     - partly fixed, and partly undone by the complementary path. The replicas of M1 and M3 have two fingers. The replicas of M2 and MP have one finger each, since two would add 0.24 and 0.4 mA to a supply current that already sits at its target, and finding 54 gives what that costs M4. Over 30 samples at typical on the schematic with the allowance the gain and noise figure rows hold. The crossed corner with mismatch is part of the crossing study.
   * - 27
     - Below about 0.98 V at -40 °C and slow transistors the start-up device stayed on and sank more current than the reference, raising the supply current to 10.5 mA.
     - medium
     - A weaker start-up device and a stronger sense device.
     - The reviewer's quasi-static supply sweep from 0.7 to 1.32 V.
     - fixed. With the start-up device 4 um long and the sense device 4 um wide, it lets go by 0.84 V at ss and at slow transistors with fast passives, both at -40 °C.
   * - 28
     - The reference's devices left saturation at 1.08 V, ref_n2 by up to 157 mV and ref_p1 by 99 mV.
     - medium
     - A wider ref_n1, so that the drop across RREF falls.
     - The reviewer's corner deck at 1.08 V.
     - partly fixed. The PMOS of the reference and of every mirror output are 2.5 times wider. A ref_n1 of W/L 20 put it in weak inversion, where the current fell 30 % from -40 to 125 °C, so ref_n1 keeps W/L 4 near its zero-temperature-coefficient point. At 1.2 V ref_p1 keeps at least 126 mV at the seven corners, and at 1.08 V it is up to 46 mV out of saturation with slow transistors and fast passives. ref_n2 was not measured again.
   * - 29
     - The mirror outputs into VB1 and VB4 fell into triode at the slow-transistor, fast-passive hot corner and at 1.08 V, so I1 moved by -7.5 to +5 % with the supply.
     - medium
     - Wider PMOS mirrors for a lower saturation voltage.
     - The reviewer's corner deck at 1.08, 1.2 and 1.32 V.
     - partly fixed by the wider PMOS. At 1.2 V the VB1 output keeps at least 35 mV at the seven corners, and it is 18 mV out of saturation at the crossed hot corner.
   * - 30
     - The current is Vgs/R only while transistors and resistors move together. At the crossed corners the reference current moves by +24 to +34 % and -22 %, and the supply current reaches 9.8 mA.
     - medium
     - The crossed corners at 1.32 V in the crossing study.
     - The crossing study.
     - open, under ``hebrix:lna:crossings``. The supply current stays under the 12 mA row at every crossed corner tried.
   * - 31
     - The buffer's sink current is (VDDB - Vgs)/RSINK, so it spans 5.1 to 11.2 mA over the corners and supplies, and the divider passes VDDB to the follower's gate.
     - medium
     - Feed the sink from the LNA's reference and decouple the follower's gate bias.
     - The buffer rows at every corner and a supply-rejection run on VDDB.
     - partly fixed. The follower's gate bias is decoupled by a MOS capacitor of 400 um² of gate. Feeding the sink from the reference needs a bias port between the two blocks, which the specified ports don't have, so the sink stays on its own resistor and VDDB, and the buffer rows hold at the seven corners.
   * - 32
     - The supply current peaks at 13.4 to 14.1 mA for about 30 ns when the reference starts.
     - low
     - None unless the supply is current-limited.
     - The reviewer's start-up decks.
     - recorded, no change
   * - 33
     - The supply reaches OUT at -4.0 dB at 1 MHz and -1.7 dB at worst over the band, set by R2 and not by the bias.
     - low
     - A clean, decoupled VDD at system level.
     - The reviewer's supply-noise deck.
     - recorded in the LNA guide, no change
   * - 34
     - The bias adds 0.01 dB of noise figure at 1 GHz, and start-up from the dead state and from 1 ns, 1 us and 1 ms ramps succeeds at every corner tried.
     - low
     - none
     - The ``startup`` row.
     - passes
   * - 35
     - ``lna.spice`` and ``lna_buffer.spice`` both define the primitive subcircuits that both blocks use, and ngspice keeps the first.
     - low
     - Prefix the primitive names with the block's name.
     - none
     - no change. A primitive's name carries every one of its parameters, and both netlists come from one run of ``lna/cells.py``, so two definitions of one name are equal.

Findings on the first layout
----------------------------

The first layout of ``lna`` and ``lna_buffer`` is DRC and LVS clean, but after rc extraction it misses gain, noise figure, IIP3 and the headroom of M2 to M4. The cases below come from probes of the extracted netlist at typical, each node's AC voltage over that at IN, against the schematic at 20 MHz, 1.21 GHz and 2.4 GHz. Magic's extraction for SG13G2 gives each via 9 ohm.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 36
     - M4's gate moves with 0.10, 0.22 and 0.26 of the input where the schematic's moves with 0.13, 0.12 and 0.10, although its decoupling sits beside it. From that swing about 27 ohm, of via stacks on the 0.22 um gate side bar and of Metal4 and Metal5 lie between the gate and the decoupling, and M4's gate capacitance sees the summing node's swing.
     - high
     - The decoupling stands mirrored beside M4, and Metal2 bridges join the two facing gate side bars, so the gate meets its decoupling through two cut levels. M1 and its decoupling are joined the same way.
     - ``tests/test_lna_layout.py``, and ``lna/parasitics.py`` on the ``sparam`` run at typical.
     - fixed. Taking away every wiring resistor of VB4 raises the gain by 0.01 dB, and of VB1 by 0.07 dB, on the layouts of commit 8b74df1.
   * - 37
     - M2's source moves with 0.059, 0.046 and 0.032 of the input, so the ground's impedance degenerates M2. The VSS pieces join its source bus through via stacks to Metal5 trunks and TopMetal1 spines.
     - high
     - VSS is labelled on its trunk where M2's source joins it, so the bench's ground meets the current of the signal path there. IN is labelled at M1's source and VDD at R2 for the same reason.
     - ``tests/test_lna_layout.py``, and ``lna/parasitics.py`` on the ``sparam`` run at typical.
     - fixed. Taking away every wiring resistor of VSS raises the gain by 0.26 dB on the layouts of commit 8b74df1.
   * - 38
     - M2's gate follows C2 with 0.93, 0.86 and 0.74 of the input, against 0.95 to 0.96 on the schematic, through C2's escape on Metal4 and the gate's narrow pads.
     - medium
     - Finding 42 takes it further.
     - The ``gain`` and ``nf`` rows on the layouts.
     - open
   * - 39
     - The supply current falls by 8 % and M2's headroom from 96 to 52 mV at typical, because the ground of the replicas and that of M2 differ by the IR drop of the signal path's current.
     - medium
     - VSS labelled at M2's source, M4 above M2 and the summing node on a 6 um trunk.
     - The ``headroom_m2`` and ``supply_current`` rows on the layouts.
     - fixed. The supply current lies 3 % under the schematic's at typical, 7.47 against 7.73 mA, and M2's headroom is 50.5 mV at fast_hot, on the layouts of commit 8b74df1.
   * - 40
     - With the bottom plate of C2 on IN, the wiring and plate capacitance at IN reached 221 fF to VSS and S11 -8.4 dB with capacitance alone extracted.
     - high
     - The bottom plate of C2 and of the buffer's coupling capacitor goes on the gate side.
     - The ``s11`` row on the layouts.
     - fixed, -10.26 dB at worst after rc extraction

Findings on the second layout
-----------------------------

The second layout fixes findings 36, 37 and 39, and ``signoff run signoff/lna.toml`` now signs off the extracted layouts in CI. The cases below come from that run on the layouts of commit 8b74df1 and from ``lna/parasitics.py`` on its run folders, which reruns a bench with the wiring resistors of one net scaled by 1e-3 or its wiring capacitors left out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 41
     - In a resistor array wired in parallel each head met its Metal3 track through one Via2 cut, 9 ohm in the extraction. Each of R2's two units carried 11.6 ohm of wiring in series, OUT sat about 50 mV low, and M4's headroom read -0.9 mV at slow_hot.
     - high
     - The stub from each head to its track is as wide as the head allows, with a row of cuts. It keeps the wide-metal space from the next head over its whole run and stays under the last wide-metal width.
     - ``tests/test_resistor.py`` and the resistor sweep with seed 6 in the generator limits note.
     - fixed in the primitive. M4's headroom reads 43.5 mV at slow_hot, still under its row.
   * - 42
     - The wiring resistance of g2 costs 1.36 dB of noise figure at typical and 1.48 dB at fast_hot. It lies in C2's own wiring of its nine units, in its 0.6 um escape on Metal4 and in M2's gate pads. Four gate taps on a mirrored M2 brought the noise figure at fast_hot from 7.18 to 6.74 dB, but S11 went to -9.96 dB at slow_hot, since a lower g2 resistance shows more of M2's gate capacitance at IN.
     - high
     - Not fixed. A wider escape collides with IN's wire beside C2. A fix needs C2's wiring and escape widened together with a smaller input capacitance elsewhere.
     - The ``nf`` row on the layouts.
     - open
   * - 43
     - The wiring capacitance at d and g3 costs 0.98 and 0.67 dB of gain at typical, since C3 stands in the left column, over 150 um from M1 and M3. C3's ring of dummy units makes it 115 um wide, too wide for the signal row.
     - medium
     - Not fixed. A coupling capacitor needs no dummies, so a capacitor array without them could stand in the row between M1 and M3.
     - The ``gain`` row on the layouts.
     - open
   * - 44
     - With every wiring resistor and capacitor of ``lna`` taken away, the extracted netlist still reads 15.77 dB of gain at typical against 16.75 dB on the schematic, and 13.87 dB at fast_hot against 14 dB, or 14.55 dB with the buffer's wiring taken away too. Of that 1.0 dB at typical, 0.78 dB is the wiring of ``lna_buffer``, which loads OUT, and about 0.2 dB lies in the devices, which the extraction lists as single fingers. The noise figure agrees, 3.10 against 3.08 dB.
     - high
     - Not fixed. The schematic's gain margin of 0.73 dB at fast_hot can't hold even the devices' and the buffer's share, so the schematic needs more gain before any layout can meet the row.
     - The ``gain`` row on the layouts.
     - open
   * - 45
     - The extracted run took 83 CPU minutes, mostly the two-tone transients, more than CI has.
     - medium
     - The two-tone, start-up and S-parameter benches solve with KLU, which ran the two-tone deck three times faster. The noise benches keep the default solver, which KLU does not serve. A spacing of 20 MHz with a 20 ps step was tried and left. It moved IIP3 at typical by 0.6 dB from the 10 MHz spacing, and the step took the slopes at the cold corners out of 3 ± 0.3.
     - ``signoff run signoff/lna.toml`` in ``make test``.
     - fixed. The run takes 44 CPU minutes on this machine, faults included.

Review of the complementary path and the wiring budget
------------------------------------------------------

These are findings 17 to 20 of the Design review of the Hebrix plan, section Review of the complementary path and the wiring budget, with the part of the project that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 46
     - The noise figure target of 4.3 dB at fast_hot with the allowance can't be met by cutting the gate resistance alone. The complementary candidate reads 4.69 dB with 15 ohm in the gate paths and about 4.4 dB with 5 ohm.
     - high
     - The sizes are not drawn until the hand analysis shows the target at fast_hot. The levers left are the shares of R1 and RB and the size of M3, since S11 blocks any widening of M2 or MP.
     - The noise shares of ``lna/analysis.py`` at fast_hot against the transistor-level deck of ``tests/test_lna_analysis.py``, and ``make signoff-allowance`` at seven corners once MP is drawn.
     - fixed on the schematic. The drawn design reads 4.28 dB at fast_hot in ``make signoff-allowance``, with MP at 8 um fingers and M2 at 24. ``mp_proposed`` had read 4.39 dB in the deck, since the analysis leaves out the induced gate noise of M2 and MP.
   * - 47
     - The MIM bottom plate alone passes the 40 fF gate budget, and it appears at IN through the coupling capacitor against a small S11 margin.
     - medium
     - The gate budget counts wiring only. Each coupling capacitor's plate is an element of the allowance, taken from its drawn area and perimeter, and counts in the input capacitance.
     - ``tests/test_allowance.py``, which compares C2's plate with a hand figure from the drawn units, and S11 with the allowance at slow_hot.
     - fixed. The allowance carries C2's plate of 32.9 fF at g2, CP's of 16.4 fF at gp and C3's of 11.0 fF at d, and S11 with the allowance reads -10.28 dB at typical_hot.
   * - 48
     - M4's current is the difference of the NMOS and PMOS currents, so an MP bias that follows the supply or the process apart from M2 and M3 takes M4 out of saturation at 1.08 V and in the mixed sections.
     - high
     - The PMOS replica is cascoded so that its drain sits on a copy of the summing node. Headroom is budgeted with the NMOS and PMOS currents 15 % apart, at 1.08 V and in the mos_sf and mos_fs sections.
     - The headroom cases of ``lna/analysis.py``, and the ``headroom`` bench in mos_sf and mos_fs at 125 °C and 1.08 V on the schematic with the allowance once MP is drawn.
     - partly fixed. The bias loop holds MP to about ten times its replica at every corner and supply. In mos_sf and mos_fs at 125 °C and 1.08 V M4 keeps 107.5 and 184.8 mV with slow passives and 36.7 and 113.4 mV with fast passives, from ``make crossings``. The mos_sf case with fast passives is listed under ``hebrix:lna:crossings_schematic``, and mismatch under ``hebrix:lna:m4_mismatch``.
   * - 49
     - The halved common-source width fault can't halve an odd finger count of MP, since the kit module refuses half a finger.
     - low
     - MP has an even finger count, and the patch halves M2 and MP together.
     - A test that the patched netlist holds exactly half of M2's and MP's fingers.
     - fixed. MP has 10 fingers and M2 24, and the test finds 5 and 12 in the patched netlist.

Review of the drawn complementary path
--------------------------------------

One reviewer who had no part in the change got the plan, the specification table and the schematic netlists with and without the allowance, with MP at 5 um fingers. The reviewer ran them with the kit's models at the seven corners at 1.08, 1.2 and 1.32 V, at the crossed corners, over 20 mismatch seeds, from the dead state and with the loop of MP's bias broken. MP's current stayed within 9.55 to 9.96 times the replica's, the bias loop kept 87° or more of phase margin and settled a step in 9.2 ns, every bias node came up from 1 us and 100 us ramps and a 1 ns step, and K stayed above 330 with the buffer. The findings below are those that failed. The figures in the Status column are from ``make signoff-allowance`` and ``make crossings`` on the drawn design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 50
     - MP needs about 1 V of gate drive at 100 uA/um, so its bias sits 40 to 140 mV above VSS. The cascode of the replica leaves saturation at typical and 1.08 V (-74 mV) and at slow_hot (-135 mV), and at slow_hot and 1.08 V xp lies 122 mV below the summing node and M4's current rises 12.6 %.
     - high
     - MP and its replica at 8 um fingers, which lowers the gate drive, and the follower at one 4/0.5 um finger, which lifts the cascode's drain further above xp.
     - The ``headroom`` bench prints the cascode, sink, follower and follower sink of MP's bias beside M1 to M4 and MP.
     - fixed. At 1.08 to 1.32 V at the seven corners the cascode keeps at least 69 mV and the sink 52 mV. The follower's sink leaves saturation at the hot corners at 1.08 V, down to -140 mV at slow_hot, which lowers the follower's current only.
   * - 51
     - Slow transistors with fast passives at 125 °C leave M4 -1 mV at 1.2 V and -120 mV at 1.08 V, with the gain at 13.16 dB against 14 dB.
     - high
     - Fixed at 1.2 V by finding 50. The currents follow the reference, which rises about 30 % at this corner.
     - ``make crossings``, corners slow_hot_fast_passives and slow_hot_fast_passives_low_supply.
     - partly fixed. At 1.2 V M4 keeps 92.8 mV and the gain is 16.95 dB, but the supply current of 13.05 mA misses the 12 mA row. At 1.08 V M4 is 11.9 mV out of saturation, with 15.99 dB of gain and 12.09 mA. Both are listed under ``hebrix:lna:crossings_schematic``.
   * - 52
     - The supply current at the same crossing is 12.77 mA against 12 mA, and 12.65 mA in mos_sf with fast passives.
     - medium
     - As finding 51.
     - ``make crossings``.
     - open, 13.05 and 12.19 mA, under ``hebrix:lna:crossings_schematic``.
   * - 53
     - The crossing configuration ran mos_sf and mos_fs with slow passives only, where M4 has its widest margin.
     - medium
     - Both mixed sections run with fast passives too.
     - ``signoff/lna_crossings.toml``, corners sf_hot_low_supply_fast_passives and fs_hot_low_supply_fast_passives.
     - fixed in the study. mos_sf with fast passives at 125 °C and 1.08 V leaves M4 36.7 mV, listed under ``hebrix:lna:crossings_schematic``.
   * - 54
     - Over 20 seeds M4's current varies by 11.5 % at one sigma, through the one-finger replicas of M2 and MP, down to 49 mV of headroom at typical and -72 mV at slow_hot, both at 1.08 V.
     - medium
     - More replica area, which costs the current of the bias. Not done, since the supply current already sits at its target.
     - ``signoff sim signoff/lna.toml headroom --samples 30 --corner slow_hot --at vdd=1.08 -D drawn= -D allowance=_allowance``. ``signoff/lna.toml`` samples the gain and the noise figure only.
     - open, under ``hebrix:lna:m4_mismatch``. On the drawn sizing, 30 samples of the ``headroom`` bench at slow_hot and 1.08 V put M4's current at 2.42 mA with a sigma of 0.205 mA and its headroom between -6.5 and 136 mV.
   * - 55
     - S11 reads -10.45 dB at slow_hot against the -10.5 dB target.
     - low
     - The attempts of finding 50 traded S11 against the noise figure.
     - ``make signoff-allowance``.
     - open. -10.28 dB at typical_hot against the target, -10 dB row met, under ``hebrix:lna:allowance_targets``.
   * - 56
     - Supply ripple reaches OUT with 4.6 dB of gain at typical, about 5 dB more than with MP on a quiet supply.
     - low
     - Decoupling beside MP, in the floorplan.
     - None. The specification has no supply rejection row.
     - open.
   * - 57
     - The cascode of M2's replica keeps only 40 mV at fast_hot and 1.32 V.
     - low
     - Printed by the ``headroom`` bench with the replicas' cascodes.
     - The ``headroom`` bench.
     - open, watched by the printed figure.

Findings of the first hand floorplan
------------------------------------

A first hand floorplan of both blocks is drawn on the branch ``floorplan`` (commit 18bfba7), outside main, and signed off there with ``signoff run signoff/lna.toml``. It passes DRC, LVS and extraction and meets both mismatch rows, but it can't land while it misses IIP3, which the row layouts meet. The findings below are from its runs. The two-tone figures with wiring taken away come from the ``two_tone`` deck of that run at slow_cold, rerun with the netlist changed as ``lna/parasitics.py`` changes it, on an earlier state of the branch whose coupling arrays still had the least line width.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 58
     - With each supply trunk only as long as its pins and no spines, the bias mirrors sat up to 30 mV of VDD drop and 26 mV of VSS rise away from their references. M2 drew 8.9 mA at slow_cold instead of the 5.60 mA of the schematic, and the supply 14.3 mA at typical.
     - high
     - TopMetal1 spines every 30 um between neighbouring supply trunks, each mirror in the row of its reference, and the replicas' loops on 1.5 um lines.
     - ``signoff sim signoff/lna.toml headroom`` on the extracted branch layout.
     - fixed on the branch. M2 draws 5.49 mA and MP 4.38 mA at slow_cold, against 5.60 and 4.61 mA on the schematic.
   * - 59
     - Each coupling array's plates reach its trunks through single cuts, which Magic's extraction counts at 9 ohm each. The gate paths of M2, MP and M3 read 21, 34 and 40 ohm.
     - medium
     - The capacitor's ``line`` option, which widens the straps, tracks and trunks and fills their stacks with cuts.
     - ``make budget``.
     - partly fixed on the branch. With ``line = 2.0`` the paths read 9.80, 7.16 and 13.14 ohm against 5, 5 and 10 ohm, and the noise figure falls to 4.69 dB at fast_hot.
   * - 60
     - The floorplan lifts the gain by 1.4 dB at typical over the row layouts, and IIP3 falls with it to -9.37 dBm at slow_cold against -8 dBm. With every wiring resistor scaled by 1e-3 the same netlist reads -8.07 dBm, and with no wiring at all -7.85 dBm.
     - high
     - A design change to the linearity of the signal path. The schematic without the allowance reads -8.31 dBm at slow_cold with 20.9 dB of gain, so the sizing itself misses the row once the wiring's loss is gone.
     - The ``two_tone`` bench at slow_cold on the extracted branch layout, and ``signoff sim signoff/lna.toml two_tone --samples 0 --corner slow_cold -D drawn=`` on the schematic.
     - open, under ``hebrix:lna:floorplan``. Its figures were read from the 30 ns window of finding 62.
   * - 61
     - The summing node carries 98.6 fF to VSS against 60 fF, and 313 fF to other nets, 263 fF of them to OUT. Most of it lies in the interleaved finger metal of M2, M3 and M4, which the wiring does not reach.
     - medium
     - None found in the wiring. The devices' own finger metal sets it.
     - ``make budget``.
     - open, under ``hebrix:lna:budget``.

Findings of M3's gate network
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 62
     - The two-tone window opened 30 ns after the tones, before the gate networks settled, and read IIP3 up to 0.8 dB high.
     - high
     - Window from 200 ns, checked from 100 ns. RG3 at 2 kohm.
     - ``iip3_settling`` row
     - fixed, -7.14 dBm after extraction
   * - 63
     - RG3 at 2 kohm loaded g3 through 115 ohm of C3's thin escapes and lost NF at typical_cold and slow_cold and gain at fast_cold after extraction.
     - high
     - C3 without dummies, 2 um lines, 84 ohm.
     - ``nf`` and ``gain`` rows
     - fixed, 4.44, 4.27 and 14.58 dB
