The csa sizing
==============

`gonsa size specs/csa.toml` sizes every device of the charge-sensitive amplifier of the gonsa architecture (section Charge-sensitive amplifier) and predicts each row of the specification at every corner and crossing, before any schematic exists. It reads the gm/ID and noise tables (the gm/ID tables), the kit's passive values and the Pelgrom coefficients that gonsa measures, and writes build/csa/sizing.json and build/csa/report.md. `make size` builds the passive values and the coefficients when they are missing and then runs the sizing.

The circuit
-----------

The sizing follows the plan's circuit. Every transistor is a whole number of units, each of two fingers of 5 um with the source strip in the middle, as the tables hold them. Mirrors are made of units that carry the same current, so every mirror ratio is a ratio of unit counts. The table gives the devices as `make size` sized them on the commit that added this table.

.. list-table::
   :header-rows: 1

   * - Devices
     - Kind
     - L (um)
     - Units of 10 um
     - Rule
   * - M1, M2 (input pair)
     - pfet_01v8_lvt
     - 0.35
     - 224
     - gm/ID chosen for the least ENC at ss, 85 C
   * - M5 (tail), M25 (CMFB diode), M28 (outer drain diode)
     - pfet_01v8
     - 0.5
     - 102, 50, 50
     - gm/ID 13 at tt; M25 half of M5 before M5's trim by whole units; M28 a twin of M25
   * - MR (drain replica)
     - pfet_01v8_lvt
     - 0.35
     - 112
     - half the pair's units, its gate at VOCM, between M25's drain and the CMFB node
   * - M3, M4 (sinks)
     - nfet_01v8
     - 2
     - 33
     - gm/ID near 11 at 20 uA a unit, above 313 Ohm of res_high_po_5p73 that drops 0.2 V
   * - M6, M7 (NMOS cascodes)
     - nfet_01v8
     - 1
     - 16
     - one unit for each 10 uA
   * - M8, M9 (PMOS loads)
     - pfet_01v8
     - 2
     - 16
     - gm/ID near 8 at 10 uA a unit, since their noise adds to the input's
   * - M10, M11 (PMOS cascodes)
     - pfet_01v8
     - 0.35
     - 16
     - gm/ID near 14, so that their gate bias leaves room under it
   * - M21 to M24 (CMFB pairs)
     - nfet_01v8_lvt
     - 0.5
     - 9
     - gm/ID 16 at 0.25 mA, with 2627 Ohm between the sources of each pair
   * - M26A, M26B, M27A, M27B (CMFB tails)
     - nfet_01v8
     - 2
     - 25
     - the NMOS bias family, long for matching
   * - MFN, MSN (NMOS follower and its sink)
     - nfet_01v8_lvt, nfet_01v8
     - 0.5, 2
     - 3, 10
     - 0.1 mA, the sink's gate on the filtered NMOS bias line
   * - MFP, MLP (PMOS follower and its load)
     - pfet_01v8_lvt, pfet_01v8
     - 0.35, 2
     - 16, 10
     - 0.1 mA, the follower's n-well on its source, the load's gate on the filtered PMOS bias line
   * - MB1 to MB9 (bias)
     - both
     - as their families
     - 1 to 8
     - 10 uA a unit; MB2, MB3 and MB5 of eight units and MB4 of sixteen
   * - MB3C, MB4C, MB5C (bias cascodes)
     - pfet_01v8, nfet_01v8
     - 0.35, 1
     - 8, 16, 16
     - the cascode families at their unit current, on VCP and VCN

The 20 uA reference enters the diode MB1, which sets the NMOS bias line. MB2 feeds the PMOS reference MB3, which sets the loads' gate line with its drain held at the loads' level by the cascode MB3C. Three wide-swing branches make the other bias voltages, each from a replica of the device it biases.

