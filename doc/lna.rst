The LNA
=======

``lna`` is a wideband inductorless noise-cancelling LNA on SG13G2 at 1.2 V, and ``lna_buffer`` is the source follower that carries its output to a 50 ohm port. Both are drawn only from Hebrix cells. Every device is one entry of ``lna/params.toml``, and the schematics, the netlists and later the layouts are all drawn from that file.

Design
------

M1 is a common-gate stage that matches the input together with RB. M2 senses the input as an NMOS common-source device, MP as a PMOS common-source device beside it, each through its own MIM capacitor, C2 and CP. M3 turns the common-gate output at node D into a current. M2, MP and M3 drain into the summing node, where the noise of M1 cancels and the signal adds. The cascode M4 carries the sum to OUT and keeps the Miller capacitance of M2 and MP small. R2 is the load. MP supplies most of M2's current from VDD, so M4 and R2 carry only M2's and M3's current less MP's, and R2 can be about twice as large for the same drop.

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - Size
     - Current at typical
   * - M1
     - ``lna_m1``
     - 28 fingers of 5 x 0.13 um
     - 1.04 mA
   * - RB
     - ``lna_rb``
     - rppd, 275 ohm
     -
   * - R1
     - ``lna_r1``
     - rppd, 375 ohm
     -
   * - M2
     - ``lna_m2``
     - 24 fingers of 4.75 x 0.13 um
     - 5.95 mA
   * - MP
     - ``lna_mp``
     - PMOS, 10 fingers of 8 x 0.13 um
     - 5.27 mA
   * - M3
     - ``lna_m3``
     - 16 fingers of 5 x 0.13 um
     - 1.81 mA
   * - M4
     - ``lna_m4``
     - 56 fingers of 10 x 0.13 um
     - 2.48 mA
   * - R2
     - ``lna_r2``
     - rppd, two units in parallel, 165 ohm
     -
   * - C2, CP, C3
     - ``lna_c2``, ``lna_cp``, ``lna_c3``
     - cap_cmim, 4.0, 2.0 and 1.45 pF
     -
   * - RG2, RGP
     - ``lna_rg2``, ``lna_rgp``
     - rppd, 30 kohm
     -
   * - RG3
     - ``lna_rg3``
     - rppd, 2 kohm
     -

The currents are the drain currents that the ``headroom`` bench prints at typical, which the LNA-on-the-schematic table in ``doc/`` lists at every corner. The sink's current of the buffer is in the same table.

M3 is sized for the least noise figure, not for exact cancellation. It lifts the combined transconductance at the summing node, so M1's noise is only partly cancelled, but the shares of M2 and MP fall.

RG3 is 2 kohm, where RG2 and RGP are 30 kohm. Two tones 10 MHz apart leave their difference product at d, and C3 would carry it to M3's gate, where M3 mixes it with the tones into third-order products. The corner of M3's gate network then lies near 40 MHz, so the product is mostly shorted to VB3, and IIP3 at slow_cold rises by about 1.4 dB on the schematic for about 0.13 dB of noise figure. The gate networks of M2 and MP see the low impedance at IN and would need resistors under 2 kohm to do the same, at more noise than the noise figure's margin allows.

The design is sized on the schematic with the wiring allowance described below. With it, ``make signoff-allowance`` reads at least 15.93 dB of gain, a noise figure of at most 4.41 dB and S11 of at most -10.34 dB over the seven corners, and IIP3 of at least -6.41 dBm. The hand analysis note in ``doc/`` gives the study behind this sizing and the attempts that led to it.

Bias
----

A self-biased reference sets every current to the gate-source voltage of ref_n1 over the rppd resistor RREF, about 50 uA. The currents therefore go as 1/R of the rppd resistors, and the drops across RB, R1 and R2, which set IN, D and OUT, hold over the resistor corners. ref_n1 sits near its zero-temperature-coefficient point, so the current moves by only a few percent from -40 to 125 °C. A constant gm would raise the currents at 125 °C and pull OUT into M4, and a constant current would move every node with the ±10 % of the resistor corners.

PMOS mirror outputs carry the reference current into a replica of each main device at the main device's current density. M1's replica sits on a replica of RB and gives VB1. The replicas of M2 and M3 sit under replicas of the cascode, so that their drains see the summing node's voltage, and they reach the gates of M2 and M3 through RG2 and RG3. M4's bias device sits on RSUM and sets the summing node near 0.3 V. The PMOS mirrors are not cascoded, because VB1 is only about 0.25 V below VDD.

