# Hebrix

Hebrix is a Python library of analog layout primitives written on klayout.db. Each primitive is described by one parameter set, from which Hebrix draws the layout, writes the SPICE subcircuit and writes the xschem symbol, so the three can't drift apart. The kit module maps the parameter set to the kit's devices, layers and rules. Two kits are drawn from the same parameter sets, IHP SG13G2 (`sg13g2`) and SkyWater SKY130A (`sky130a`).

The primitives built so far are the multi-finger MOS, the matched pair, the cascoded current mirror, the resistor array, the MIM capacitor array and the substrate and well guard rings. They are laid into one test tile for each kit, generated from the same list, and `signoff` judges both tiles after extraction.

The proving block is a wideband inductorless noise-cancelling LNA on SG13G2 at 1.2 V, with its output buffer, drawn from these primitives. Its guide is `doc/lna.rst`. `signoff/lna.toml` holds its extracted layouts to its specification at seven corners.

## Building and testing

You need the tools below on your PATH and `PDK_ROOT` set to the folder that holds the kits. The scripts stop with a message that names `PDK_ROOT` when it is not set. Then two commands do everything.

| Command | What it does |
|---|---|
| `make` | creates `.venv`, installs the Python packages and builds every GDS, netlist, symbol and bench deck under `build/`, the LNA's with `make lna` |
| `make test` | runs pytest, runs the kit's KLayout LVS on every SG13G2 cell and on both LNA blocks (`make lvs-klayout`), runs the wide-metal spacing rule and the substrate ring rule on every SG13G2 cell (`make rules`), runs `signoff run` on every configuration, the LNA's extracted layouts among them, and prints `signoff/pending` |
| `make signoff-schematic` | holds the LNA's rows on its schematic instead, for the schematic column beside the extracted one, and leaves the report in `build/signoff/lna_schematic/` |
| `make signoff-allowance` | holds the LNA's rows on its schematic with the wiring allowance of a compact layout, and leaves the report in `build/signoff/lna_allowance/` |
| `make crossings` | runs the LNA's shortest benches on the schematic with the wiring allowance at the crossed corners of `signoff/lna_crossings.toml` |
| `make budget` | measures the extracted LNA's wiring against the budgets of the wiring allowance, on the netlist of the last `signoff run signoff/lna.toml` |

`make test` fails when a test fails, when a cell does not match in the KLayout LVS, when a cell breaks the wide-metal spacing rule or has no closed substrate ring around its core, or when a sign-off verdict is FAIL or ERROR. `.ci/run` runs `make test` with an empty HOME and checks each verdict again.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows over corners. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | the benches, run by `signoff` and by the tests |
| xschem | netlisting the benches in `benches/` with the kit's xschemrc |
| KLayout 0.30 | the kit's LVS deck, run through `$PYTHON_EXE` |
| Magic and Netgen | extraction inside `signoff` |
| Python 3.11 | the library, with klayout and numpy from PyPI in `.venv` |
| IHP SG13G2 kit | models, layer map, rule decks and xschem symbols, under `$PDK_ROOT/ihp-sg13g2` |
| SkyWater SKY130A kit | models, layer map, Magic rules and xschem symbols, under `$PDK_ROOT/sky130A` |

The PyPI wheel `klayout` stands in for KLayout's own Python in the build, since the library needs only klayout.db.

## Using the library

```python
from hebrix import kits, netlist, symbol
from hebrix.primitives import mos

kit = kits.load("sg13g2")  # or "sky130a"
block = mos.mos(kit, {"kind": "nmos", "w": 5.0, "l": 0.13, "fingers": 10})
block.cell.write("nmos.gds")
print(netlist.write(block))
```

Lengths are in um and must lie on the kit's 5 nm grid. A parameter that the kit can't draw raises a `ValueError` that names the parameter, the value and the limit. Nothing is snapped. The limits of each kit, and the sweep that checks them against DRC and LVS, are in the generator limits note in `doc/`.

| MOS parameter | Meaning | Default |
|---|---|---|
| `kind` | `nmos` or `pmos` | |
| `w` | width of one finger | |
| `l` | gate length | |
| `fingers` | number of gates | |
| `gate` | gate contacts on `one` side or on `both` | `one` |
| `columns` | contact columns on each source and drain, 1 to 3 | 1 |
| `tie_width` | width of the bulk tie ring | 0.5 |
| `bus_width` | width of the Metal2 source and drain buses | 1.0 |

The MOS cell has the ports D, G, S and B, labelled on metal in its top cell. An nmos is tied by a substrate ring and a pmos by a well ring. With an even finger count both outer diffusions are sources, as the kit's model assumes. On SKY130A the diffusions, taps and gates reach Metal1 through licon, li1 and mcon.

More contact columns lower the source and drain resistance at the cost of a wider diffusion. You need three on SKY130A for a wide device to come near the kit device's current, because each diffusion licon there is 185 ohm. The figures are in the MOS drift note in `doc/`.

| Pair parameter | Meaning | Default |
|---|---|---|
| `kind` | `nmos` or `pmos` | |
| `w`, `l` | width of one finger and gate length | |
| `fingers` | fingers of each device | |
| `style` | `common_centroid` or `interdigitated` | |
| `dummies` | dummy gates at each end, 0 to 4 | 1 |
| `tie_width`, `bus_width` | as for the MOS | 0.5, 1.0 |

