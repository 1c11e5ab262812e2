Generator limits
================

Each kit module checks a parameter set before a generator draws it, so that every set it accepts draws a cell that is clean in the kit's DRC and in LVS. The kit module carries the rules that the generators space their shapes by and a limit on each size. The generators take each space from the kit, the wide-metal rules included, and a sweep of random accepted sets checks the limits against what draws clean.

Limits
------

A parameter outside its limit raises a ``ValueError`` that names the parameter, the value, the limit and the rule behind it. The lower limits come from the kit's rules. On SG13G2 the least MIM side is 1.145 um, because a square of 1.14 um stays under the 1.30 um² of MIM.f. The shortest res_xhigh_po body is 0.51 um, because Magic trims 0.08 um off each end of the body before it checks poly.1a. The upper limits of ``bus_width`` come from latch-up. The others are set by the generators.

.. list-table::
   :header-rows: 1

   * - Limit
     - Used for
     - SG13G2
     - SKY130A
   * - ``mos_w``
     - ``w`` and ``cascode_w``
     - 0.30 to 10 um
     - 0.42 to 10 um
   * - ``mos_l``
     - ``l`` and ``cascode_l``
     - 0.13 to 10 um
     - 0.15 to 10 um
   * - ``mos_fingers``
     - gates in one row, dummies included
     - 1 to 64
     - 1 to 64
   * - ``bus_width``
     - the MOS buses
     - 0.20 to 8 um
     - 0.14 to 3 um
   * - ``stacked_bus_width``
     - the pair and mirror buses, which carry a Metal3 landing
     - 0.29 to 8 um
     - 0.37 to 3 um
   * - ``pair_w``
     - ``w`` of a pair
     - 0.48 to 10 um
     - 0.50 to 10 um
   * - ``resistor_w``
     - ``w`` of a resistor unit
     - 0.50 to 20 um
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um
   * - ``resistor_l``
     - ``l`` of a resistor unit
     - 0.50 to 100 um
     - 0.51 to 100 um
   * - ``capacitor_w``, ``capacitor_l``
     - ``w`` and ``l`` of a MIM unit
     - 1.145 to 50 um
     - 1 to 30 um
   * - ``ring_width``
     - ``tie_width`` and the ring's ``width``
     - 0.30 to 6 um
     - 0.25 to 6 um
   * - ``inner_width``, ``inner_height``
     - the free box inside a ring
     - from 0.30 um in a well ring and 0.37 um in a substrate ring, with the areas of Act.e and pSD.l
     - from 0.63 um
   * - ``line``
     - the lines of a coupling array, on a 10 nm step
     - 0.29 um to (s + 1.2 um - space) / 2
     - 0.33 um to (s + 0.28 um - space) / 2

The buses are limited from above because a tall bus pushes the diffusion away from the tie ring. The worst case is a mirror with 10 um cascodes under a 10 um row. There the farthest diffusion lies 13.7 um from a tap contact on SKY130A with 3 um buses, against 15 um in LU.2 and LU.3, and 18.6 um from the substrate tie on SG13G2 with 8 um buses, against 20 um in LU.b. On SKY130A a bus of more than 3 um is also a large Metal2 shape, and the Metal2 next to it falls under the m2.3a spacing.

A ring's inner box is limited by the hole that the ring leaves in its implant, which is 2 × pSD.c1 on SG13G2 and 2 × nsd.5b or psd.5b on SKY130A smaller than the box. A narrower hole is a space error of the implant, pSD.b on SG13G2 and nsd.2 or psd.2 on SKY130A. On SG13G2 the box must also enclose the 0.15 um² of Act.e, and the hole in the pSD of a substrate ring the 0.25 um² of pSD.l. A substrate ring 0.37 um wide inside therefore needs 0.87 um of height, and the message names the least ``inner_height`` for the given ``inner_width``. SG13G2 draws no n+ implant over a well ring's tap, so its well ring only keeps the contact and Act.e. A box that holds a device is far larger than any of these limits.

A pair needs room on each source strip for the Metal3 source landing, and on SG13G2 its source strips at the least length need the Metal2 area of Mn.d, which sets ``pair_w``.

A capacitor array on SG13G2 is also limited by its MIM area. MIM.gR in section 6.11 of the SG13G2 Layout Rules recommends at most 174,800 um² of MIM per chip, and the kit's deck checks it over the whole layout. The kit module counts the MIM of every unit that the generator draws, the ring of dummy units included, and refuses a set whose area passes the rule. Units at the largest ``w`` and ``l`` could reach 302,500 um² in one array, so a set such as ``{"w": 50.0, "l": 50.0, "units": [16, 16]}``, with 81 units and 202,500 um², is refused. An array just under the rule uses the whole chip's MIM, and a layout that holds several arrays must keep their sum under it too. SKY130A's deck has no such rule.