* MB4, its drain held at the loads' level by MB4C, feeds MB5, eight units of the sinks under the cascode MB5C, whose drain then sits at the fold nodes' level. RB5 is 4.125 times the sinks' resistor and of the same kind, so that the sinks carry 4.125 times MB5's current at every resistor corner.
* MB6 feeds MB7, one unit of the NMOS cascodes above a resistor that drops the fold-node voltage. The fold node then sits at the sinks' drop, their Vdsat and 120 mV more.
* MB8 draws MB9, one unit of the PMOS cascodes under a resistor from VDD that drops the loads' Vdsat and 150 mV more.

RB7 and RB9 are res_high_po_0p35. The references MB2, MB3 and MB5 are eight units each and MB4 sixteen, and RB5 is of the sinks' kind, because their spread over mismatch scales all sinks or all loads together and the common-mode loop turns it into an output shift. With the mirrors' gates behind their filters, the references' lines no longer carry the gates of the large devices in the common-mode loop's band, so eight units keep the margin that four units kept before the filters.

The common-mode loop holds the outputs through M25 and M5. M25's drain sits on the source of MR, a replica of the input device with its gate at VOCM, so that M25 sees M5's drain voltage over process, temperature and supply. MR carries M25's current on half the pair's units, and its source sits 35 to 80 mV above the tail node over the cases. M5, M25 and M28 are standard-threshold devices, whose VSG of about 1.1 V leaves MR saturated between M25's drain and gate at every corner. The drains of M21 and M24 go to M28, a twin of M25, so that the sensing devices on the outputs see the drain voltage of M22 and M23. Design review, section Review of the common-mode correction, gives the review of this change.

Every mirror whose noise reaches the outputs takes its gate line through a low-pass filter. The bias chain's noise reaches both outputs alike through the mirrors of the two halves, and the NMOS and PMOS followers pass common mode with unequal gains, so part of it appears in OUTP - OUTN (The csa schematic and benches, section Findings, B3). MSN and MLP each feed one output only, so their lines' noise is differential there. Each filter is a res_high_po_0p35 resistor from the line and cap_mim_m3_1 capacitors of 1.6 pF, 28.135 um square, from the filtered line to the rail of the mirror's source. The gates on a line hold much of its capacitance, so the sizing adds capacitors until each line carries at least 12 pF with its gates, and then takes the resistor that makes the time constant 1.5 us. The corner then lies near 106 kHz, against the shaper's 6.4 MHz, and the csa settles within the 20 us of the startup row (The csa schematic and benches). At a fixed time constant a resistor's own noise on its line falls as the capacitance rises, which is what the least capacitance is for.

.. list-table::
   :header-rows: 1

   * - Filter
     - Line
     - Filtered line
     - Gates
     - Rail
     - Resistor (kOhm)
     - Gate capacitance (pF)
     - Capacitors
   * - RFT, CFT1
     - VBN
     - VBNT
     - CMFB tails M26A, M26B, M27A, M27B
     - VSS
     - 119
     - 11.0
     - 1
   * - RFN, CFN1 to CFN7
     - VBN
     - VBNF
     - follower sink MSN
     - VSS
     - 122
     - 1.1
     - 7
   * - RFL, CFL1 to CFL6
     - VBP
     - VBPL
     - loads M8, M9
     - VDD
     - 115
     - 3.4
     - 6
   * - RFP, CFP1 to CFP7
     - VBP
     - VBPF
     - follower load MLP
     - VDD
     - 122
     - 1.1
     - 7
   * - RFS, CFS1 to CFS3
     - VBNS
     - VBNSF
     - sinks M3, M4
     - VSS
     - 122
     - 7.5
     - 3

