MOS drift
=========

The ``mos`` bench of each tile biases one drawn 10-finger nmos with 5 um fingers at the kit's minimum length beside the kit device of the same size, both at Vgs = Vds = vdd/2. It prints ``current_drift_pct``, the magnitude of the difference of the two drain currents in percent of the kit device's current. The drawn device is the extracted netlist that ``signoff`` simulates, so the figure holds the source and drain wiring, and on SKY130A also the split of the device into one model instance per finger. The row ``mos_drift`` allows at most 2 %.

Results
-------

The figures below come from ``signoff run signoff/sg13_tile.toml`` and ``signoff run signoff/sky130_tile.toml`` on the sources of this commit.

.. list-table::
   :header-rows: 1

   * - Kit
     - Device
     - typical
     - slow_hot
     - fast_cold
   * - SG13G2
     - ``sg13g2_nmos_w5_l0p13_f10``
     - 0.86 %
     - 0.48 %
     - 1.47 %
   * - SKY130A
     - ``sky130a_nmos_w5_l0p15_f10_c3``
     - 1.74 %
     - 3.27 %
     - 2.13 %

SG13G2 meets the row. SKY130A misses it at slow_hot and fast_cold, and the row stays in ``signoff/pending`` with its best figure.

SG13G2 hand check
-----------------

The test ``test_bench_matches_hand_calculation`` extracts the device, solves its source and drain wiring for the equivalent series resistance with the finger currents shared equally, and takes gm, gmb and gds of the kit device from ngspice at the same bias. The drift by hand is 1 - 1/(1 + (gm + gmb + gds)·Rs + gds·Rd). At the typical corner it gives 0.858 % for Rs = 0.567 ohm and Rd = 0.620 ohm, against 0.855 % from the bench. The test holds the two within 10 % of each other.

SKY130A attempts
----------------

Three layouts of the same device were run at all three corners with ``signoff sim``. Only the number of contact columns on each source and drain changed.

.. list-table::
   :header-rows: 1

   * - Contact columns
     - Source wiring
     - typical
     - slow_hot
     - fast_cold
   * - 1
     - 4.65 ohm
     - 6.05 %
     - 5.56 %
     - 9.00 %
   * - 2
     - 3.07 ohm
     - 3.42 %
     - 4.13 %
     - 5.02 %
   * - 3
     - 2.22 ohm
     - 1.74 %
     - 3.27 %
     - 2.13 %

Two causes set the floor. The kit's Magic rules give each diffusion licon 185 ohm, and 280 ohm at the high-resistance corner. The extraction also lumps each finger's terminal, so that one 5 um finger reads 95.8 ohm of source wiring where its 14 contacts side by side would give 13 ohm. The kit model adds the rest. Its threshold shift scales with the width of each instance, so ten 5 um devices carry 0.93 % less current than one 50 um device of ten fingers at slow_hot with no wiring at all. That share leaves 1.07 % for the wiring at slow_hot. The wiring share fell roughly as one over the number of columns in the three attempts, so it would take five columns or more. The tile therefore keeps three columns as the bench device, and the row is listed as unmet.

Finger resistance by hand
-------------------------

Each source and drain strip of ``sky130a_nmos_w5_l0p15_f10_c3`` holds three licon columns of 14 cuts, 0.055 um from the gate on either side. Over them lie 0.85 um of li1 and Metal1 with 28 mcons and 30 via1s, and a Metal2 strip 0.97 um wide that runs 0.28 um past the diffusion to its bus. Two fingers share each drain strip and each inner source strip, so a finger that conducts with its neighbour owns half a strip. The values come from the SKY130 Magic technology file, extract section, at its typical variant. The typical resistor parameters of the SKY130 ngspice model library differ from them by 5 % at most, with 182 ohm for the licon and 12.2 ohm/sq for li1. The kit's nfet_01v8 model adds diffusion resistance only through nrs and nrd at an rsh of 1 ohm/sq, which comes to under 0.01 ohm in the bench, so all of the finger's wiring lies in the extracted network.

The channel feeds the strip evenly along its 5 um, and the cuts sit evenly along it too. No current then runs along the finger in the diffusion, li1 or Metal1, and the 14 cuts of a column act in parallel at 185/14 ohm. The end resistance of a contact line holds only for a line fed from one end, which this strip is not. Across the strip the three columns form a short ladder with 8.16 ohm of diffusion between neighbours, so the column nearest the gate takes more than its share. Only the Metal2 strip carries current along the finger. For current fed in evenly, its effect on the device is one third of its end-to-end resistance.

.. list-table::
   :header-rows: 1

   * - Part of one finger, shared strip
     - ohm
   * - n+ diffusion from the gate to the first column, 120 ohm/sq over 0.055 by 5 um
     - 1.32
   * - 21 licons at 185 ohm
     - 8.81
   * - Uneven share of the three columns
     - 0.75
   * - 14 mcons at 9.3 ohm
     - 0.66
   * - 15 via1s at 4.5 ohm
     - 0.30
   * - Metal2 strip, a third of 0.64 ohm plus 0.04 ohm to the bus, twice for the shared strip
     - 0.50
   * - Sum
     - 12.3