A coupling capacitor needs no matching, so you can leave out its dummies with ``dummies = "none"``. The array then holds one group of up to 16 units in rows as near square as the count allows, and both trunks run along the whole side that ``side`` names, outside the plates. ``side`` is ``"left"`` by default and takes ``"right"``, ``"bottom"`` or ``"top"``. A turned array draws its units with ``w`` across, as every other array does. Four units of 25.75 um take 57.19 by 59.96 um on SG13G2, tie ring included. The kit module refuses such a set with more than one group, because the groups of an array without dummies keep no common centroid. It also refuses ``dummy_tie`` on it, and ``side`` or ``tie`` on an array with dummies, whose trunks always run on the left. Neither kit's MIM rules ask for a substrate tie, so the ring around the array only gives port B its net, and ``tie = "none"`` leaves out both. MIM.gR still counts every unit, though 16 units of 50 um hold 40,000 um² and stay under it. The cell name carries ``_d0_`` and the side, as in ``sg13g2_cap_w25p75_l25p75_u4_d0_left``, and ends in ``_notie`` without the ring.

The straps, tracks and trunks of an array are drawn at the least width that their stacks of cuts need, 0.29 um on SG13G2 and 0.33 um on SKY130A. A coupling array may ask for wider ones with ``line``, in um, on a 10 nm step, and its stacks then hold more cuts. This lowers the resistance from each plate to the trunk, which is in series with the signal. Four units of 25.75 um with ``line = 2.0`` take 60.76 by 64.40 um on SG13G2. The kit module refuses a ``line`` under the least width or off the step, and any ``line`` on an array with dummies. The cell name ends in ``_line`` and the width, as in ``sg13g2_cap_w25p75_l25p75_u4_d0_right_line2``.

Each unit takes both plates down to its straps through two landings of the line's width, which sit side by side under the unit's bottom plate. The top plate's landing and its pad stay inside the bottom plate's width, and the bottom plate's tab keeps the landing space from them on both metals of the stack. The side s that the landings share is ``w`` on an array with its trunks on the left or right and ``l`` on one turned to the bottom or top. The bottom plate reaches 0.6 um past s on each side on SG13G2 (MIM.c) and 0.14 um on SKY130A (capm.3). The landing space is the wide-metal space of the line, 0.21 um up to 0.39 um, 0.24 um and 0.60 um past 10 um on SG13G2, and 0.30 um, or 0.40 um past 3 um, on SKY130A. So the least unit takes lines up to 1.05 um on SG13G2 and 0.49 um on SKY130A, and a unit of 5 um up to 2.98 um and 2.49 um. A wider line raises a ``ValueError`` that names ``line``, its value, the limit and the side it was taken from. The landing of the top plate faces the bottom plates above and below it over the line's width, so a line past 10 um on SG13G2 also keeps the 0.60 um of Mn.f from them. No set of the tiles or the LNA uses a line near its limit, since the LNA's coupling arrays keep their dummies and the tiles' only line is 1 um on units of 15 um.

Wide metal
----------

Each kit module carries the wide-metal spacing rules of every metal the generators draw, each with its width, its parallel run and its space. ``Kit.space`` gives the space beside a line of a given width over a given run, and ``Kit.widest`` gives the widest lines on a pitch that keep that space.

.. list-table::
   :header-rows: 1

   * - Kit
     - Rule
     - Layers
     - Wider than
     - Run over
     - Space
   * - SG13G2
     - M1.e
     - Metal1
     - 0.30 um
     - 1 um
     - 0.22 um
   * - SG13G2
     - M1.f
     - Metal1
     - 10 um
     - 10 um
     - 0.60 um
   * - SG13G2
     - Mn.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - SG13G2
     - Mn.f
     - Metal2 to Metal5
     - 10 um
     - 10 um
     - 0.60 um
   * - SG13G2
     - TM2.bR
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um
   * - SKY130A
     - m1.3b, m2.3b
     - met1, met2
     - 3 um
     - any
     - 0.28 um
   * - SKY130A
     - m3.3d
     - met3
     - 3 um
     - any
     - 0.40 um

The generators keep the Metal1 source and drain strips just under the first wide width, so that the gate strap needs only the plain space. The Metal2 strips carry the finger current, so they are drawn as wide as their space allows for their width and run. They stop at the last wide width, because past it SKY130A adds the m2.3a space around every large shape and SG13G2 asks for 0.6 um. A long-gate device on SKY130A therefore has 3 um strips, and one on SG13G2 has strips up to 10 um wide at 0.24 um. The buses keep the wide space from the strip ends.

The kit's KLayout deck for SG13G2 does not flag M1.e, M1.f, Mn.e or Mn.f between two lines that are both wide. You can see this with two 0.67 um Metal2 lines 0.21 um apart, which pass the deck. ``make rules`` therefore runs ``rules/wide_metal_spacing.py`` on every SG13G2 cell, and ``signoff/pending`` carries a ``tool:`` row that says so.

Sweep
-----

``python -m hebrix.sweep --kit KIT --count N --seed S`` draws N parameter sets of each primitive that the kit module accepts, with at least a fifth of the values at the ends of their limits. It writes the cells and a configuration under ``build/sweep/``, and ``signoff run build/sweep/sweep_KIT.toml --only drc,lvs`` judges them. A set that the kit module accepts but that raises while drawing is reported and fails the command.