The replicas stay on the unfiltered lines, so every DC level is as it was. The filters are res_high_po, whose body carries thermal noise in ngspice, while the res_xhigh_po body does not, so the noise bench counts the filters' own noise. The cascode lines VCN and VCP are not filtered. MB6 and MB8, which feed them, give 31 e and 14 e at tt in the noise bench, under 1 e of the total, and 63 e and 35 e at ss, 85 C with resistors low and capacitors high, 2 e of the total. Filters on them cost 2 degrees of common-mode margin at ff_cold in `gonsa compare` on a build with them, and 70 fC of linear range at ss_hot (Design review, section Review of the filtered bias lines, F7).

The feedback networks are 1 pF of cap_mim_m3_1, 22.21 um square, and 300 kOhm of res_xhigh_po_0p35, 40.7 um long.

How the sizing chooses
----------------------

The sizing works at tt, 27 C and the nominal supply, and takes its steps in this order. `gonsa size --explain` prints each choice with its numbers.

1. The cascode branches and the followers start at 1.4 times the current that slewing the largest charge of the max_charge row in the rise time of the published step needs. The cascodes' share is taken with the capacitance that a first design, in the middle of the VOCM range and of the pair's gm/ID, puts on each output besides Cf, 0.571 pF, which gives 160 uA. The sized design carries 0.592 pF, for which 1.4 times the slewing current is 156 uA, and the sizing judges the cascodes' current against that figure.
2. VOCM lies midway between two bounds, on a 5 mV step and inside the specification's range. The upper bound leaves M5 the larger of its Vdsat with the headroom margin and the 0.2 V of the plan at ss, -20 C and 1.71 V. The lower bound keeps the NMOS cascodes saturated at the lowest output, 0.35 V below VOCM at 700 fC. A range above the upper bound stops the sizing with M5's shortfall and the best VOCM.
3. The current that the budget leaves after the cascodes, the followers and the bias goes to the tail, on the 20 uA step a side that keeps every mirror whole. The pair's gm/ID is the one of 13, 15, 17, 19 and 21 that gives the least ENC at the hottest ss corner, taken as the worst of its four resistor and capacitor corners. Each candidate carries the CMFB resistor that step 6 finds for a design at the chosen VOCM, since the common-mode loop's gain sets how much of the tail's and the CMFB's noise reaches the outputs. If that ENC is more than the enc margin of the specification under the row's limit, the sizing stops with the best ENC and the corner where it falls.
4. The split of the budget is then searched. Each round tries 20 uA more in each cascode branch or in each follower, with the pair's current from what the budget leaves, and keeps the one that lowers the ENC most, for at most three rounds. At 2.81 mA no step lowers it, and the ENC there is 1292 e, with low resistors and high capacitors.
5. The finger width is the 5 um of the tables' unit, provided that its distributed gate resistance R_sh W_f / (3 L N_f) stays within 5% of the pair's channel noise, with the pair's own gamma from the tables. The rule allows 12.1 um. A narrower bound stops the sizing, since a narrower finger would not divide the unit into whole fingers of the tables.
6. The resistor between each CMFB pair's sources is the least that keeps the common-mode phase margin at least the phase margin of the specification above the row's limit, at each of its five corners. The least resistor gives the CMFB the largest loop transconductance. The margin peaks at a middle resistor, since below it the crossover runs into the loop's poles and above it the shared bias lines carry a loop of their own, so the search takes the peak on a grid and then the least resistor below it that keeps the target. At each corner the resistor moves with the kit's resistor corner, as the drawn one will. It runs on the operating points of the resistor already in the design, whose own small shift of the pairs' sources the predictions then include.
7. M5 is trimmed by whole units, within 8 of twice M25, to the count whose worst predicted common-mode error over the five corners is least, since the mirrors' small systematic errors add up to an imbalance. The resistor is then solved again on the trimmed tail. The trim is +2 units, and the resistor 2627 Ohm.

How the figures are predicted
-----------------------------

At each case the sizing solves the DC operating point from the reference current, with the widths fixed. Each device is looked up by its current density at its own VDS and VSB, so mirror ratios move with channel-length modulation. The output common mode is the level at which the CMFB pairs' currents balance M25, whose current follows M5 through the mirror, and the error against VOCM is the cm_error figure.