A resistor grid of the same strip, solved with ``ngspice -b``, gives 14.4 ohm. It holds the diffusion, li1, Metal1 and Metal2 in cells of 40 by 80 nm, spreads each cut's resistance over its area, and feeds 1 A a finger evenly along both gate edges. A grid of 20 by 40 nm gives 14.36 ohm. The 2 ohm over the hand sum is the crowding of current toward the cut edges that face the gate, and the spreading in li1, which the hand sum leaves out. At the kit's high-resistance values the grid gives 21.3 ohm.

What the extraction gives
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract signoff/sky130_tile.toml sky130a_nmos_w5_l0p15_f10_c3`` lumps each strip. Its run folder keeps Magic's network before ``signoff`` reduces it. There, each finger's terminal sits at its gate edge and joins the middle of its strip through 11.52 ohm, which is 120 ohm/sq over 0.48 um of a 5 um finger. The middle of the strip joins the bus through 5.245 ohm, which is 185/42 + 9.3/28 + 4.5/30 ohm of cuts and 0.358 ohm of Metal2 from the middle of the finger to the bus. With both fingers of a strip at equal current, each sees 11.52 + 2 × 5.245 = 22.0 ohm. The written netlist shows the same figure as its 22.01 ohm resistors from each terminal. Each of the two end fingers of the source has its strip alone and sees 17.04 ohm.

.. list-table::
   :header-rows: 1

   * - Per finger, typical values
     - Drain and inner source
     - End source finger
   * - By hand
     - 12.3 ohm
     - 9.4 ohm
   * - Resistor grid in ngspice
     - 14.4 ohm
     - 11.4 ohm
   * - ``signoff extract``
     - 22.0 ohm
     - 17.0 ohm

The hand figure is right, and the extraction overstates each finger by about half. The whole difference lies in the 11.52 ohm branch. It runs the n+ sheet under the contact array up to the array's middle, as if the cuts there carried no current, while the grid puts 4.1 ohm in the diffusion and the crowding together. The branch grows with the array, to 3.36 ohm with one column and 15.60 ohm with four, so the extraction scores a wider array worse although it holds more cuts.

The 95.8 ohm of the attempts above belongs to the one-finger, one-column cell ``sky130a_nmos_w5_l0p15_f1``, whose strips each face one gate. There Magic lumps the other way. It feeds the whole finger current in at the middle of the finger's width and carries it along the 0.265 um wide source diffusion to the cuts, through 154 ohm for each 0.34 um of cut pitch. Scratch copies of that cell with fewer licons, spread evenly along each strip, were extracted with ``signoff extract`` on a scratch configuration. The same grid, with the strip widths of that cell, was solved beside them.

.. list-table::
   :header-rows: 1

   * - Licons a strip
     - ``signoff extract``
     - Resistor grid
   * - 1
     - 269 ohm
     - 375 ohm
   * - 2
     - 598 ohm
     - 225 ohm
   * - 4
     - 271 ohm
     - 66 ohm
   * - 8
     - 107 ohm
     - 30 ohm
   * - 14
     - 95.8 ohm
     - 18.1 ohm

The grid falls toward 185/N ohm as the cuts grow in number. The extraction reads two cuts at the ends of the finger as worse than one in the middle, and 14 cuts as 2.8 times better than one.

The netlist that ``signoff sim`` runs at slow_hot carries the typical wiring, with 185 ohm for each licon. The bench deck that ``signoff sim signoff/sky130_tile.toml mos --corner CORNER`` writes on the sources of commit f396c1c was rerun in ngspice with Magic's 11.52 and 17.04 ohm branches set to 3.91 and 11.41 ohm, so that each finger sees the grid's figures. The drift falls to 0.25 % at typical, 2.53 % at slow_hot and 0.47 % at fast_cold. An exact extraction would therefore still leave the row unmet at slow_hot with this layout.

A fourth layout, with four contact columns from a scratch copy of the generator of commit f396c1c, was extracted and run with ``signoff sim`` under the bench device's name. Its source wiring reads 2.36 ohm and its drift 2.01 % at typical, 3.41 % at slow_hot and 2.60 % at fast_cold, worse than three columns through the growth of the diffusion branch. Metal1 straps with vias over the whole finger are already drawn by the generator, since li1, Metal1 and Metal2 cover each strip with full mcon and via1 arrays.

``signoff/pending`` therefore holds two rows. The row ``mos_drift`` stays unmet with its best figure and all four attempts, since the layout misses it even with exact wiring. A ``tool:`` row records what the extraction does. Magic's extresist, as ``signoff extract`` runs it, joins each finger's terminal to the middle of a three-column contact array through 11.52 ohm of n+ sheet that the array's own cuts short. A shared finger reads 22.0 ohm against 14.4 ohm from a distributed solution with the same kit values. For a one-column strip that faces one gate it feeds the finger's current in at one point and reads 95.8 ohm against 18.1 ohm.