The deck adds up the MIM of every cell in a configuration for MIM.gR, so on SG13G2 the sweep splits its cells into as many configurations as their MIM needs. It fills each configuration in the order the cells were drawn and starts the next one at the cell that would take the sum past the rule. The first is ``sweep_sg13g2.toml`` and the others are ``sweep_sg13g2_2.toml``, ``sweep_sg13g2_3.toml`` and so on, and the command lists them all. Run ``signoff`` on each. Capacitor cells do not get configurations of their own, because twelve capacitor cells alone can pass the rule. A capacitor sweep with seed 3 and 12 sets holds 223,093 um² of MIM. With all 12 cells in one configuration each fails MIM.gR, and in the two configurations of 2 and 10 cells that the sweep writes all 12 pass ``drc``.

The first sweep ran with seed 1 and 25 sets of each primitive, after the strips were spaced by the wide-metal rules but before the limits above. It found Via2 arrays of neighbouring source strips closer than V2.b1, a pair source strip under Mn.d, mirror cascodes whose poly and implant came too close to the mirror row on thin buses, m2.3a spaces and LU.2 and LU.3 distances on buses over 3 um, and via landings that did not fit on thin buses. A second sweep with seed 2 and 40 sets passed both decks, but the wide-metal rule found a notch between two neighbouring source strips of a mirror that ran longer than the finger. Each led to a limit or a change above. The parameter sets of the wide-metal failure report that started this work are cells of both test tiles.

.. list-table::
   :header-rows: 1

   * - Run
     - Kit
     - Cells
     - drc
     - lvs
     - Wide-metal rule
   * - seed 3, 40 sets of each primitive
     - SG13G2
     - 160
     - 160 pass
     - 160 pass
     - clean
   * - seed 3, 40 sets of each primitive
     - SKY130A
     - 160
     - 160 pass, both decks
     - 160 pass
     - not run, SG13G2 only

A sweep of the resistor array alone, with seed 4 and 30 sets on each kit, first found the stubs and tracks of units with a width of an odd number of 5 nm steps off the 5 nm grid. With that mended, all 30 cells of each kit pass ``drc`` and ``lvs``, and the SG13G2 cells pass the wide-metal rule.

A sweep of the capacitor array alone, with seed 5 and 12 sets on each kit, passes ``drc`` and ``lvs`` in every cell.

The coupling arrays have a sweep primitive of their own, ``coupling``, so that ``--primitives capacitor coupling`` draws both kinds of array. Each set takes one group of 1 to 16 units, a random side and ``tie``, and a line at the least, at its limit, one 10 nm step under the limit, between the two or at the default. In half the sets the side across the landings lies between the least unit and twice that, where the limit is tightest. The sweep puts a cell without its own tie ring in a substrate ring, and keeps that ring the wide Metal1 space from the cell where the cell's Metal1 is wide, as the tracks of a coupling array on SKY130A are with lines past 3 um.

Sweeps of accepted sets found coupling arrays whose lines were wide against the unit. The top plate's landing overlapped the bottom plate's tab and shorted TOP1 to BOT1, or came closer to it than the metal space. A well ring with an inner box 0.6 um wide failed the 0.38 um space of the n+ implant on SKY130A, which the deck reports as nsdm.1. The limits above mend both. A sweep with seed 8 and 30 sets of each of ``capacitor`` and ``coupling`` on each kit then found M5.f between the landing of a line past 10 um and the bottom plates next to it on SG13G2. With that mended, the sweep gives the results below.

.. list-table::
   :header-rows: 1

   * - Run
     - Kit
     - Cells
     - Configurations
     - drc
     - lvs
     - Wide-metal rule
   * - seed 8, 30 sets of ``capacitor`` and 30 of ``coupling``
     - SG13G2
     - 60
     - 2, of 15 and 45 cells
     - 60 pass
     - 60 pass
     - clean
   * - seed 8, 30 sets of ``capacitor`` and 30 of ``coupling``
     - SKY130A
     - 60
     - 1
     - 60 pass, both decks
     - 60 pass
     - not run, SG13G2 only

The resistor's stubs from head to track were then drawn as wide as the head allows, with a row of Via2 cuts, so that a head that carries milliamperes meets its track through more than one cut. The stub keeps the wide-metal space from the next unit's head over the stub's whole run and stays under the last wide-metal width, past which SKY130 adds the m2.3a halo. A sweep of the resistor array alone with seed 6 and 30 sets on each kit first found Mn.e between neighbouring stubs of SG13G2, measured over the head's height only, and m2.3a around SKY130 stubs of 5.7 um. With both mended, all 30 cells of each kit pass ``drc`` and ``lvs``, and the SG13G2 cells pass the wide-metal rule.

The figures come from the sweep of the sources of this commit, judged by ``signoff run build/sweep/sweep_KIT.toml --only drc,lvs``. The sweep is not part of CI, since it takes about ten minutes.