MP's gate bias follows the same law. A PMOS replica of one finger, at MP's current density, takes the sink current of n_vbp, a mirror of ref_n1, less the current of p_vbp. The NMOS cascode mp_cascode, whose gate is at VB4 like M4's, holds the replica's drain on a copy of the summing node, so the replica sees MP's drain-source voltage. Its own drain yp lies above the replica's gate, and the follower vbp_follower shifts it down to the gate. The loop's pole sits at yp, which decap_yp decouples to VDD. MP's current is then about ten times the replica's at every corner and at 1.08 and 1.32 V. n_vbp has 13 fingers where the ratio alone asks for 11, because it carries about 10 % less per finger than ref_n1 at its lower drain voltage.

The reference also has a stable state at zero current. The start-up device pulls the PMOS gate node down while the reference is dead and turns off once RREF carries current. The ``startup`` bench starts from that dead state.

Output buffer
-------------

``lna_buffer`` is an NMOS follower on its own supply pin VDDB with an NMOS current sink of about 8 mA. Its input is AC-coupled through 1.95 pF, and the divider of RTOP and RBOTTOM, about 1 and 10 kohm, sets the follower's gate at 10/11 of VDDB. A DC-coupled follower would sit a gate-source voltage below OUT and leave its sink no headroom. The sink's current comes from its own replica and RSINK on VDDB, so it follows VDDB. The buffer's output sits a gate-source voltage below the follower's gate and needs a DC block at the port.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Direction
     - Description
   * - ``lna``
     - IN
     - input
     - RF input, 50 ohm, DC level 0.30 V at typical, needs an external DC block
   * - ``lna``
     - OUT
     - output
     - LNA output, DC level 0.78 V at typical, drives ``lna_buffer``
   * - ``lna``
     - VDD
     - supply
     - 1.2 V
   * - ``lna``, ``lna_buffer``
     - VSS
     - ground
     - substrate and ground
   * - ``lna_buffer``
     - IN
     - input
     - from OUT of ``lna``
   * - ``lna_buffer``
     - OUT
     - output
     - into a 50 ohm port through a DC block
   * - ``lna_buffer``
     - VDDB
     - supply
     - 1.2 V, the buffer's own

The DC levels are the operating point at typical that the ``two_tone`` bench's log holds in signoff run signoff/lna.toml on the extracted layouts of commit 143760b. Over the seven corners IN stays within 0.28 to 0.32 V and OUT within 0.71 to 0.82 V. The supply reaches OUT through R2 with little loss, so VDD must be clean and decoupled at the system level.

Layout
------

``lna/layout.py`` draws both blocks from the role cells of ``lna/params.toml``, which ``make lna`` runs after the cells. The cells are placed in rows from the bottom up, the signal path first and the bias above it, with C3 mirrored in a column on the left and C2 in a column on the right, so that both arrays' ports face the rows. C3 is drawn without dummies, and its 2 um lines leave it at the bottom towards M3's row. RG3 loads the signal on g3 through the wiring between C3 and M3's gates, and the thin escapes of a ring of dummies cost 0.25 to 0.29 dB of noise figure and about 0.6 dB of gain at every corner after extraction. Every port is stacked up to Metal4 where nothing else lies and dropped to a Metal5 trunk of its net in the channel between two rows. A signal whose ports span rows gets a trunk in each channel, joined by a riser on Metal4. VDD and VSS have a trunk in every channel, joined by TopMetal1 spines. A closed substrate ring surrounds each block, and ``rules/ring_presence.py`` checks it in ``make rules``.

The layout keeps the wiring of the signal path short and wide.

- The decoupling of VB1 and VB4 stands mirrored beside M1 and M4, and Metal2 bridges join the facing gate side bars, so each gate meets its decoupling through two cut levels.
- M4 stands above M2. The summing node runs on a 6 um trunk, OUT on a 4 um trunk and d on a 2 um trunk.
- Each port is labelled where its current is, as the table shows, so that a source or ground connected at the port meets the signal current there.

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Labelled on its trunk at
   * - ``lna``
     - ``IN``
     - M1's source
   * - ``lna``
     - ``VSS``
     - M2's source
   * - ``lna``
     - ``VDD``
     - R2
   * - ``lna``
     - ``OUT``
     - its lowest trunk
   * - ``lna_buffer``
     - ``VSS``
     - the sink's source
   * - ``lna_buffer``
     - ``VDDB``
     - the follower's drain
   * - ``lna_buffer``
     - ``IN``, ``OUT``
     - their lowest trunks

After extraction
----------------

