Device-size peer check
======================

The peer check draws the same SG13G2 MOS twice, once with Hebrix and once with IHP's ``SG13_dev`` PCell, extracts both with ``signoff extract`` and compares the device sizes that the extraction reads from each. It tells you whether a Hebrix device is the size its parameter set says, measured against the kit's own generator.

How the two drawings are made
-----------------------------

Each case gives the kind, the width of one finger, the gate length and the number of fingers. Hebrix draws it with ``hebrix.primitives.mos.mos``. The nmos comes with its own substrate ring. The pmos comes with a well ring, and ``hebrix.tile.guarded`` puts a substrate ring around it.

The PCell copy is built at run time and never committed. ``hebrix.peer`` runs ``klayout -zz`` once with ``KLAYOUT_PATH`` set to the kit's KLayout folder, asks the ``nmos`` or ``pmos`` PCell for the total width, the length and the gate count, and keeps a static copy of each device. The PCell leaves its gates and its source and drain strips apart, so ``hebrix.peer`` joins the gates with a contacted poly bar and the sources and drains with Metal2 buses, as Hebrix does. It then draws the same tie rings as Hebrix at the same clearance, a substrate ring for the nmos and a well ring inside a substrate ring for the pmos.

Both cells carry the ports D, G, S and B, and the pmos also VSS, labelled on metal in their top cells. Their names begin with ``peer_hebrix_`` and ``peer_pcell_``, because the sign-off tool takes a name beginning with ``sg13_`` for a kit device. The schematic of each cell holds one kit card, such as ``XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2``.

Running the check
-----------------

You need ``klayout``, ``signoff`` and the kit under ``$PDK_ROOT``. From the project's root, run

.. code-block:: sh

   .venv/bin/python -m hebrix.peer

It empties and fills ``build/peer/study/`` with the GDS, the schematics and the configuration ``peer_study.toml``, and ``signoff extract`` writes each cell's netlist to ``build/extracted/``. The run takes a few seconds. It prints a table of the cases and ends with the number that match.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - every case matches
   * - 1
     - at least one case misses, and the last line names it
   * - 2
     - a step could not run, such as a tool that failed, a missing netlist or a line that can't be read

``signoff extract`` also matches each layout against its schematic and fails when they differ, so a cell that is not the device its card says stops the run.

How the netlists are compared
-----------------------------

Magic gives each finger its own instance, so ``hebrix.peer`` merges the instances of a cell. It sums w, counts the fingers, and requires one model and one length for all of them. The two cells agree when their models are equal and their total w, l and finger count lie within 1 % of the larger of the two. The PCell must also show the sizes it was asked for.

The table gives ad and pd for the diffusions on the D port and as and ps for those on the S port, summed over the fingers, whichever terminal Magic names first. Magic splits a diffusion between two gates in half and counts the gate edge into the perimeter. A line that the reading does not know, a device that is not the case's kit device or that does not sit between D and S, and a netlist with no device all stop the run.

Results
-------

The figures below come from ``.venv/bin/python -m hebrix.peer`` on the sources of this commit. Every case matches, and the extracted sizes of the two drawings are equal in every figure.

