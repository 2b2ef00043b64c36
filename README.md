# gonsa

gonsa sizes, draws and proves a fully differential charge-sensitive amplifier (csa) for a 10 pF photomultiplier on SKY130 at 1.8 V, and the first integrator of a switched-capacitor delta-sigma modulator beside it. It is a Python package that turns a specification file into gm/ID tables, a sizing with predicted figures, xschem schematics with their testbenches, and layouts drawn with Magic's device generators and placed with KLayout.

The csa is drawn whole, with every device in a matched group, and signoff judges its layout after extraction. The cell `input_pair` is a test cell of the input pair's array alone. The gm/ID and noise tables are built for four devices at every corner, as the manual The gm/ID tables describes. `gonsa size` sizes the whole csa from specs/csa.toml on those tables, on the kit's passive values and on Pelgrom coefficients that gonsa measures, and predicts every row at every corner and crossing, as the manual The csa sizing describes. Everything else of the plan is listed as not built yet in signoff/pending.

## Set-up

On a fresh machine of the project's kind, run the main job, which builds the tables and every layout and netlist from source:

    make

and the tests:

    make test

Both create a virtual environment in .venv and install gonsa into it. Build output goes to build/.

## Tools

The project needs these tools on PATH and the SKY130 kit under PDK_ROOT.

| Tool | Used for |
| --- | --- |
| signoff | the project's sign-off: DRC, LVS, extraction, benches and planted faults |
| magic | device cells from the kit's generators |
| klayout (Python module) | placement, wiring and the layout check |
| xschem | schematics and their netlists |
| ngspice | simulation and the gm/ID tables |
| netgen | LVS, run by signoff |

`signoff run signoff/csa.toml` judges the csa. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints.

## Flow

| Stage | Command | Output |
| --- | --- | --- |
| tables | gonsa tables | build/tables/DEVICE__CORNER.npz, and with --plot the figures in build/tables/plots |
| lookup | gonsa lookup DEVICE --length L --vds V --gm-id G | every column of the device at that bias point, or the width for --current |
| passives | gonsa passives | build/passives/values.json, the kit's resistors and MIM capacitor at every corner |
| pelgrom | gonsa pelgrom | build/pelgrom/coefficients.json, Pelgrom coefficients from the kit's mismatch models |
| size | gonsa size specs/csa.toml | build/csa/sizing.json and report.md, the sized csa and its predicted figures; --explain prints each choice |
| schematic | gonsa schematic --cell input_pair, gonsa schematic --cell csa | build/schematic/input_pair.sch, csa.sch and csa.sym, and their netlists |
| benches | gonsa benches | build/benches/BENCH.sch and the deck BENCH.spice of every bench of the csa |
| post | gonsa post BENCH | the figures of a bench run, from the raw files in $SIGNOFF_DIR or --folder |
| compare | gonsa compare | the prediction held to ngspice at every corner, each miss printed; --crossings runs the crossings |
| layout | gonsa layout, gonsa layout --cell csa | build/layout/input_pair.gds, and build/layout/csa.gds with the size of each group in csa.json |
| check | gonsa check-layout build/layout/input_pair.gds, gonsa check-layout build/layout/csa.gds --cell csa | centroid, point symmetry, guard ring and dummy figures of the pair, and of every group of the csa |
| signoff | signoff run signoff/csa.toml | build/signoff/csa/report.json |

`make` runs the tables, size, layout, schematic and benches stages, `make size` builds the passive values and the Pelgrom coefficients first, `make check` runs the layout check, `make compare` the comparison with ngspice, `make crossings` the benches at the crossings outside CI, and `make signoff` the sign-off. The csa schematic and benches describes the benches and the comparison.

## Source

Each stage that any block uses sits at the top of the package or in a small package of its own, and each block has a package of its own.