``signoff run signoff/lna.toml`` signs off the extracted layouts of both blocks with parasitics rc, at all seven corners and over the 30 mismatch samples. Both blocks pass DRC, LVS and extraction, and both also match in the kit's KLayout LVS deck, which ``make lvs-klayout`` runs on them beside the tile cells. The row layouts with MP meet IIP3, the supply current, stability, start-up, the buffer's rows, the cancellation row and the headroom of M1 to M4 and MP. They miss the gain, the noise figure, S11 and both mismatch rows, which ``signoff/pending`` lists with their best figures. The layout is not yet drawn to the wiring budget, and its wiring costs more than the allowance. The LNA-after-extraction table in ``doc/`` holds every figure, and ``make signoff-allowance`` gives the schematic column beside it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic with the allowance
     - Layouts
   * - ``gain``
     - at least 14 dB
     - 15.93 dB at typical_hot
     - 12.21 dB at typical_hot
   * - ``nf``
     - at most 4.5 dB
     - 4.41 dB at fast_hot
     - 6.47 dB at fast_hot
   * - ``s11``
     - at most -10 dB
     - -10.34 dB at slow_hot
     - -9.71 dB at slow_hot
   * - ``iip3``
     - at least -8 dBm
     - -6.41 dBm at slow_cold
     - -7.14 dBm at slow_cold
   * - ``headroom_m4``
     - at least 50 mV
     - 169.0 mV at slow_hot
     - 156.2 mV at slow_hot

Both columns come from the runs on the design of commit 143760b.

To find which parasitic moves a figure, run ``python lna/parasitics.py RUN FIGURE NET ...`` on a run folder of signoff, such as ``build/signoff/lna/spec/noise/typical``. It reruns the folder's deck with the wiring resistors of one net scaled by 1e-3, or with the net's wiring capacitors left out, one net at a time, and prints each shift. A capacitor between two listed nets counts for both. The table gives the shifts at typical on the layouts of commit 8b74df1, where the gain falls from 16.75 to 12.02 dB and the noise figure rises from 3.08 to 5.85 dB.

.. list-table::
   :header-rows: 1

   * - Wiring taken away
     - Gain shift, dB
     - NF shift, dB
   * - all of it
     - +3.75
     - -2.75
   * - every resistor
     - +1.51
     - -2.55
   * - every capacitor
     - +2.26
     - -0.43
   * - resistors of g2
     - +0.35
     - -1.36
   * - resistors of IN
     - +0.27
     - -0.44
   * - resistors of d
     - +0.39
     - -0.06
   * - resistors of g3
     - +0.29
     - -0.23
   * - resistors of VSS
     - +0.26
     - -0.02
   * - capacitors of d
     - +0.98
     - -0.21
   * - capacitors of g3
     - +0.67
     - -0.20
   * - capacitors of VSS
     - +1.25
     - -0.35
   * - all of the buffer's, with ``--cell lna_buffer``
     - +0.78
     - 

The noise figure's shift is the wiring's, since the netlist without wiring reads 3.10 dB. Most of it is the resistance in M2's gate path, through C2's own wiring, its narrow escape and M2's gate pads, whose noise M2 amplifies like its own. The gain's shift is 3.75 dB of the LNA's wiring, chiefly the capacitance at d and g3, which C3 reaches from its column, and 0.78 dB of the buffer's wiring, which loads OUT. That leaves 0.2 dB of the 4.73 dB that no wiring explains. The extraction lists M1 to M4 as single fingers with their drawn junction areas, where the schematic lists each as one device, and the study does not separate that difference. The design review note gives these findings and what was tried.

Wiring allowance
----------------

The schematic can carry the wiring that a compact layout adds, so that you can size the design against it before you draw. ``make signoff-allowance`` runs ``signoff run signoff/lna_allowance.toml -D drawn= -D allowance=_allowance -D run=_allowance`` and leaves its report in ``build/signoff/lna_allowance/``. That configuration holds the rows of ``signoff/lna.toml``, and its own rows of ``signoff/pending`` keep the layout's items open, since the run has no layout. Each row's item on the schematic, such as ``gain/schematic``, is judged in full. ``lna/allowance.py``, which ``make lna`` runs, writes the netlist ``build/lna/spice/lna_allowance.spice`` from the ``[allowance]`` table of ``lna/params.toml``. The run on the layouts carries no allowance. ``make signoff-schematic`` holds the same rows on the schematic without the allowance, as ``signoff run signoff/lna_schematic.toml -D drawn= -D run=_schematic``, with its own pending rows and its report in ``build/signoff/lna_schematic/``.

.. list-table::
   :header-rows: 1

   * - Element
     - Where
     - Value
   * - capacitance to VSS
     - d, g3, the summing node and OUT
     - 60 fF each
   * - wiring capacitance to VSS
     - the gates of M2 and MP
     - 40 fF each
   * - series resistance
     - the gates of M2 and MP, and of M3
     - 5 ohm each, and 10 ohm
   * - bottom plate to VSS
     - the bottom-plate net of C2, CP and C3
     - the Metal5 area and perimeter of the drawn plates with the extraction's coefficients

The plates come to 32.9 fF for C2 at g2, 16.4 fF for CP at gp and 11.0 fF for C3 at d. The first topology without MP read 13.25 dB of gain at fast_hot with the allowance, under its 14 dB row, which is why MP was added.