.. list-table::
   :header-rows: 1

   * - Case
     - Drawn by
     - Total w (um)
     - l (um)
     - Fingers
     - ad (um2)
     - as (um2)
     - pd (um)
     - ps (um)
   * - ``nmos_w1_l0p13_f1``
     - Hebrix
     - 1
     - 0.13
     - 1
     - 0.34
     - 0.34
     - 2.68
     - 2.68
   * -
     - PCell
     - 1
     - 0.13
     - 1
     - 0.34
     - 0.34
     - 2.68
     - 2.68
   * - ``nmos_w1_l0p13_f2``
     - Hebrix
     - 2
     - 0.13
     - 2
     - 0.38
     - 0.68
     - 2.76
     - 5.36
   * -
     - PCell
     - 2
     - 0.13
     - 2
     - 0.38
     - 0.68
     - 2.76
     - 5.36
   * - ``nmos_w1_l0p13_f10``
     - Hebrix
     - 10
     - 0.13
     - 10
     - 1.9
     - 2.2
     - 13.8
     - 16.4
   * -
     - PCell
     - 10
     - 0.13
     - 10
     - 1.9
     - 2.2
     - 13.8
     - 16.4
   * - ``nmos_w5_l0p13_f1``
     - Hebrix
     - 5
     - 0.13
     - 1
     - 1.7
     - 1.7
     - 10.68
     - 10.68
   * -
     - PCell
     - 5
     - 0.13
     - 1
     - 1.7
     - 1.7
     - 10.68
     - 10.68
   * - ``nmos_w5_l0p13_f2``
     - Hebrix
     - 10
     - 0.13
     - 2
     - 1.9
     - 3.4
     - 10.76
     - 21.36
   * -
     - PCell
     - 10
     - 0.13
     - 2
     - 1.9
     - 3.4
     - 10.76
     - 21.36
   * - ``nmos_w5_l0p13_f10``
     - Hebrix
     - 50
     - 0.13
     - 10
     - 9.5
     - 11
     - 53.8
     - 64.4
   * -
     - PCell
     - 50
     - 0.13
     - 10
     - 9.5
     - 11
     - 53.8
     - 64.4
   * - ``pmos_w1_l0p13_f1``
     - Hebrix
     - 1
     - 0.13
     - 1
     - 0.34
     - 0.34
     - 2.68
     - 2.68
   * -
     - PCell
     - 1
     - 0.13
     - 1
     - 0.34
     - 0.34
     - 2.68
     - 2.68
   * - ``pmos_w1_l0p13_f2``
     - Hebrix
     - 2
     - 0.13
     - 2
     - 0.38
     - 0.68
     - 2.76
     - 5.36
   * -
     - PCell
     - 2
     - 0.13
     - 2
     - 0.38
     - 0.68
     - 2.76
     - 5.36
   * - ``pmos_w1_l0p13_f10``
     - Hebrix
     - 10
     - 0.13
     - 10
     - 1.9
     - 2.2
     - 13.8
     - 16.4
   * -
     - PCell
     - 10
     - 0.13
     - 10
     - 1.9
     - 2.2
     - 13.8
     - 16.4
   * - ``pmos_w5_l0p13_f1``
     - Hebrix
     - 5
     - 0.13
     - 1
     - 1.7
     - 1.7
     - 10.68
     - 10.68
   * -
     - PCell
     - 5
     - 0.13
     - 1
     - 1.7
     - 1.7
     - 10.68
     - 10.68
   * - ``pmos_w5_l0p13_f2``
     - Hebrix
     - 10
     - 0.13
     - 2
     - 1.9
     - 3.4
     - 10.76
     - 21.36
   * -
     - PCell
     - 10
     - 0.13
     - 2
     - 1.9
     - 3.4
     - 10.76
     - 21.36
   * - ``pmos_w5_l0p13_f10``
     - Hebrix
     - 50
     - 0.13
     - 10
     - 9.5
     - 11
     - 53.8
     - 64.4
   * -
     - PCell
     - 50
     - 0.13
     - 10
     - 9.5
     - 11
     - 53.8
     - 64.4

Tests
-----

``tests/test_peer.py`` runs the check on every case and requires equal w, l and finger count. It also draws the Hebrix finger 10 nm wider than the PCell's, at 0.5 um and two fingers, and passes only when the comparison reports it. In that run the extraction read a total w of 1.02 um from Hebrix and 1 um from the PCell. The test folder is ``build/peer/mismatch/``. The other tests read small netlists from ``tests/cases/`` and require that a missing, garbled or empty netlist and a failed tool stop the check.

Finger widths
-------------

IHP's PCell draws a finger under 0.3 um that is no multiple of 10 nm with no contacts, and KLayout does not stop. ``hebrix.peer`` refuses such a case before it calls the PCell.
