# gonsa

gonsa sizes, draws and proves a fully differential charge-sensitive amplifier (csa) for a 10 pF photomultiplier on SKY130 at 1.8 V. It is a Python package that turns a specification file into gm/ID tables, a sizing with predicted figures, an xschem schematic with its testbenches, and a layout drawn with Magic's device generators and placed with KLayout. The machine's `signoff` command judges the layout, and every bench on the extracted netlist.

## Set-up

On a fresh machine of the project's kind, run the main job, which builds the tables and every layout and netlist from source:

    make

and the tests:

    make test

Both create a virtual environment in .venv and install gonsa into it. Build output goes to build/.

## The csa

The csa follows the published PET work (Charge-sensitive amplifier for a 511 keV PET detector, sections II and III) with MOS cascodes in place of its npn devices: a folded-cascode input stage on a pfet_01v8_lvt pair, a continuous common-mode loop, filtered bias lines and two source followers outside the loop. specs/csa.toml gives the detector, the feedback network, the shaper, the load, the bias, the current budget and the stimuli, and signoff/csa.limits.toml the rows and corners. The manuals The csa sizing, The csa schematic and benches and The csa layout in doc/ describe each part.

The table gives each row's worst figure over the five corners after extraction with capacitance only, from `signoff run signoff/csa.toml` in .ci/run on a clean clone of commit db28462. The benches manual gives the schematic's figures beside them, section Results after extraction.

| Row | Limit | Worst after extraction | Corner |
| --- | --- | --- | --- |
| gain | at least 60 dB | 65.09 dB | ss_hot |
| phase_margin | at least 55 deg | 69.26 deg | sf |
| cm_phase_margin | at least 55 deg | 67.84 deg | ff_cold |
| enc | at most 1500 e | 1341.8 e | ss_hot |
| offset | within 5 mV | 2.57 mV | tt, 30 samples |
| supply_current | at most 3 mA | 2.761 mA | ss_hot |
| cm_error | within 30 mV | +7.86 mV | ff_cold |
| cm_error_mismatch | within 30 mV | 24.81 mV | tt, 30 samples |
| startup | at most 20 us | 17.08 us | ss_hot |
| max_charge (stretch) | at least 700 fC | 607.6 fC | fs |
| area (stretch) | at most 0.1 mm2 | 0.175 mm2 | |
| apd_peaking (stretch) | at most 103 ns | 109.55 ns | ss_hot |

Every binding row is met on that netlist, and the three stretch rows are missed. With wire resistance the csa is not yet signed off: `make ir_drop` reads an output common-mode error of +94.7 mV at tt against the row's 30 mV, which signoff/pending holds as gonsa:csa:ir_drop with the other open items.

![The csa layout](doc/figures/csa_layout.png)

The layout measures 382.0 um by 459.4 um (`gonsa layout --cell csa` on commit fdf6271). Every transistor is a whole number of units of two 5 um fingers, and every matched group is common-centroid with end dummies and guard rings (The csa layout, section Matched groups).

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
| schematic | gonsa schematic --cell csa, gonsa schematic --cell input_pair | build/schematic/csa.sch, csa.sym and input_pair.sch, and their netlists |
| benches | gonsa benches | build/benches/BENCH.sch and the deck BENCH.spice of every bench of the csa, with the detector, load, shaper and stimuli of specs/csa.toml |
| post | gonsa post BENCH | the figures of a bench run, from the raw files in $SIGNOFF_DIR or --folder |
| compare | gonsa compare | the prediction held to ngspice at every corner, each miss printed; --crossings runs the crossings |
| layout | gonsa layout --cell csa, gonsa layout | build/layout/csa.gds with the size of each group in csa.json, its straps sized for the sizing's branch currents, and build/layout/input_pair.gds |
| check | gonsa check-layout build/layout/csa.gds --cell csa, gonsa check-layout build/layout/input_pair.gds | centroid, spread, area, dummy and guard ring figures of every matched group of the csa, and of the pair |
| signoff | signoff run signoff/csa.toml | build/signoff/csa/report.json |

`make` runs the tables, size, layout, schematic and benches stages, `make size` builds the passive values and the Pelgrom coefficients first, `make check` runs the layout check, `make compare` the comparison with ngspice, `make crossings` the benches at the crossings outside CI, `make ir_drop` the DC benches on signoff's rc extraction outside CI, and `make signoff` the sign-off. A change of the detector, the feedback network or a branch current in specs/csa.toml reaches the sizing, every bench and the layout's straps through `make`.

## Source

| Folder or module | Holds |
| --- | --- |
| specs/ | the csa's specification file |
| signoff/ | signoff's configuration of the csa, the locked limits files and the pending list |
| gonsa/ | the Python package |
| gonsa/kit.py, gonsa/spec.py, gonsa/unit.py | the kit's devices and corners, the specification file, and the transistor unit |
| gonsa/tables/ | the table grid, the table build, the lookup and the plots |
| gonsa/passives/ | the kit's resistor and capacitor values and their measurement |
| gonsa/pelgrom.py | the Pelgrom coefficients and their measurement |
| gonsa/ngspice.py, gonsa/spice.py, gonsa/rawfile.py | ngspice runs of the measurements and of the corner decks, and raw files |
| gonsa/network.py, gonsa/loopgain.py, gonsa/encbench.py | small-signal networks, Tian's loop gain and the ENC of a noise run |
| gonsa/xschem.py, gonsa/schematic.py, gonsa/pair.py | xschem files and netlisting, the `gonsa schematic` command and the input-pair array |
| gonsa/csa/ | the csa's sizing, schematic, benches, their figures and the comparison |
| gonsa/layout/ | the device cells, the matched groups, the netlist reader and the layout check |
| layout/ | the Magic Tcl scripts of the device cells and the KLayout scripts that place and wire the csa and the pair |
| doc/ | the manuals, the design review and their figures |
| studies/ | characterisation runs outside CI, each with its script and report |
| tests/ | the unit tests, their cases, the planted faults and the list of kept misses |
| .ci/ | the CI script, which runs the README's commands and the sign-off |

The csa's sizing is split by what it does. devices.py holds the device records and the table access at one corner, sizing.py sizes the devices at the design point, operating.py solves the operating point, loops.py, noise.py and offset.py analyse it, predict.py gives the figures of one case, search.py chooses the currents and VOCM, judge.py holds the figures to the rows, and report.py is the `gonsa size` command.

## Input-pair test cell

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

## Tests

`make test` runs the unit tests with pytest, as five groups of test files in parallel processes, each with its own temporary folder under build/tests, and fails if any group fails. .ci/run prints the wall and CPU time of each stage as it ends. Failing cases that are kept are listed in tests/misses.md. Planted faults are patches under tests/faults/, applied by signoff to a copy of the project.