A pair cell has the ports D1, D2, G1, G2, S and B. Each device is made of two-finger units that share their sources. The common-centroid style places the units ABBABAAB, which is ABBA followed by its mirror, so it takes a multiple of 8 fingers per device. Then each device ends the row once and every source strip carries the same share of both devices. Plain ABBA puts both row ends on A. On SKY130A a plain ABBA pair of 4 fingers gave 760 uV of offset where the ABBABAAB pair of 8 gives 33 uV. The interdigitated style places ABAB and takes any even count. The drains of A run down to a Metal2 bus and those of B up to another, so both see the same strap length and vias. The sources meet on a Metal3 bus across the middle of the row. Dummies have drain and source on S and gate on B, and the netlist lists them as one device, because the sign-off's LVS does not drop them.

| Mirror parameter | Meaning | Default |
|---|---|---|
| `kind` | `nmos` or `pmos` | |
| `w`, `l` | width of one finger and gate length of a mirror unit | |
| `ratio` | output units for each reference unit, 1 to 16 | |
| `cascode_w`, `cascode_l` | the same for the cascodes | |
| `dummies` | dummy gates at each end of the mirror row, 0 to 4 | 1 |
| `tie_width`, `bus_width` | as for the MOS | 0.5, 1.0 |

A mirror cell has the ports IN, OUT, CASC, S and B. Every unit is two fingers. The reference unit and the output units share one diffusion and one Metal2 source bus, so each unit sees the same source wiring. IN is diode-connected, as it joins the drain of the reference cascode to the mirror gates. CASC biases both cascodes, which sit below the mirror row on diffusions of their own. The dummies have drain and source on S and gate on IN.

| Resistor parameter | Meaning | Default |
|---|---|---|
| `w`, `l` | body width and length of one unit | |
| `units` | units of each group, for example `[1, 2]` | |
| `wiring` | the units of a group in `series` or in `parallel` | `series` |
| `order` | `common_centroid` or `interdigitated` | `common_centroid` |
| `dummies` | dummy units at each end of the row, 0 to 4 | 1 |
| `tie_width` | width of the substrate ring | 0.5 |

A resistor array is one row of equal straight units, `rppd` on SG13G2 and `sky130_fd_pr__res_xhigh_po` on SKY130A, all in one orientation. SKY130A offers only the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um. The cell has a pair of ends for each group, A1 and B1, A2 and B2 and so on, on Metal3 tracks above and below the row, and B on the substrate ring. The dummies have both ends on B. The common-centroid order mirrors the row about its middle, so it takes at most one group with an odd count. The interdigitated order spreads each group evenly along the row.

| Capacitor parameter | Meaning | Default |
|---|---|---|
| `w`, `l` | the dielectric of one unit, which is the extracted size | |
| `units` | units of each group, for example `[1, 4]` | |
| `dummy_tie` | the dummies' plates on the substrate ring (`substrate`) or on BOT1 (`bot`) | `substrate` |
| `tie_width` | width of the substrate ring | 0.5 |

A capacitor array is a square grid of equal MIM units, `cap_cmim` on SG13G2 and `sky130_fd_pr__cap_mim_m3_1` on SKY130A, inside a ring of dummy units. The core is the smallest odd square that holds every unit. Its units are placed in pairs about the centre, so each group's centroid is the centre and at most one group may have an odd count. The cell has TOP and BOT for each group, TOP1, BOT1, TOP2, BOT2 and so on, and B on the substrate ring. Each unit drops its top plate to a pad beside it, and straps run from both plates across the channel below its row, where each net has its own track. Every unit, dummies included, has the same straps, so each sees the same wiring.

| Ring parameter | Meaning | Default |
|---|---|---|
| `kind` | `substrate` (p+ tap) or `well` (n+ tap in NWell) | |
| `width` | width of the tap | |
| `inner_width`, `inner_height` | the free box inside the ring | |
| `net` | name of the ring's port | VSS or VDD |

## Repository

| Path | Contents |
|---|---|
| `hebrix/` | the library: kits, drawing, primitives, netlists, symbols, tiles, the KLayout LVS runner, the SPICE netlist reader, and the ngspice runner and figure reader that every script and test uses |
| `tiles/tile.toml` | the parameter sets of both test tiles, with per-kit values where the kits differ |
| `benches/` | one folder of xschem testbenches for each kit, the wiring hand check, the headroom command bench, and in `benches/lna/` the LNA's testbenches, headroom descriptions, post scripts and the `cancel_off` command bench |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest, with `cases/` for inputs written here and `faults/` for planted-bug patches |
| `rules/` | the project's own KLayout rule scripts |
| `lna/` | the LNA: its parameter sets, the cell builder `lna/cells.py`, the schematics and their writer `lna/schematics.py`, the symbols of both blocks, the layout script `lna/layout.py`, the hand analysis `lna/analysis.py`, the corner table writer `lna/corner_table.py`, the parasitic share study `lna/parasitics.py`, the wiring allowance `lna/allowance.py` and the wiring budget `lna/budget.py` |
| `doc/` | the test tiles and their results, the generator limits, the design review, the MOS drift note, the device-size peer check, the LNA guide, its hand analysis and its figures on the schematic and after extraction |