``make budget`` holds the extracted layout to the same values. ``lna/budget.py`` reads the netlist of the last ``signoff run signoff/lna.toml`` and prints each node's wiring capacitance to VSS, each common-source gate's, and the resistance from each coupling capacitor to its device's gates, beside the value of the ``[allowance]`` table, and it fails on any that is over. The extraction lumps a MIM's bottom plate into its net, so the script takes the drawn plate off the net's total. On the row layouts of commit 143760b it finds 6 of the 9 items over, which ``signoff/pending`` lists.

``make crossings`` runs the ``sparam``, ``noise`` and ``headroom`` benches with the allowance at the crossed corners of ``signoff/lna_crossings.toml``, outside CI. Slow transistors with fast passives at 125 °C draw 13.05 mA at 1.2 V and leave M4 out of saturation at 1.08 V, and mos_sf with fast passives at 125 °C and 1.08 V leaves M4 36.7 mV. ``signoff/pending`` lists these cases with their figures. The extracted layouts of commit 143760b fail at crossings too, in ngspice runs of the ``sparam`` and ``two_tone`` decks on signoff's extracted netlist. They draw 12.48 mA from VDD with slow transistors and fast passives at 125 °C, and at 1.08 V their IIP3 falls to -10.38 dBm with slow transistors at -40 °C and to -13.74 dBm with slow transistors and fast passives at 125 °C.

Benches and rows
----------------

``make lna`` builds the cells, netlists both schematics as subcircuits with xschem and netlists the benches in ``benches/lna/``. ``signoff run signoff/lna.toml`` runs them at all seven corners. While you design, ``signoff sim signoff/lna.toml BENCH --samples 0`` prints one bench's figures on the extracted layouts in about a minute, and with ``-D drawn=`` on the schematic in seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - ``sparam``
     - ``.op``, ``.sp`` between 50 ohm ports at IN and at the buffer output, and ``.ac`` with only the input driven
     - ``idd_ma``, ``k_min``, ``delta_max``, ``s11_worst_db``, ``s11_worst_4g_db`` from ``benches/lna/sparam_post.py``, ``av_min_db``, ``buffer_gain_min_db``
   * - ``noise``
     - ``.noise`` at OUT and at the buffer's port, the source held at 290 K
     - ``nf_db``, ``nf_band_db``, ``nf_chain_db``
   * - ``two_tone``
     - two transients with tones at 1.000 and 1.010 GHz, at -45 and -40 dBm available per tone, each written from 100 to 300 ns for ``benches/lna/two_tone_post.py``
     - ``iip3_dbm`` at OUT, ``iip3_chain_dbm`` at the port, ``iip3_deembedded_dbm`` with the buffer removed by the cascade formula, the slopes and ``iip3_settling_db``
   * - ``cancel_off``
     - ``benches/lna/cancel_off.py``, the ``noise`` bench on a copy of the netlist with 1 nF from M3's gate to VSS
     - ``nf_cancel_off_db``
   * - ``startup``
     - a transient from the reference's zero-current state at full supply
     - ``startup_ratio``
   * - ``headroom``, ``buffer_headroom``
     - ``benches/headroom.py`` on the netlist that signoff simulates, with the descriptions in ``benches/lna/``
     - ``headroom_M1_mv`` to ``headroom_M4_mv``, ``headroom_MP_mv``, the headroom of the replicas' cascodes and of MP's bias devices, each device's drain current, ``headroom_sink_mv``

The ``sparam``, ``noise`` and ``two_tone`` benches carry 100 fF at IN for the input pad and its ESD protection. The two-tone post script takes the FFT of a coherent 100 ns window from 200 ns without a window function, and it fails unless the worse third-order product grows by 3 ± 0.3 dB for each dB of input between the two levels. The gate-bias networks take about 100 ns to settle after the tones start, and a window read earlier reads IIP3 high. The script therefore reads the low level again from 100 ns, prints the change as ``iip3_settling_db`` and fails when it passes 0.1 dB. Besides the locked rows, ``signoff/lna.toml`` holds the project's rows for the headroom of M1 to M4 and MP, the start-up, the settling of the two-tone window, the noise figure with the cancellation defeated, and the buffer's gain and sink headroom, each with its reason.

Two planted faults guard the benches. ``tests/faults/no_startup.patch`` removes the start-up device, and the ``startup`` row catches it. ``tests/faults/halved_cs_width.patch`` halves the fingers of M2 and MP and leaves their replicas alone, and the ``nf`` row catches it at the hot corners.

The figures of every row at every corner are in the LNA-after-extraction and LNA-on-the-schematic tables in ``doc/``, written by ``python lna/corner_table.py`` after a run. Rows and targets not met are listed in ``signoff/pending``.
