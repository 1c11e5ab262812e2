Test tiles
==========

Each kit has one test tile, drawn from the parameter sets of ``tiles/tile.toml`` with only the kit changed. The tile holds the MOS, the pairs, the mirrors, the resistor and capacitor arrays and the rings, each inside the rings a real block would give it, and each is also its own cell in the sign-off configuration. The tile's benches measure one instance of each primitive after extraction.

Beside the cells that the benches measure, each tile holds MOS cells at the largest width and length that the kit modules accept, and MOS, pair and mirror cells with long gates and wide fingers, whose strips pass the wide-metal widths. The generator limits note explains them.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Device
     - Set-up
     - Figure
   * - ``mos``
     - 10-finger nmos, 5 um fingers, minimum length
     - drawn device beside the kit device of the same size at Vgs = Vds = vdd/2
     - ``current_drift_pct``
   * - ``pair``
     - common-centroid nmos pair, 8 fingers of 2 um, l = 0.5 um
     - 200 uA tail, 3 kohm loads, both gates at vdd/2, a Newton search of five steps on the second gate
     - ``offset_uv``
   * - ``mirror``
     - 1:4 cascoded nmos mirror, 2 um fingers, l = 1 um, cascodes at l = 0.5 um
     - 20 uA into IN, OUT at vdd/2, CASC 0.3 V above IN
     - ``ratio_error_pct``, and ``rout_mohm`` from a 10 mV step of OUT
   * - ``resistor_array``
     - array of one unit against two in series, rppd w = 1 um on SG13G2 and res_xhigh_po w = 1.41 um on SKY130A, l = 5 um
     - both low ends at vdd/2, 10 uA into the one-unit group and 5 uA into the two-unit group, so that both groups see the same voltage
     - ``ratio_error_pct``, and each group's resistance
   * - ``cap_array``
     - array of one 15 by 15 um MIM unit against four, inside a ring of dummy units
     - each group driven in turn with 1 V of AC at 1 MHz on vdd/2, every other net at AC ground, the capacitance taken from the current
     - ``ratio_error_pct``, and each group's capacitance

On SKY130A the ``mos`` bench measures the device with three contact columns, as the MOS drift note explains.

Results
-------

The figures below come from ``signoff run signoff/sg13_tile.toml`` and ``signoff run signoff/sky130_tile.toml`` on the sources of this commit. Every cell of both tiles passes ``drc``, ``lvs`` and ``pex``, and every SG13G2 cell also matches in the kit's KLayout LVS (``make lvs-klayout``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Kit
     - typical
     - slow_hot
     - fast_cold
   * - ``mos_drift``
     - 2 %
     - SG13G2
     - 0.86
     - 0.48
     - 1.47
   * - 
     - 
     - SKY130A
     - 1.74
     - 3.27
     - 2.13
   * - ``pair_offset``
     - 300 uV
     - SG13G2
     - 8.3
     - 8.4
     - 8.2
   * - 
     - 
     - SKY130A
     - 33.1
     - 33.2
     - 32.9
   * - ``mirror_ratio``
     - 1 %
     - SG13G2
     - 0.45
     - 0.37
     - 0.64
   * - 
     - 
     - SKY130A
     - 0.11
     - 0.12
     - 0.12

   * - ``resistor_ratio``
     - 0.5 %
     - SG13G2
     - 0.015
     - 0.013
     - 0.017
   * - 
     - 
     - SKY130A
     - 0.067
     - 0.058
     - 0.078

   * - ``capacitor_ratio``
     - 1 %
     - SG13G2
     - 0.46
     - 0.42
     - 0.51
   * - 
     - 
     - SKY130A
     - 0.23
     - 0.20
     - 0.25

``mos_drift`` on SKY130A is the one unmet row. It stays in ``signoff/pending`` with its best figure. The SG13G2 tile ends SIGNOFF PASS, and the SKY130A tile ends SIGNOFF OPEN on that row alone.

Capacitor unit size
-------------------

The wiring and the coupling between neighbouring top plates add about the same capacitance to every unit, so they weigh less on larger units. Three unit sizes were run with ``signoff sim`` on the ``cap_array`` bench, on the sources of commit 574431d with the tile's unit set to each size in turn, and the tile keeps the largest.

.. list-table::
   :header-rows: 1

   * - Unit
     - SG13G2 at fast_cold
     - SKY130A at fast_cold
   * - 5 by 5 um
     - 1.68 %
     - 0.89 %
   * - 10 by 10 um
     - 0.78 %
     - 0.39 %
   * - 15 by 15 um
     - 0.51 %
     - 0.25 %

Hand checks
-----------

Five figures are compared with a hand calculation or a second simulation in pytest.

.. list-table::
   :header-rows: 1

   * - Test
     - Figure
     - Bench
     - Hand
   * - ``test_mos_drift.py``
     - SG13G2 drift at typical
     - 0.855 %
     - 0.858 %
   * - ``test_pair_offset.py``
     - SG13G2 offset at typical, from the extracted source and drain resistances of each device
     - 8.28 uV
     - 8.26 uV
   * - ``test_mirror_rout.py``
     - SG13G2 output resistance at typical, (gm4 + gmb4)·ro4·ro2 + ro4 + ro2 from the kit's values
     - 0.590 Mohm
     - 0.588 Mohm
   * - ``test_resistor_bench.py``
     - SG13G2 resistance of the one-unit group at typical, from the kit's sheet and end resistance at the drawn w and l with the extracted wiring
     - 1383.0 ohm
     - 1383.03 ohm
   * - ``test_cap_bench.py``
     - SG13G2 capacitance of the one-unit group at typical, from the model's area and perimeter capacitance at the drawn size with the extracted wiring capacitance
     - 356.49 fF
     - 356.49 fF
