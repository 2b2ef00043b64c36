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
   * - M5 (tail), M25 (CMFB diode)
     - pfet_01v8_lvt
     - 0.5
     - 146, 73
     - VSG5 equal to VSD5 at tt, so that the drains of M5 and M25 match there; M25 is half of M5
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
     - gm/ID 16 at 0.25 mA, with 3915 Ohm between the sources of each pair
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
     - 1 or 2
     - 10 uA a branch

The 20 uA reference enters the diode MB1, which sets the NMOS bias line. MB2 feeds the PMOS diode MB3, which sets the loads' gate line. Three wide-swing branches make the other bias voltages, each from a unit replica of the device it biases.

* MB4 feeds MB5, one unit of the sinks above 33 times their resistor, so that the sinks carry 33 times its current.
* MB6 feeds MB7, one unit of the NMOS cascodes above a resistor that drops the fold-node voltage. The fold node then sits at the sinks' drop, their Vdsat and 120 mV more.
* MB8 draws MB9, one unit of the PMOS cascodes under a resistor from VDD that drops the loads' Vdsat and 150 mV more.

All three bias resistors are res_high_po_0p35, the same kind as the sinks' res_high_po_5p73, so that the fold-node voltage follows the sinks' drop over the resistor corners.

MSN hangs on the NMOS line and MLP on the PMOS line, each on one output only, so the noise of MB1, MB2 and MB3 reaches the outputs as a difference (Design review, section Review of the sizing). Each of the two gates therefore takes its line through 2 MOhm of res_xhigh_po_0p35, 271 um long, with three squares of 1.6 pF of cap_mim_m3_1 to its rail, which leaves 17 e of ENC at tt from the lines. The feedback networks are 1 pF of cap_mim_m3_1, 22.21 um square, and 300 kOhm of res_xhigh_po_0p35, 40.7 um long.

How the sizing chooses
----------------------

The sizing works at tt, 27 C and the nominal supply, and takes its steps in this order. `gonsa size --explain` prints each choice with its numbers.

1. The cascode branches and the followers start at 1.4 times the current that slewing the largest charge of the max_charge row in the rise time of the published step needs. The cascodes' share is taken with the capacitance that a first design, in the middle of the VOCM range and of the pair's gm/ID, puts on each output besides Cf, 0.565 pF, which gives 160 uA. The sized design carries 0.587 pF, for which 1.4 times the slewing current is 156 uA, and the sizing judges the cascodes' current against that figure.
2. VOCM lies midway between two bounds, on a 5 mV step and inside the specification's range. The upper bound leaves M5 the larger of its Vdsat with the headroom margin and the 0.2 V of the plan at ss, -20 C and 1.71 V. The lower bound keeps the NMOS cascodes saturated at the lowest output, 0.35 V below VOCM at 700 fC. A range above the upper bound stops the sizing with M5's shortfall and the best VOCM.
3. The current that the budget leaves after the cascodes, the followers and the bias goes to the tail, on the 20 uA step a side that keeps every mirror whole. The pair's gm/ID is the one of 13, 15, 17, 19 and 21 that gives the least ENC at the hottest ss corner, taken as the worst of its four resistor and capacitor corners. If that ENC is more than the enc margin of the specification under the row's limit, the sizing stops with the best ENC and the corner where it falls.
4. The split of the budget is then searched. Each round tries 20 uA more in each cascode branch or in each follower, with the pair's current from what the budget leaves, and keeps the one that lowers the ENC most, for at most three rounds. At 2.6 mA no step lowers it, and the ENC there is 1276 e, with low resistors and high capacitors.
5. The finger width is the 5 um of the tables' unit, provided that its distributed gate resistance R_sh W_f / (3 L N_f) stays within 5% of the pair's channel noise, with the pair's own gamma from the tables. The rule allows 12.1 um. A narrower bound stops the sizing, since a narrower finger would not divide the unit into whole fingers of the tables.
6. The resistor between each CMFB pair's sources is the least that keeps the common-mode phase margin at least the phase margin of the specification above the row's limit, at each of its five corners. The least resistor gives the CMFB the largest loop transconductance. The search runs on the operating points of a first estimate of the resistor, whose own small shift of the pairs' sources the predictions then include.

How the figures are predicted
-----------------------------

At each case the sizing solves the DC operating point from the reference current, with the widths fixed. Each device is looked up by its current density at its own VDS and VSB, so mirror ratios move with channel-length modulation. The output common mode is the level at which the CMFB pairs' currents balance M25, whose current follows M5 through the mirror, and the error against VOCM is the cm_error figure.

Both loops are solved as small-signal networks of one half of the circuit, with every device's gm, gmb, gds and capacitances from the tables. The differential loop is broken at the gate of M1, whose capacitances move to the detector side. The common-mode loop is broken at the gate of M5, whose capacitances move to the CMFB node. The networks hold the fold nodes, the output, the tail node, the CMFB pair's sources, the CMFB node and the follower. The phase margin is the least over the loop gain's 0 dB crossings, and a loop that never crosses fails. The poles of each network come from its generalized eigenvalues, and the report names the output, fold-node, tail-node and CMFB-node poles after the node that takes the largest share of each mode. A pole in the right half-plane stops the sizing.

The ENC integrates the output noise of each contributor through an ideal CR-RC shaper of the specification's peaking time and divides by the shaped peak of a unit charge, whose step decays with Rf Cf. The pair, the degenerated sinks, the loads and the cascodes are referred to the input by gm1 and reach the output through the noise gain of the detector and the balance capacitor, rolled off by the loop gain above its crossover. Rf adds its current noise at each input. The followers add their own noise and that of their filtered bias lines at the outputs, which is referred back to VOP1 - VON1 through the followers' mean gain. The distributed gate resistance adds 4 k T R_g at each input, and the report gives the ENC with it and without it. The prediction holds for a balance capacitor equal to the detector, which the specification file enforces.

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