Both loops are solved as small-signal networks of one half of the circuit, with every device's gm, gmb, gds and capacitances from the tables. The differential loop is broken at the gate of M1, whose capacitances move to the detector side. The common-mode loop is broken at the gate of M5, whose capacitances move to the CMFB node. The networks hold the fold nodes, the output, the tail node, the CMFB pair's sources, the CMFB node, the replica's source and the follower. The common-mode network also holds the shared bias lines VBN, VBP, VBNS, VCN and VCP, each with half of its diode and of the mirrors between lines, and the filtered lines VBNT, VBPL and VBNSF, each with half of its filter, since in common mode the large devices' capacitances move them. The follower lines stay at AC ground in the loops and join the networks only for the noise. The restoring conductance is the current into both outputs over the shift of their common mode, with the loop closed near DC. The phase margin is the least over the loop gain's 0 dB crossings, and a loop that never crosses fails. The poles of each network come from its generalized eigenvalues, and the report names the output, fold-node, tail-node, CMFB-node and replica-source poles after the node that takes the largest share of each mode. A pole in the right half-plane stops the sizing.

The ENC integrates the output noise of each contributor through an ideal CR-RC shaper of the specification's peaking time and divides by the shaped peak of a unit charge, whose step decays with Rf Cf. The pair, the degenerated sinks, the loads and the cascodes are referred to the input by gm1 and reach the output through the noise gain of the detector and the balance capacitor, rolled off by the loop gain above its crossover. Rf adds its current noise at each input. The followers add their own noise at the outputs, which is referred back to VOP1 - VON1 through the followers' mean gain.

The bias chain and the common mode are counted in two common-mode half circuits with the loop closed, one with the NMOS follower and its filtered line and one with the PMOS follower and its line. Each noise source of the bias chain, the filters, the tail mirror, the sensing pairs and the signal path drives its two ends in both half circuits, and the difference of the two followers' outputs is its share at OUTP - OUTN. A source that the halves share carries half its current into each half circuit. A device with a twin in the other half, such as M3 with M4, adds half its current to each as its common-mode part, and its differential part stays with the terms above. The follower lines' resistors drive their own side only. The distributed gate resistance adds 4 k T R_g at each input, and the report gives the ENC with it and without it. The prediction holds for a balance capacitor equal to the detector, which the specification file enforces.

The offset is the root sum of squares of the pair's threshold mismatch and the sinks', resistors' and loads' current mismatch referred to the input, doubled in power for the two halves. The offset adds the threshold and current-factor terms of each device in quadrature. The kit's models move the two together in pfet_01v8_lvt, so the pair's term reads about 10% high. The resistor's coefficient is interpolated over the lengths that gonsa pelgrom measured, since the head's mismatch keeps sigma times the root of the area from being constant. The common-mode error over mismatch adds the tail mirror, the sensing pairs, the CMFB tails, the sinks and loads, and the bias chain (MB2 to MB5 and RB5), which scales all sinks or all loads together, each through the CMFB's transconductance. The area is an estimate that scales the drawn input pair's area per unit site with each device's length and counts twice the drawn area of each resistor and capacitor.

Cases
-----

The five corners of the specification are judged against the rows. The other cases are crossings outside CI, found from the corners by their process and temperature.

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors, temperature, supply
     - Resistors, capacitors
   * - ss_cold_low
     - ss, -20 C, 1.71 V
     - nominal
   * - ff_hot_low
     - ff, 85 C, 1.71 V
     - nominal
   * - ss_hot_r_high_c_low, ss_hot_r_low_c_high, ss_hot_r_low_c_low
     - ss, 85 C, 1.8 V
     - the other three corners of ss_hot
   * - ff_cold_opposite
     - ff, -20 C, 1.8 V
     - high, the opposite of ff_cold

Predicted figures
-----------------