| Folder or module | Holds |
| --- | --- |
| gonsa/kit.py, gonsa/spec.py | the kit's devices and corners, and the specification file |
| gonsa/tables/ | the table grid, the table build, the lookup and the plots |
| gonsa/passives/ | the kit's resistor and capacitor values and their measurement |
| gonsa/pelgrom.py | the Pelgrom coefficients and their measurement |
| gonsa/ngspice.py, gonsa/spice.py, gonsa/rawfile.py | ngspice runs of the measurements and of the corner decks, and raw files |
| gonsa/network.py, gonsa/loopgain.py, gonsa/encbench.py | small-signal networks, Tian's loop gain and the ENC of a noise run |
| gonsa/xschem.py, gonsa/schematic.py, gonsa/pair.py | xschem files and netlisting, the `gonsa schematic` command and the input-pair array |
| gonsa/layout/ | the input pair's drawing and the layout check |
| gonsa/csa/ | the csa's sizing, schematic, benches, their figures and the comparison |

The csa's sizing is split by what it does. devices.py holds the device records and the table access at one corner, sizing.py sizes the devices at the design point, operating.py solves the operating point, loops.py, noise.py and offset.py analyse it, predict.py gives the figures of one case, search.py chooses the currents and VOCM, judge.py holds the figures to the rows, and report.py is the `gonsa size` command.

## Input-pair array

| Parameter | Value |
| --- | --- |
| device | sky130_fd_pr__pfet_01v8_lvt, L = 0.35 um |
| unit | two fingers of 5 um, source shared in the middle, gates contacted at the top |
| active units | 10 rows of 20, 100 for M1 (A) and 100 for M2 (B) |
| dummies | one unit at both ends of every row, one row above and one below |
| rings | n-tap guard ring tied to VDD, p-tap ring tied to VSS around it |

The test cell has 100 units a device. The csa's layout draws the pair at the sizing's 224 units a device in the same pattern (The csa layout, section Matched groups).

A unit at row r and column c belongs to M1 when r + floor(c/2) is even, which makes each device point-symmetric about the array centre. Gates, drains and the common source run on metal2 tracks of equal length that span the array from ring to ring, and metal3 buses at the sides join them. Odd rows swap the places of the D1 and D2 tracks and of the INP and INN tracks, and the dummy rows carry a TAIL track, so that the tracks of M1 and M2 have the same neighbours. An n-tap strip runs between the rows, because Magic's latch-up rule asks for a tap within 15 um of every p-diffusion.

The tracks are placed from the unit's own geometry, so `gonsa layout --finger-width W` draws the array for another finger width, and `gonsa schematic --finger-width W` writes its netlist. Below about 2.8 um the four tracks over the channel do not fit, and the command stops with a message.

| Port | Net |
| --- | --- |
| INP, INN | gates of M1 and M2 |
| D1, D2 | drains of M1 and M2 |
| TAIL | common source |
| VDD | n-well, n-tap ring and dummies |
| VSS | p-tap ring |

The table gives the array's figures as `make check` and `signoff run signoff/csa.toml` printed them on the commit that added this table, with capacitances summed from signoff's extracted netlist build/signoff/csa/netlists/input_pair.spice.

| Figure | Value |
| --- | --- |
| size | 54.92 x 97.66 um |
| area | 5363.5 um2 |
| gate area of M1 and of M2 | 350.000 um2 each |
| centroid difference of M1 and M2 | 0 nm in x and in y |
| wiring capacitance, D1 and D2 to TAIL | 164.7 fF each |
| wiring capacitance, INP and INN to VDD | 69.8 fF and 69.5 fF |

## The csa layout

`gonsa layout --cell csa` draws the whole csa from its schematic's netlist, with Magic's generators for every device and a KLayout script for the placement and the wiring, as the manual The csa layout describes. The block measures 382.0 um by 459.4 um, which is 0.175 mm2 against the stretch row's 0.1 mm2 (`gonsa layout --cell csa` and signoff's csa.area_um2 on commit fdf6271). signoff extracts it with its capacitance only, for the reason that the manual gives in its section Extraction, and runs every bench on the extracted netlist.

## Tests

`make test` runs the unit tests with pytest, as five groups of test files in parallel processes, each with its own temporary folder under build/tests, and fails if any group fails. .ci/run prints the wall and CPU time of each stage as it ends. Failing cases that are kept are listed in tests/misses.md. Planted faults are patches under tests/faults/, applied by signoff to a copy of the project.