The table gives the figures at the five corners as `make size` printed them on the commit that added this table, with the Pelgrom coefficients that `gonsa pelgrom` measured. Margins are to the rows of the specification.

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
     - 67.7
     - 65.0
     - 69.0
     - 66.0
     - 68.2
     - 5.0
   * - Phase margin (deg)
     - >= 55
     - 74.9
     - 74.7
     - 74.9
     - 74.2
     - 75.6
     - 19.2
   * - Common-mode phase margin (deg)
     - >= 55
     - 69.4
     - 72.0
     - 65.4
     - 73.1
     - 65.0
     - 10.0
   * - Same, copy with Ids25/Ids5 cut to 0.1 (deg)
     - -
     - 6.3
     - 9.5
     - 1.7
     - 13.3
     - 0.5
     - -
   * - Fold-node pole (MHz)
     - -
     - 293
     - 263
     - 316
     - 289
     - 298
     - -
   * - Tail-node pole (MHz)
     - -
     - 1283
     - 1038
     - 1548
     - 1290
     - 1305
     - -
   * - CMFB-node pole (MHz)
     - -
     - 270
     - 236
     - 304
     - 312
     - 219
     - -
   * - Same, copy with Ids25/Ids5 cut to 0.1 (MHz)
     - -
     - 76
     - 67
     - 85
     - 92
     - 62
     - -
   * - ENC (e)
     - <= 1500
     - 1050
     - 1217
     - 929
     - 1025
     - 1081
     - 283
   * - ENC without the distributed R_g (e)
     - -
     - 1048
     - 1215
     - 927
     - 1023
     - 1079
     - -
   * - Offset, 3 sigma (mV)
     - <= 5
     - 2.22
     - -
     - -
     - -
     - -
     - 2.78
   * - Supply current (mA)
     - <= 3
     - 2.511
     - 2.531
     - 2.491
     - 2.506
     - 2.514
     - 0.469
   * - Common-mode error (mV)
     - within +/- 30
     - -7.2
     - -15.2
     - 12.0
     - -136.6
     - 117.9
     - -106.6
   * - Common-mode error over mismatch, 3 sigma (mV)
     - -
     - 76.5
     - 83.1
     - 68.4
     - 85.8
     - 67.6
     - -
   * - Ids25/Ids5
     - -
     - 0.497
     - 0.494
     - 0.493
     - 0.551
     - 0.444
     - -
   * - Least VDS - Vdsat (mV)
     - -
     - 116
     - 135
     - 95
     - 92
     - 117
     - -
   * - Largest charge, cascodes saturated (fC)
     - >= 700
     - 714
     - 549
     - 808
     - 456
     - 558
     - -244

The area estimate is 41322 um2 against the stretch row's 100000 um2, of which the six filter capacitors take about 9500 um2. The least budget at which the sizing still holds its ENC target is 2.31 mA, where the worst ENC at ss, 85 C is 1345 e; tests/test_csa.py sizes the csa 1% below and 1% above it.

Predicted failures
------------------

The common-mode error is predicted to fail its row at sf and fs, by several times its limit. The tail mirror M25 to M5 sets the current that the CMFB pairs must balance. M25 is a diode, so its drain sits at VSG5, while M5's drain sits at VDD - VOCM - VSG1. The two move apart in opposite senses when the PMOS threshold moves, by 0.15 V at sf and 0.19 V at fs, and channel-length modulation then moves the mirror ratio from 0.5 to 0.55 and 0.44. The CMFB pairs turn that current into an output shift through their degenerated transconductance, which the common-mode margin holds low. At DC the input common mode follows the output through Rf and the tail node follows the input, so the common-mode loop gain at low frequency is only about 2. The plan's rule that the two drains match within 0.1 V fails at the same corners. Both loops and every other binding row hold at all five corners. The rows stay in signoff/pending, and Design review, section Review of the sizing, gives the study of the tail mirror's length and the common-mode margin that did not bring the error within its row.

The common-mode error over 30 mismatch samples, which the second review proposes as a row, is predicted at 76.5 mV of 3 sigma at tt. The bias chain MB2 to MB5 and RB5 takes most of it, since its single units scale all sinks or all loads together and the CMFB turns the tail current that follows into an output shift through the same low transconductance.

The largest charge within the cascodes' saturation, a stretch row, falls below 700 fC at ss_hot, sf and fs and at most crossings, because the fold node carries 120 mV of room above the sinks' Vdsat so that the sinks keep their margin at the low resistor corner. At ss, -20 C and 1.71 V the common-mode error pulls the outputs down so far that the follower sink MSN leaves saturation. The APD-like peaking time needs a transient and is not predicted.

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
   * - share of the follower bias lines in the ENC
     - an ngspice .noise of both followers, within 10%
     - test_csa
   * - network phase margin
     - a two-pole calculation, and the least margin over two crossings in both orders
     - test_network
   * - network ENC
     - the closed forms for white voltage, white current and flicker noise
     - test_network

test_csa also holds a VOCM range just past M5's bound and just inside it, an ENC margin out of reach, a budget 1% below and 1% above the least budget that holds the ENC target, the drain match at every case, the end of the split search, and gonsa size with and without cm_error in its pending list. tests/test_spec.py holds the specification file's errors, and tests/test_sizing_review.py the cases of the design review, of which tests/misses.md lists those that fail.