The table gives the figures at the five corners as `make size` printed them on the commit that filtered the bias lines, with the Pelgrom coefficients that `gonsa pelgrom` measured. Margins are to the rows of the specification.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - Least margin
   * - Open-loop gain (dB)
     - >= 60
     - 67.6
     - 64.9
     - 68.8
     - 68.9
     - 66.2
     - 4.9
   * - Phase margin (deg)
     - >= 55
     - 75.1
     - 74.9
     - 75.3
     - 74.0
     - 76.2
     - 19.0
   * - Common-mode phase margin (deg)
     - >= 55
     - 62.7
     - 66.4
     - 60.0
     - 61.9
     - 64.4
     - 5.0
   * - Same, copy with Ids25/Ids5 cut to 0.1 (deg)
     - -
     - -5.3
     - -3.4
     - -6.3
     - -5.0
     - -5.5
     - -
   * - Fold-node pole (MHz)
     - -
     - 298
     - 267
     - 326
     - 291
     - 308
     - -
   * - CMFB-node pole (MHz)
     - -
     - 262
     - 245
     - 283
     - 258
     - 267
     - -
   * - ENC (e)
     - <= 1500
     - 1064
     - 1243
     - 937
     - 1039
     - 1099
     - 257
   * - ENC without the distributed R_g (e)
     - -
     - 1062
     - 1241
     - 935
     - 1037
     - 1097
     - -
   * - Offset, 3 sigma (mV)
     - <= 5
     - 2.23
     - -
     - -
     - -
     - -
     - 2.77
   * - Supply current (mA)
     - <= 3
     - 2.742
     - 2.761
     - 2.723
     - 2.746
     - 2.737
     - 0.239
   * - Common-mode error (mV)
     - within +/- 30
     - 0.8
     - -8.5
     - 7.4
     - 7.1
     - -5.6
     - 21.5
   * - Common-mode error over mismatch, 3 sigma (mV)
     - -
     - 20.7
     - 21.6
     - 19.5
     - 20.6
     - 20.8
     - -
   * - Common-mode restoring conductance (mS)
     - -
     - 1.23
     - 1.07
     - 1.43
     - 1.25
     - 1.21
     - -
   * - Common-mode loop gain at 100 Hz
     - -
     - 10.3
     - 9.6
     - 11.2
     - 8.4
     - 11.8
     - -
   * - Ids25/Ids5
     - -
     - 0.487
     - 0.487
     - 0.487
     - 0.487
     - 0.487
     - -
   * - Least VDS - Vdsat (mV)
     - -
     - 121
     - 139
     - 94
     - 122
     - 120
     - -
   * - Largest charge, cascodes saturated (fC)
     - >= 700
     - 710
     - 543
     - 806
     - 723
     - 697
     - -157

The area estimate is 74775 um2 against the stretch row's 100000 um2, of which the 24 filter capacitors take about 38000 um2. The least budget at which the sizing still holds its ENC target is 2.56 mA, where the worst ENC at ss, 85 C is 1342 e; tests/test_csa.py sizes the csa 1% below and 1% above it.

Predicted failures
------------------

No binding row is predicted to fail at the five corners or at the crossings. The copy with Ids25/Ids5 cut to 0.1 loses its common-mode margin at every corner, as the planted fault requires. The common-mode error over 30 mismatch samples, which the second review proposes as a row, is predicted at 20.7 mV of 3 sigma at tt, most of it from the bias chain and the tail mirror.

The target for that figure on the bench is 20 mV, and three changes were made toward it. The table gives the figure that the cm bench read over 30 samples at tt after each.

.. list-table::
   :header-rows: 1

   * - Change
     - cm_error_mismatch at tt
   * - Cascoded references, M28 on the outer drains and RC1 and RC2 at 2271 Ohm (Design review, section Review of the common-mode change, D1)
     - 26.9 mV
   * - References of eight units on unfiltered lines, which the sizing refused at 58.3 deg of predicted common-mode margin against 60 deg
     - not built
   * - References of eight units behind the filtered lines, with 0.12 mA more in the budget for them
     - 25.1 mV

