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
