The csa layout
==============

`gonsa layout --cell csa` draws the whole charge-sensitive amplifier from the netlist of its schematic, build/schematic/csa.spice. Magic's device generators draw one cell for each distinct device, and a KLayout script places the cells in matched groups, wires them on metal1 to metal4 and labels every net in the top cell. The output is build/layout/csa.gds with the top cell csa, and build/layout/csa.json, which gives the size of the block and of each group. signoff then runs DRC, LVS and extraction on it, and every bench on the extracted netlist.

.. figure:: figures/csa_layout.png

   The csa as `make figure` draws it from build/layout/csa.gds (layout/figure.py).

Devices
-------

layout/cells.tcl runs `magic::gencell` once for each line of build/layout/cells.list, which gonsa/layout/draw.py writes from the netlist. No kit cell is copied.

.. list-table::
   :header-rows: 1

   * - Device
     - Generator call
   * - transistor unit, one for each model, length, width and finger count
     - two fingers of 5 um, gate contacts at the top only, source in the middle, full metal1 over source and drains, no guard ring
   * - resistor, one for each model and length
     - the sizing's length at 0.35 um or 5.73 um of width, one straight body, no guard ring
   * - MIM capacitor, one for each size
     - cap_mim_m3_1 at the sizing's side

gonsa/layout/netlist.py reads the netlist back into devices. It gathers the units XNAME_k of each transistor and stops on a unit whose model, size or nets differ from the first, on a device that the kit does not hold and on a line that it cannot read.

Floorplan
---------

The block has a central column and a column at each side, with a routing channel between the central column and each side column. The central column holds the transistor groups in rows, each row centred on the block's axis. The side columns hold the feedback network of their half, its follower, the filter resistors and the filter capacitors.

.. list-table::
   :header-rows: 1

   * - Place
     - From the top down
   * - central column
     - tail mirror (M5, M25, M28), drain replica (MR), input pair (M1, M2), loads (M8, M9), load bias (MB3, MB4, MB6, MLP), load cascodes (M10, M11), cascode bias (MB3C, MB4C, MB9), sink cascodes (M6, M7, MB5C), sinks (M3, M4, MB5) between RB5 with R3 on the left and R4 on the right, CMFB pairs (M21 to M24) between RC1 and RC2, CMFB tails (M26A to M27B), reference (MB1, MB2, MB8, MSN) beside the cascode reference (MB7)
   * - left column
     - Cf1, Rf1, the PMOS follower (MFP), the filter resistors (RFT, RFN, RFL, RFP, RFS, RB7, RB9), the filter capacitors on VSS
   * - right column
     - Cf2, Rf2, the NMOS follower (MFN), the filter capacitors on VDD

The nets of the first half of the signal path (INP, FBP, F1, S3, VON1, X1, OUTN, C1 and C2) leave each group on its left side, and those of the second half (INN, FBN, F2, S4, VOP1, X2, OUTP, C4 and C3) on its right side, so the two halves are wired as mirror images about the axis. Shared nets leave on the left, and the rails on both sides. The replicas sit in the group of the devices that they copy, or in the row beside them, except MB7, the followers' sink MSN and load MLP, which sit in the bias groups (Design review, section Review of the csa layout, L10). The left channel carries the shared nets, so it is wider than the right one, and the side columns do not stand at mirrored places.

Matched groups
--------------

A group holds units of one model and length, in rows. gonsa/layout/pattern.py solves each group's pattern as an integer program (scipy's milp). Each device's centroid lies on the centre of the grid, and each device holds between the floor and the ceiling of its share of every row and of every column, which interleaves the devices. A device with an odd number of units needs an odd number of rows and of columns, so a group may leave a few cells empty, and these become dummies. The grid nearest to the group's target width is tried first. The input pair keeps the point-symmetric pattern of the plan (the gonsa architecture, section Layout): a unit at row r and column c belongs to M1 when r + floor(c/2) is even. A copy whose pair devices differ in units, such as the narrow_m1 fault's, takes the solver's pattern instead.