gonsa:csa:cm_mismatch in signoff/pending holds the 20 mV target.

The largest charge within the cascodes' saturation, a stretch row, falls below 700 fC at ss_hot and fs and at four crossings, because the fold node carries 120 mV of room above the sinks' Vdsat so that the sinks keep their margin at the low resistor corner. The APD-like peaking time needs a transient and is not predicted.

Errors
------

A missing key, a value without its unit or with another unit, a value at or below zero, an unknown key and a garbled file stop `gonsa size` with a message that names the key or the file. So do a limits file that lacks a row, a corner with a missing or garbled key, two corners of one name, a low supply above the nominal one, a balance capacitor unlike the detector, a budget above the supply_current row, a VOCM range that does not rise, and a device or length without a table. A missing or stale table, passive value or Pelgrom coefficient stops it with the command that rebuilds it. An infeasible specification stops with the constraint that cannot be met and the best figure reached.

`gonsa size` writes its figures and then stops with an error when a failure that it predicts is not listed in signoff/pending: a binding row at a corner of the specification under csa:spec:ROW, one of its own checks under gonsa:size:CHECK, and a failure at a crossing under gonsa:crossings. Stretch rows gate nothing. The run also stops without a pending list to hold the failures to.

Tests
-----

Each kind of figure is held at one point against a second calculation, tightly enough to catch a factor of 2. tests/test_csa.py sizes the csa once with fixed Pelgrom coefficients and takes its hand calculations from the devices' own table values at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Held against
     - Test
   * - pair gm
     - gm/ID times its current
     - test_csa
   * - open-loop gain
     - the folded cascode's output resistance and the followers' gains
     - test_csa
   * - fold-node pole
     - the fold node's conductance over its capacitance, from the network's impedance and from its eigenvalues
     - test_csa
   * - CMFB-node pole
     - M25's gm over the gates it drives
     - test_csa
   * - phase margin
     - the one-pole loop with the fold pole
     - test_csa
   * - ENC
     - the formula for white noise
     - test_csa
   * - gate resistance and its ENC term
     - their formulas
     - test_csa
   * - offset
     - the root sum of squares
     - test_csa
   * - share of one filtered line in the ENC
     - MB3's white noise through MLP's mirror gain and the filter's attenuation 1/(w R C), integrated through the CR-RC shaper, within 10%
     - test_bias_noise
   * - followers with their filtered bias lines
     - an ngspice .noise of both followers, their lines and filters, with VOP1, VON1 and VCP held, within 10%
     - test_bias_noise
   * - common-mode margin in the degeneration search
     - the predicted margin with the sized resistor at tt, ss_hot and ff_cold, within 0.01 deg
     - test_degeneration
   * - common-mode restoring conductance
     - the shift of the outputs in the cm bench with 10 uA injected into each of VON1 and VOP1 at tt, within 20%
     - test_loop_csa
   * - M25 to M5 current ratio at sf and fs
     - an ngspice .op of the two mirrors with their gates and drains at the predicted voltages, within 1%
     - test_sizing_review
   * - network phase margin
     - a two-pole calculation, and the least margin over two crossings in both orders
     - test_network
   * - network ENC
     - the closed forms for white voltage, white current and flicker noise
     - test_network

test_csa also holds the tail trim's least worst error over two corners in both orders, a trim that finds no operating point, a VOCM range just past M5's bound and just inside it, an ENC margin out of reach, a budget 1% below and 1% above the least budget that holds the ENC target, the drain match at every case, the end of the split search, and gonsa size with and without cm_error in its pending list. tests/test_spec.py holds the specification file's errors, and tests/test_sizing_review.py the cases of the design review, of which tests/misses.md lists those that fail.