The table gives each group's grid of units without its end dummies, the cells left empty, and the group's size with its rings, from build/layout/csa.json as `gonsa layout --cell csa` wrote it on commit fdf6271.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Rows x columns
     - Empty
     - Size (um)
   * - tail_mirror
     - M5, M25, M28
     - 4 x 51
     - 2
     - 131.8 x 39.6
   * - drain_replica
     - MR
     - 2 x 56
     - 0
     - 123.3 x 21.3
   * - pair
     - M1, M2
     - 8 x 56
     - 0
     - 125.5 x 81.3
   * - loads
     - M8, M9
     - 4 x 8
     - 0
     - 63.7 x 35.4
   * - load_bias
     - MB3, MB4, MB6, MLP
     - 3 x 13
     - 4
     - 93.1 x 29.4
   * - load_cascodes
     - M10, M11
     - 2 x 16
     - 0
     - 48.3 x 21.3
   * - cascode_bias
     - MB3C, MB4C, MB9
     - 1 x 25
     - 0
     - 66.8 x 19.8
   * - sink_cascodes
     - M6, M7, MB5C
     - 2 x 24
     - 0
     - 95.6 x 17.8
   * - sinks
     - M3, M4, MB5
     - 3 x 25
     - 1
     - 153.9 x 34.6
   * - cmfb_pairs
     - M21, M22, M23, M24
     - 1 x 37
     - 1
     - 100.4 x 31.8
   * - cmfb_tails
     - M26A, M26B, M27A, M27B
     - 5 x 21
     - 5
     - 129.8 x 37.9
   * - reference
     - MB1, MB2, MB8, MSN
     - 1 x 21
     - 0
     - 129.8 x 20.6
   * - cascode_reference
     - MB7
     - 1 x 1
     - 0
     - 16.5 x 20.6
   * - follower_p
     - MFP
     - 2 x 8
     - 0
     - 29.6 x 21.3
   * - follower_n
     - MFN
     - 1 x 3
     - 0
     - 19.0 x 12.2

Every row ends in a dummy unit at both sides, and the pair has a dummy row above and below as well. A dummy's gate, source and drains are on its group's rail, which is VDD for PMOS groups, VSS for NMOS groups and OUTN for the PMOS follower, whose well is its source. Dummy rows are drawn only for the pair, because each dummy is a device that every bench simulates after extraction.

Sources and drains join metal2 tracks that run over the channel from ring to ring, one track for each net of the group, and gates join tracks above the unit. The tracks run the first half's nets, the shared nets, and the second half's nets in mirror order, so that F1 and F2, or VON1 and VOP1 around VOCM, sit at mirrored places. Odd rows take the tracks in reverse order, so that the two halves' nets trade places from row to row. The tracks end on metal3 buses at the sides of the group. A PMOS group sits in one n-well inside an n-tap ring on its rail, with a p-tap ring on VSS around it, and an NMOS group inside a p-tap ring on VSS. A tap strip runs between the rows, because Magic's latch-up rule asks for a tap within 15 um of every diffusion. Taps and rings are contacted every 4 um, since they carry no current and every contact is a node of an rc extraction.

Wiring
------

Each channel holds a metal3 trunk for every net that has buses on that side, the supplies outermost and the right channel in the mirror of the left one's order. A metal4 stub joins each bus to its trunk through via3 at both ends, and each stub takes a height of its own where it crosses another. A group whose row it shares with resistors has buses long enough for every stub of the row. A net with a single bus, such as INP, INN and TAILG, has no trunk and is labelled on its bus, so the inputs stay inside the pair's group and away from the output trunks. Nets with trunks on both sides cross above the top block, and VDD and VSS below the bottom block as well.

Every stub and every resistor head takes enough cuts, and every resistor track enough width, for 1.5 times its net's current at the kit's average current limits at 90 C, which are 0.29 mA for a via1, 0.48 mA for a via2 or via3 and 2.8 mA for each um of metal2. The layout reads each transistor's current at the typical corner from the sizing, build/csa/sizing.json or the file given with --sizing, and the nets from the schematic's netlist. A pfet passes its current from source to drain and an nfet from drain to source. A net carries the larger of what its transistors bring in and what they take out, since its resistors carry the difference, so TAIL carries M5's current and S3 what M3 passes to R3. Each side's supply trunk feeds about half of the csa, so a supply stub or crossing is drawn for half of what the transistors draw from VDD, and VSS for the same. A supply stub is then 2.2 um wide with five via3 at each end, TAIL's 1.8 um with four, and the supply trunks are 3 um wide. Cuts come in whole numbers, so a current moves a strap only where it crosses a cut's share: TAIL keeps four via3 up to 1.28 mA. A sizing that is missing or unreadable, or that gives a transistor of the netlist no current, stops the layout.

Every capacitor's top plate leaves on a metal4 lane of its own in the gap above its row, and the bottom plates of a field are joined on metal3. The resistors stand side by side with their heads joined to metal2 tracks below and above, and their implants kept 1.5 um apart, since rpm spacing is 1.27 um and resistors of unequal length must not leave notches in their implants.

Every net is labelled on metal3 in the top cell, on its trunk or on its only bus. The benches probe inner nets by these labels.

.. list-table::
   :header-rows: 1

   * - Dimension
     - Value
     - Rule that sets it
   * - metal2 track
     - 0.32 um wide, at least 0.2 um apart
     - m2.2, 0.14 um; a via1 pad is no wider than the track
   * - metal4 stub
     - 0.5 um wide or as wide as its via3 column, 0.4 um between edges
     - m4.2, 0.3 um
   * - metal3 trunk
     - 0.4 um wide at 0.8 um pitch, 3 um for a supply
     - m3.2, 0.3 um
   * - NMOS unit pitch
     - diffusion width and 0.33 um
     - difftap.3, 0.27 um
   * - resistor gap
     - 1.5 um between implants
     - rpm.2, 1.27 um

tests/test_layout_parts.py holds the track spacing and the stub spacing to the rules' numbers, and a track count just past the pitch stops the build.

Extraction
----------

signoff/csa.toml gives the csa its layout with parasitics "c": Magic extracts every device and the capacitance of every net, and the benches run on that netlist at every corner and over the mismatch samples. signoff's rc extraction keeps every contact of every source and drain as a node. On the first layout it gave 199,465 resistors for 3,812 transistors, and one .op of the supply bench had not converged after 11 minutes under ngspice's default solver and took 3 min 15 s and 2.5 GB under KLU. So the benches cannot run on it at every corner and over mismatch, and gonsa:extraction:rc in signoff/pending holds the choice. On the first layout's "c" netlist one .op of the supply bench took 22 s and 2.5 GB, against 3.8 s and 0.7 GB on the schematic, since extraction gives each finger and each dummy a device of its own. Dummy rows are drawn only for the pair since then, which took the layout from 4,136 transistor gates to 2,788, as `gonsa check-layout` counts them.

The "c" netlist keeps the schematic's DC solution, so it shows no IR drop. `make ir_drop` runs the cm, supply and offset benches at tt on signoff's rc extraction (`signoff sim ... -D parasitics=rc`) with ngspice's KLU solver, outside CI. KLU stays out of signoff's own runs, since ngspice has no .noise under it and it failed two mismatch samples of the extracted csa with values out of range. In the working tree just before commit fdf6271, on that commit's geometry, it read a cm error of +94.7 mV against the row's 30 mV, an offset of 0.82 mV and a supply current of 2.71 mA. In that run S3 and S4 spread over 17 mV and VSS over 7.4 mV, so the sinks draw less than their replica sets. gonsa:csa:ir_drop holds the row open (Design review, section Review of the csa layout, L1 and L2).

Layout check
------------

`gonsa check-layout build/layout/csa.gds --cell csa` checks every group of gonsa/layout/groups.py against the csa's schematic netlist, build/schematic/csa.spice by default or the file given with --netlist. The top cell input_pair keeps the check of the pair's test cell (README, section Input-pair array).

The check extracts the layout with KLayout through metal4. Via3 joins metal3 to metal4 outside a MIM capacitor and the capacitor's top plate (capm) to metal4 inside it, and a poly resistor's body joins nothing. Nets take their names from the labels of the top cell. Each gate, poly AND diff, is classified by its gate net and the nets of the diffusion on both sides. A gate whose three nets are one net is a dummy. Any other gate must match exactly one transistor of the netlist by its gate, source and drain, with source and drain taken in either order. Cell names play no part.

For each device the check prints its gates, their area and their centroid weighted by gate area. The area must equal the netlist's units times W times L, since a missing unit near the centre would move no centroid. For each group it prints one line. In a matched group the largest difference between the centroids of any two devices must be within 5 nm in x and in y. Every group, single-device groups too, must have a dummy at both ends of each row that holds its gates, and the pair a dummy row above and below that covers every active column. Rows are found from the gate positions inside the innermost tap shape around the group. A PMOS group needs a closed n-tap ring on its devices' body net inside a closed p-tap ring on VSS, and an NMOS group a closed p-tap ring on VSS.

The centroid limit holds the first moment only, so a pattern that puts one device's units inside another's with equal centroids passes it (Design review, section Review of the csa layout, L7). For each device the check therefore prints its spread as well, the radius of gyration of its gate area in x and in y about the centroid of all the group's gates. It is the square root of the second moment of the area about that centroid over the area, in um. In a matched group the widest and the narrowest spread of devices with equal unit counts must lie within a ratio of 1.5 in x and in y, and the group line gives the largest ratio. The widest is held against the narrowest, as the centroid limit holds the two centroids furthest apart, so that a failure names the two devices and does not depend on how many devices lie between them. Devices of unequal unit counts are not compared, since their spreads differ by nature, and a device of one unit has only its own unit's spread. The load bias, the cascode bias and the reference have no two devices of equal units, so no limit holds their spreads. The limit stands between the csa's largest ratio, in cmfb_pairs, and a copy of the loads with M8 in the middle four columns of every row (tests/cases/csa_layouts.py), whose centroids stay equal and which fails. The table gives the figures of `gonsa check-layout build/layout/csa.gds --cell csa` on a full build of commit 55fa365, and in its last row those of the nested copy.

.. list-table::
   :header-rows: 1

   * - Group
     - Spreads in x and y (um)
     - Largest ratio in x and y
   * - tail_mirror
     - M5 (32.83, 9.11), M25 and M28 (33.15, 9.32)
     - 1.000 and 1.000, of M25 and M28
   * - pair
     - M1 and M2 (31.20, 17.04)
     - 1.000 and 1.000
   * - loads
     - M8 and M9 (12.05, 8.01)
     - 1.000 and 1.000
   * - load_bias
     - MB3 (18.16, 6.58), MB4 (18.35, 6.03), MB6 (1.28, 1.44), MLP (17.39, 5.92)
     - not compared
   * - load_cascodes
     - M10 and M11 (8.90, 3.81)
     - 1.000 and 1.000
   * - cascode_bias
     - MB3C (13.51, 1.44), MB4C (14.54, 1.44), MB9 (0.34, 1.44)
     - not compared
   * - sink_cascodes
     - M6 (20.03, 3.71), M7 (23.28, 3.71), MB5C (23.03, 3.71)
     - 1.162 and 1.000
   * - sinks
     - M3 (39.29, 6.04), M4 (37.61, 6.04), MB5 (31.55, 6.39)
     - 1.045 and 1.000, of M3 and M4
   * - cmfb_pairs
     - M21 (23.49, 1.44), M22 (22.34, 1.44), M23 (27.52, 1.44), M24 (21.46, 1.44)
     - 1.282 and 1.000
   * - cmfb_tails
     - M26A (31.37, 9.76), M26B (29.66, 9.76), M27A (30.67, 9.76), M27B (31.78, 9.76)
     - 1.071 and 1.000
   * - reference
     - MB1 (10.48, 1.44), MB2 (27.42, 1.44), MB8 (1.28, 1.44), MSN (38.23, 1.44)
     - not compared
   * - loads, M8 nested
     - M8 (5.99, 8.01), M9 (15.96, 8.01)
     - 2.666 and 1.000, which fails

A gate that matches no device or several, a device with no gates or the wrong area, a net of the netlist with no label, a missing layer, cell, netlist or file, and an unreadable GDS all fail the check.

Two planted faults move one unit off its centroid, one of M1 in the pair and one of M3 in the sinks, and each must fail the check (signoff/csa.toml, [[fault]] off_centroid and off_centroid_sinks).
