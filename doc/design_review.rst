Design review
=============

This document holds the design review of gonsa. It gives the findings R1 to R7 of Design review of the plan, each with the fix that the gonsa architecture adopted and the test or run that covers it. It then gives the six cases of the second review, with the short check that was run here for each and the rule that the part must follow. Last come the findings of the reviews of the drawn input-pair array, of the gm/ID tables and of the sizing. A finding or case counts as covered only by a test or run that exists in this repository. Every item that is not covered yet is listed in signoff/pending.

Findings of the first review
----------------------------

The first review worked from the plan, from calculations and from ngspice runs of single SKY130 devices. The last column names the stage of the flow table (the gonsa architecture, section Flow) that will carry each test. Of these stages, the tables, the sizing, the schematic and layout of the input-pair array and its check are built.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With an input pair of standard pfet_01v8 and 0.8 V at its gates, the tail node sits within 0.1 V of VDD. At ss, -20 C and 1.71 V the tail device M5 falls into triode, the M25:M5 ratio rises to 0.85 and the output common mode settles up to 49 mV low.
     - blocker
     - The input pair is pfet_01v8_lvt at L = 0.35 um. gonsa chooses VOCM between 0.85 and 0.95 V from the headroom of M5 at that crossing.
     - In part. The sizing chooses VOCM from M5's room at that crossing and stops on a VOCM range that leaves M5 short, and tests/test_csa.py holds a range just past the bound and just inside it (The csa sizing, section How the sizing chooses). Signoff stage: the headroom and cm benches at the five corners and at ss, -20 C, 1.71 V.
   * - R2
     - The kit's nfet_01v8 gives the sinks a white drain noise of 2 to 3 times 4kTgm. Undegenerated sinks put the ENC between 1530 and 2220 e against 1500 e, and a single gamma would predict it about 2 times low.
     - blocker
     - Poly resistors of about 250 Ohm in the sources of M3 and M4. ENC is predicted from each device's own .noise columns in the tables.
     - In part. The tables hold white and flicker drain noise for every device at every corner, and the tests of the tables, which run in CI, hold a lookup within 10% of a direct .noise for each device and compare the ratio to 4kTgm with the review's figures (the gm/ID tables, section Accuracy). The sizing predicts the ENC from each device's own noise with each share apart, and tests/test_csa.py holds it against the plan's formula (The csa sizing, section How the figures are predicted). Signoff stage: the noise bench at tt and ss_hot with each device's share, and the prediction within 10% of .noise at every corner.
   * - R3
     - Undegenerated CMFB pairs at 0.25 mA a device put the common-mode crossover between 290 and 500 MHz, above the fold pole, which leaves 2 to 17 degrees of margin.
     - blocker
     - Each CMFB tail is split into two sinks with a resistor between the sources of the pair, for a crossover near 60 MHz. Every pole of the loop is budgeted. M25 and M5 have equal length and drain voltages matched within 0.1 V.
     - In part. The sizing solves the degeneration for 65 degrees of common-mode margin at every corner, with every pole of the loop in its network. It predicts the cm error to fail its row at sf and fs, finding S1 of the review of the sizing. Signoff stage: the loop bench at CMFB/TAILG at every corner, the headroom bench for the CMFB sinks at ss, -20 C, 1.71 V, and the cm bench.
   * - R4
     - The tables held only standard devices, although the input pair, the CMFB pairs and the followers are lvt devices. pfet_01v8_lvt has no model below L = 0.35 um and no bin for one instance of 1400 um, and OUTP came out between 0.19 and 0.25 V instead of 0.35 V.
     - major
     - Tables for nfet_01v8_lvt and pfet_01v8_lvt inside their bins. Every device is netlisted and drawn as repeated unit instances. A device or length without a table stops the sizing with a message that names it. Node voltages are predicted and compared with .op.
     - In part. The tests of the input pair's schematic, which run in CI, check that the pair is netlisted as units of pfet_01v8_lvt at L = 0.35 um and that the netlist finds its model bins in ngspice. The tables hold nfet_01v8_lvt and pfet_01v8_lvt, and a test that runs in CI holds that a lookup of pfet_01v8_lvt at L = 0.25 um stops with a message that names the device and the length, as the sizing does (tests/test_csa.py). The sizing predicts every node voltage and saturation margin at every case. The rest is not covered yet. Signoff stage: the follower levels and the VGS of M21 against .op within 20 mV.
   * - R5
     - The planted fault with Ids25/Ids5 cut to 0.1 could keep 57 degrees of common-mode margin and pass the row meant to catch it.
     - major
     - The fault makes M25 and both CMFB tails five times smaller and leaves M5 and the degeneration resistors alone. gonsa predicts pm_cm for the clean design and the copy, and a copy that still passes is listed as a miss.
     - In part. The sizing predicts pm_cm of the copy at every corner, between 0.5 and 13.3 degrees at the five corners, and tests/test_csa.py holds that it fails the row at each. Signoff stage: the fault run on the loop bench.
   * - R6
     - At 700 fC, VOP1 must rise 0.35 V in 5 ns. Cf and the load then need 87 uA while M9 gives 80 uA, so M7 turns off during the edge.
     - minor (stretch row)
     - The cascode and load branches carry 0.15 mA a side, with the total supply current unchanged.
     - Not covered yet. Signoff stage: the linearity bench at steps of 0.1 V and 1.0 V, printing the least current of M6 and M7.
   * - R7
     - Magic leaves out the gate resistance under the channel, which may reach 5% of the pair's noise power, so the extracted ENC and the prediction read about 1% low.
     - minor
     - gonsa sizes against the limit less the unextracted part and reports both figures side by side.
     - In part. The sizing reports the ENC with and without the distributed part, and tests/test_csa.py holds the difference against its formula. Signoff stage: a characterisation run with the distributed gate resistance added at each gate of a copy of the extracted netlist, whose ENC difference must equal gonsa's added term.

Cases of the second review
--------------------------

The second review listed six cases found by reading the plan and the specification, with nothing simulated. Each case was checked here by the shortest run that shows it, which is one device or one mirror at one corner, or a short calculation where no simulation applies. The decks and scripts are in studies/second_review, and their outputs go to build/second_review. Every ngspice run used ngspice-45 with the kit's combined models, one thread and a run folder of its own.

No case was wrong. None of the parts concerned is built yet, so the rule of each case is proposed as a pending row and belongs in the description of its part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 22 14 24

   * - Case
     - Subject
     - Verdict for the plan
     - Disposition
     - Pending row
   * - 1
     - integrator switches at ss, -20 C, 1.71 V
     - held, and worse than the case estimated
     - not built yet
     - gonsa:integrator:crossing_ss_cold
   * - 2
     - negative charge at INP
     - held
     - not built yet
     - gonsa:csa:negative_charge
   * - 3
     - common-mode error over mismatch
     - held
     - not built yet
     - gonsa:csa:cm_mismatch
   * - 4
     - ENC at ss, 85 C with low resistors
     - held, with a smaller rise than the case estimated
     - not built yet
     - gonsa:csa:enc_resistors_low
   * - 5
     - the SNDR tone
     - held
     - not built yet
     - gonsa:integrator:sndr_tone
   * - 6
     - device noise in the SNDR figure
     - held
     - not built yet
     - gonsa:integrator:sndr_noise

Case 1: integrator switches at slow, cold, low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The integrator's rows bind at 1.8 V only, and its only slow corner is hot. Its transmission gates pass about 0.9 V, where both devices of a gate of standard devices are close to threshold at ss, -20 C and 1.71 V. Settling 1 pF to 0.1% in 50 ns needs a time constant of 7.2 ns, which allows about 7 kOhm in the path.

The deck switch.sp holds one gate of nfet_01v8 and pfet_01v8 at L = 0.15 um. It reads the on-resistance from a 1 mV difference across the gate while the passed voltage is swept from 0.6 to 1.2 V, the span of the input and reference switches, and repeats this for widths from 2 um and 4 um up to 32 um and 64 um. The table gives what the runs printed, from the folders build/second_review/switch_CORNER_TEMPC_SUPPLYV. The thresholds are those of the 2 um and 4 um devices at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Thresholds, nfet and pfet
     - 2 um and 4 um, at 0.9 V
     - 2 um and 4 um, highest
     - 24 um and 48 um, highest
   * - tt, 27 C, 1.8 V
     - 0.87 V, 0.93 V
     - 4.06 kOhm
     - 5.80 kOhm
     - 0.44 kOhm
   * - tt, -20 C, 1.71 V
     - 0.90 V, 1.01 V
     - 25.5 kOhm
     - 32.0 kOhm
     - 2.36 kOhm
   * - ss, 85 C, 1.8 V
     - 0.86 V, 0.88 V
     - 4.38 kOhm
     - 5.14 kOhm
     - 0.38 kOhm
   * - ss, -20 C, 1.71 V
     - 0.94 V, 1.06 V
     - 67.6 kOhm
     - 85.3 kOhm
     - 5.84 kOhm

The case held, and the gate is more resistive than the case estimated. At ss, -20 C and 1.71 V the nfet has 0.81 V of gate drive against its threshold and the pfet 0.90 V, so both conduct below threshold. A gate of 2 um and 4 um stays within the budget at tt and at ss_hot, the two locked corners that were run, and is 12 times over it at the crossing. To stay below 7 kOhm over the whole span, the gate needs 24 um and 48 um, since 16 um and 32 um still reach 8.75 kOhm. Bottom-plate sampling puts two switches in series with Cs, which leaves each about 3.6 kOhm, and even 32 um and 64 um reach 4.38 kOhm. The switch size, its charge injection and its clock load therefore belong to the integrator's sizing, where low-threshold or boosted switches are the other choices.

Rule: gonsa sizes the integrator's switches at ss, -20 C and 1.71 V, so that the sum of the on-resistances in each path times its capacitor settles to 0.1% in half a clock period less the non-overlap time. The settling and SNDR benches run at that crossing outside CI against the same limits.

Case 2: negative charge at INP
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each output follower of the csa has room to swing one way only. Positive charge at INP, which every bench injects, makes VON1 fall and VOP1 rise, which suits the PMOS follower on VON1 and the NMOS follower on VOP1. A photomultiplier's anode delivers electrons, and the ports table (the gonsa architecture, section Ports) states no polarity.

The script arithmetic.py takes the plan's levels at tt and 27 C, which are 0.90 V at rest on VON1 and VOP1, 1.33 V on OUTN, 0.35 V on OUTP and a swing of 0.35 V a side at 700 fC. The room of the PMOS follower's load is the supply less OUTN, and the room of the NMOS follower's sink is OUTP.

.. list-table::
   :header-rows: 1

   * - Charge at INP
     - VON1
     - VOP1
     - OUTN
     - OUTP
     - Room above OUTN, 1.8 V and 1.71 V
   * - positive
     - 0.55 V
     - 1.25 V
     - 0.98 V
     - 0.70 V
     - 0.82 V, 0.73 V
   * - negative
     - 1.25 V
     - 0.55 V
     - 1.68 V
     - 0.00 V
     - 0.12 V, 0.03 V

The case held. With negative charge at INP, OUTP would have to reach ground, so the NMOS follower's sink leaves saturation whatever its size, and the PMOS follower's load keeps 0.03 V at 1.71 V. The input stage swings the same way in both directions and is not at fault. Negative charge at INN gives the same differential signal as positive charge at INP, and so the same follower directions.

Rule: the ports table states that a detector of positive charge joins INP/FBP and a detector of negative charge, such as a photomultiplier's anode, joins INN/FBN, with the balance capacitor on the other input. The linearity bench runs once with negative charge at INN.

Case 3: common-mode error over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cm bench is a nominal .op, so mismatch never reaches the common-mode error. The plan's static error of about 2 mV for each microampere of imbalance on a side (the gonsa architecture, section Feedback loops) leaves 15 uA a side, or 3% of the tail current, for the 30 mV row.

The script mirror_mismatch.py runs 100 copies of the tail mirror in one .op at tt_mm, 27 C, with seed 7. M25 has 34 and M5 68 units of pfet_01v8_lvt, each 20 um wide in 4 fingers at L = 0.5 um, which gives 340 and 680 um2 of gate. M25 carries 0.5 mA, and the drain of M5 is held at the drain voltage of M25. The kit's mismatch models vary the threshold only, by a coefficient over the root of each instance's gate area. The run folder is build/second_review/mirror_mismatch_tt_mm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed
   * - gm/ID and vdsat of an M5 unit
     - 12.3 1/V, 0.114 V
   * - kit coefficient of pfet_01v8_lvt
     - 10.89 mV um
   * - sigma of the threshold difference, from the coefficient and the areas
     - 0.723 mV
   * - sigma of the threshold difference that explains the current spread
     - 0.663 mV
   * - error of the tail current, mean and sigma
     - -0.088%, 0.816%
   * - error of the tail current, range over the samples
     - -1.660% to +1.941%
   * - common-mode error from the tail alone, abs(mean) + 3 sigma
     - 25.4 mV

The case held. The tail mirror alone takes 25.4 mV of the 30 mV at a size that suits the headroom of M5. The sensing pairs of the CMFB add their own offset straight to the common mode. With the split tail, a current difference between the two sinks of one pair appears at its input multiplied by half the resistor between the sources. For 0.5 mS of degenerated transconductance and about 3.5 mS in each device, that is about 1.7 mV for each microampere. This last figure is a calculation from the plan's values and was not simulated.

Rule: the project's configuration carries a cm row over 30 mismatch samples at tt, with abs(mean) + 3 sigma within 30 mV, as for offset. gonsa sizes M25, M5, the sensing pairs and their tail sinks for that row.

Case 4: ENC at slow, hot transistors with low resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked ss_hot corner has high resistors and high capacitors. High resistors lower the noise of Rf and, through the degeneration, of the sinks, so ss at 85 C with low resistors is the worse case for ENC.

The deck resistor.sp holds Rf as res_xhigh_po_0p35 at L = 40.7 um and a sink resistor as res_high_po_5p73 at L = 2.8 um. The plan does not name the kind of the sink resistor, and res_high_po was taken for it. The deck ran at the kit's ll, tt and hh corners, at 27 and 85 C, and the table gives the values at 85 C. At 27 C the ratios between corners are the same within 0.1%.

.. list-table::
   :header-rows: 1

   * - Resistor corner
     - Rf
     - Sink resistor
   * - ll
     - 255.0 kOhm
     - 203.5 Ohm
   * - tt
     - 300.0 kOhm
     - 237.1 Ohm
   * - hh
     - 345.0 kOhm
     - 269.2 Ohm

The script arithmetic.py then scales the plan's ss, 85 C table (the gonsa architecture, section Noise). It takes that table as the one at typical resistors and capacitors. The Rf term scales with the inverse root of Rf. The sink term scales with the root of the output noise of a degenerated device, (gamma gm + gm^2 Rs) / (1 + gm Rs)^2, for gm = 6 mS and gamma = 2.5 as the case assumed. The series terms scale with the total input capacitance of 12.6 pF as Cf moves with the kit's MIM corners, by -11% and +11.5%.

.. list-table::
   :header-rows: 1

   * - Resistors, capacitors
     - Pair
     - Sinks
     - Loads
     - Rf
     - Total
   * - high, high (ss_hot)
     - 959 e
     - 813 e
     - 303 e
     - 321 e
     - 1332 e
   * - low, low
     - 942 e
     - 896 e
     - 297 e
     - 373 e
     - 1385 e
   * - low, high
     - 959 e
     - 912 e
     - 303 e
     - 373 e
     - 1408 e

The case held, with a smaller rise than it estimated, because the kit spreads these resistors by 13.5 to 15% and not 20%. signoff's sky130 corners move resistors and capacitors together, so the crossing it can run is ss, 85 C with both low, which is 3.9% above ss_hot. Low resistors with high capacitors are 5.7% above ss_hot and leave 6.1% of margin to 1500 e, less than the 10% that the plan asks of the sizing.

Rule: the noise bench runs at ss, 85 C with resistors and capacitors low, outside CI, held to 1500 e. gonsa's sizing holds its ENC margin at ss, 85 C at both resistor corners and both capacitor corners, of which low resistors with high capacitors are the worst.

Case 5: the SNDR tone
~~~~~~~~~~~~~~~~~~~~~

The SNDR row names a coherent 4096-point FFT and a band of 78 kHz, but no tone. A third harmonic above the band never enters the figure.

The script arithmetic.py gives bins of 2441.41 Hz at 10 MHz, so the band of 78125 Hz ends at bin 32.

.. list-table::
   :header-rows: 1

   * - Tone bin
     - Frequency
     - H2
     - H3
     - H4
     - H5
   * - 7
     - 17.09 kHz
     - bin 14, in band
     - bin 21, in band
     - bin 28, in band
     - bin 35, out of band
   * - 13
     - 31.74 kHz
     - bin 26, in band
     - bin 39, out of band
     - bin 52, out of band
     - bin 65, out of band

The odd bins whose third harmonic falls in the band are 1, 3, 5, 7 and 9. The case held.

Rule: the SNDR bench puts its tone at bin 7, an odd bin for coherence, with the second to fourth harmonics in the band. gonsa's FFT fails on a tone at an even bin or at a bin whose third harmonic lies outside the band.

Case 6: device noise in the SNDR figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A transient carries no device noise, so the SNDR figure holds distortion and quantisation noise only, and no row bounds the integrator's own noise.

The script arithmetic.py takes the full scale as 0.6 V peak, differential, as the case did. A tone at -6 dBFS is then 0.2126 V rms, and 70 dB allows 67.2 uV rms of noise and distortion. The switch noise in the band is 4kT/Cs over the oversampling ratio of 64, counting both phases and both sides.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Switch noise in band
     - SNDR from it alone
     - Share of the allowed noise power
     - Left for the OTA and distortion
   * - 27 C
     - 16.1 uV rms
     - 82.4 dB
     - 5.7%
     - 65.3 uV rms
   * - 85 C
     - 17.6 uV rms
     - 81.7 dB
     - 6.8%
     - 64.9 uV rms

The case held. The switch noise alone does not break the row. The OTA's thermal noise and its flicker noise, which the first integrator passes into a band that reaches down to DC, are counted nowhere.

Rule: the SNDR figure adds the in-band noise power of the switches and of the OTA, flicker noise included, computed from .noise data and the sampling capacitors, to the noise and distortion power of the FFT, and the sum is held to 70 dB.

Review of the input-pair array
------------------------------

The layout of the input pair departs from the plan's Layout section in three ways. An n-tap strip runs between every two rows of units, because Magic's latch-up rule LU.3 wants a tap within 15 um of every p-diffusion. Gates are contacted at the top end only. Odd rows swap the places of the D1 and D2 tracks and of the INP and INN tracks. A reviewer with no part in the layout got the requirements of the array and these changes, built the array in a clone of its own, and ran gonsa's layout check, signoff's DRC, LVS and extraction, ngspice on one unit at tt, and corrupted or patched copies of the array. The table gives the findings and what became of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The placement script fixed every track, the tap strip and the row pitch for a finger width of 5 um. At 3.5 um DRC found 2048 met1.2 errors, at 5.5 um the tap strip lay on the gate poly, and at 6.0 um all seven ports were one net, while gonsa layout still exited 0.
     - major
     - The four tracks over the channel are spread over the unit's metal1 stripes, and the gate tracks, the tap strip and the row pitch follow the unit's top edge. gonsa layout takes the finger width as an option and stops when four tracks do not fit over the channel.
     - tests/test_layout.py draws and checks the array at 3 and 8 um and refuses 2 um. studies/finger_width/run.sh took the array through gonsa's check and signoff's DRC and LVS at 3, 4, 5, 6, 7 and 8 um, and all passed. At 2.5 um the layout step stopped with its message.
   * - A2
     - gonsa's check compared only centroids. A placement with (row 0, column 0) swapped with (0, 2) and (1, 3) with (1, 1) kept both centroids and passed, though the plan asks for a point-symmetric pattern.
     - minor
     - The check takes the point image of every pair gate about the centre of the pair and fails when the nearest gate there is of the other kind.
     - tests/test_layout_check.py: a mirror-symmetric array that is not point-symmetric fails, one moved by 20 nm passes, and A and B images of the wrong kind fail in both orders. The reviewer's swap on the real array reads 384 of 400 and fails.
   * - A3
     - A 2 um gap cut through the VSS ring on every layer passed gonsa's check, DRC and LVS.
     - minor
     - The check asks for a closed p-tap ring outside the n-well, on the net labelled VSS, whose hole holds the n-tap ring.
     - tests/test_layout_check.py: a missing ring, a ring with a gap, a ring beside the n-well, a ring inside it, an unlabelled ring and a ring on D1 fail.
   * - A4
     - In the extracted netlist INP had 68.64 fF to VDD and 43.81 fF to TAIL, and INN 66.97 fF and 45.60 fF. The upper gate track of the top active row had the dummy row as its neighbour, where the other rows have a TAIL track.
     - minor
     - The dummy rows carry a TAIL track as well.
     - signoff's extraction of this revision gives INP 69.84 fF to VDD and 47.17 fF to TAIL, and INN 69.46 fF and 47.30 fF. Both gate nets hold 236 fF in all, and D1 and D2 385.4 fF each.
   * - A5
     - The plan and finding R7 take it that Magic leaves out the gate poly under the channel. With parasitics = "rc", Magic puts each gate terminal at the centre of its channel and extracts the poly below it to that point, 344 Ohm a finger against the distributed value of 229.5 Ohm. Adding the formula to the extraction would count that part twice.
     - minor
     - The characterisation run of R7 replaces the lumped part with the distributed value instead of adding it.
     - Not covered yet. The pending row gonsa:study:gate_resistance states the rule.

The reviewer also reported figures that the sizing needs, from the extracted netlist and one unit at tt, 27 C. A unit at VSG = 0.407 V carries 4.94 uA with gm = 74.0 uS, which is gm/ID = 15.0. The whole gate network of one device, contacts included, adds about 4.8% to the pair's channel noise with the lumped part replaced, while the distributed part alone adds 1.57%, so the plan's 5% rule holds for the distributed part but the contacts use most of it. The pair puts about 0.74 pF on each fold node in differential mode, 69% of it wiring. The matching figures, the current density in straps and vias, the antenna ratios, the dummies, the wells and the rings were found sound.

Review of the tables
--------------------

A reviewer with no part in the tables got the requirements of the tables stage and the first version of gonsa tables and gonsa lookup, read the tables of that version and compared lookups with direct ngspice runs of one unit at about 60 random points and at chosen ones. The table gives the findings and what became of them. The reviewer found the grid points, the range and length messages, the kit and corner messages, an interrupted build and the cache of unchanged tables sound.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A table whose data was damaged but whose key still read was kept by the build as up to date, while the lookup called it damaged and asked for gonsa tables.
     - major
     - The build reads every array of a table back before it keeps it.
     - tests/test_table_build.py: a table with 64 bytes cleared in the middle is built again.
   * - T2
     - The comparisons of cgg and of the noise with a direct run used pytest's default absolute tolerance of 1e-12, far above a capacitance of 1e-14 F or a noise of 1e-23 A2/Hz, so they could not fail.
     - major
     - Every comparison of the tables' tests is relative only.
     - The tests of the tables and the lookup.
   * - T3
     - Between VDS = 50 and 100 mV, ID and gm missed a direct run by up to 1.4% and gds by up to 3.7%.
     - major
     - The VDS grid has steps of 10 mV up to 100 mV and reaches down to 10 mV, and ID is splined as the logarithm of ID / VDS.
     - tests/test_tables.py holds the reviewer's three triode points within 1%. studies/table_accuracy/run.py compares 120 random points (the gm/ID tables, section Accuracy).
   * - T4
     - gm and gmb at or below zero, at L = 0.15 um at ff_cold and ff_hot, were clamped to 1e-30 before the logarithm, so the lookup lost them at their grid points and rang around them.
     - major
     - gm and gmb are splined as gm / ID and gmb / ID, which may cross zero. A table with a drain current or gds at or below zero stops both the build and the lookup.
     - tests/test_table_build.py and tests/test_lookup.py: a current or gds of zero stops the build and the lookup.
   * - T5
     - The white noise in deep weak inversion, below about 50 pA in a unit, came out 15% to 45% above a direct .noise.
     - minor
     - The white noise is interpolated as its logarithm, which brings two of the reviewer's three points within 10%.
     - Listed in tests/misses.md with two failing cases.
   * - T6
     - gm/ID or ID/W of zero or below crashed with a math error.
     - minor
     - The lookup stops with a message.
     - tests/test_lookup.py
   * - T7
     - The width could not be asked for by ID/W.
     - minor
     - width takes ID/W as well.
     - tests/test_lookup.py: 1 nA at 5 pA/um must give a width of 200 um.
   * - T8
     - A table rebuilt in the same process was not read again.
     - minor
     - The table cache is keyed by the file's time and size.
     - tests/test_lookup.py
   * - T9
     - For pfet_01v8 at L = 0.15 and 0.18 um at the cold corners, gm/ID comes back to the target at a higher VGS, and the lookup took the first point without saying so.
     - minor
     - The lookup stops and names each VGS where the target is met.
     - tests/test_tables.py on the reviewer's point, and tests/test_lookup.py on a table with two peaks.

Review of the sizing
--------------------

The sizing's first version predicted a failure of its own, S1, which the study studies/cm_error/run.py followed, and a second reading of the code found S2. A reviewer with no part in the sizing then got the plan, its first review and the requirements of the sizing stage, ran gonsa size, read its code and tests, and compared its predictions with ngspice runs of single devices and small parts of the circuit at tt. The table gives the findings and what became of them.

The reviewer found these predictions in agreement with ngspice at tt: the degenerated sink's output noise from 10 kHz to 10 MHz within 3%, its current within 0.01%, the fold-node pole at 275 MHz against 286 MHz, the M25 to M5 ratio at tt, sf, fs and ss, -20 C, 1.71 V to four digits, and the followers' own noise within 1 e. The noise shares of both halves, the shaper's closed forms, the decay through Rf, the offset terms, the supply sum and the common-mode half-circuit were found sound by calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The common-mode error is predicted at -137 mV at sf and +118 mV at fs against 30 mV. M25's drain sits at VSG5 and M5's at VDD - VOCM - VSG1, which move apart in opposite senses with the PMOS threshold, so the mirror ratio reads 0.55 and 0.44. The CMFB's degenerated transconductance, which the common-mode margin holds near 0.2 mS, turns that into the output shift.
     - blocker for the cm_error row
     - Not fixed. Neither a longer tail mirror nor less common-mode margin brings the error within its row, as the table below gives. A fix changes the architecture, for example a tail that keeps its ratio with VDS or a CMFB whose diode's drain follows the tail node, within the 0.2 V that M5 keeps at ss, -20 C, 1.71 V.
     - signoff/pending lists csa:spec:cm_error and gonsa:size:drain_match with the figures.
   * - S2
     - A second reading of the sizing found the cascodes' current taken from an estimate of 0.25 pF on each output besides Cf, where the sized design carries 0.59 pF. Its 140 uA was 1.26 times what slewing takes, against the 1.4 times of its own rule, and the comment that the design was checked against its own figure held only for a note.
     - minor
     - The cascodes' current comes from the capacitance of a first design, 160 uA, and the sizing judges it against the sized design's own figure as the check slewing, which gonsa size holds to signoff/pending like its other checks.
     - the slewing row of sizing.json, 160 uA against 156 uA
   * - Z1
     - MSN hangs on VBN and MLP on VBP, each on one output, so the reference diodes' and MB2's noise is differential at the outputs. The sizing left it out: ngspice gave 401 e for the followers with their lines against 262 e predicted at tt.
     - major
     - Each of the two gates takes its line through 2 MOhm with 4.8 pF to its rail, and the ENC holds the lines' noise with that filter, 17 e at tt.
     - tests/test_csa.py holds the followers with their filtered lines within 10% of an ngspice .noise. The reviewer's case, written for the unfiltered lines, is listed in tests/misses.md.
   * - Z2
     - Binding rows predicted to fail at corners of the specification left gonsa size at exit 0, and the plan's 0.1 V match of the drains of M25 and M5 was computed but not judged.
     - major
     - The drain match is judged at every case. gonsa size stops on a predicted failure that signoff/pending does not list, rather than on every one as the case asks, so that a listed row lets the flow go on as signoff's own rows do.
     - tests/test_csa.py, with cm_error listed and unlisted. The reviewer's case is listed in tests/misses.md.
   * - Z3
     - No pole was reported, and the copy with the ratio cut to 0.1 had its common-mode margin only.
     - major
     - The output, fold-node, tail-node and CMFB-node poles come from the networks' eigenvalues, for the design and the copy, with the copy's differential margin. The CMFB node is at 267 MHz at tt, against the plan's 0.5 GHz.
     - tests/test_csa.py holds the fold-node and CMFB-node poles against hand calculations.
   * - Z4
     - The common-mode error over mismatch left out MB2 to MB5, which scale all sinks or all loads, and RB5 had no measured coefficient.
     - major
     - The bias chain is a term of its own, and gonsa pelgrom measures res_high_po_0p35 as well. The figure more than doubled, to 76.5 mV of 3 sigma at tt in the sizing that The csa sizing gives.
     - signoff/pending keeps gonsa:csa:cm_mismatch with the figure. The reviewer's case, which now counts the chain twice, is listed in tests/misses.md.
   * - Z5
     - A balance capacitor unlike the detector gave a wrong ENC without a message.
     - minor
     - The specification file refuses one, and the noise prediction stops on one.
     - tests/test_spec.py. The reviewer's case is listed in tests/misses.md.
   * - Z6
     - The followers' noise was not referred back through their gain of 0.86 and 0.95.
     - minor
     - The follower noise is divided by the square of their mean gain.
     - the reviewer's case in tests/test_sizing_review.py
   * - Z7
     - Two comparisons of the gate-resistance test were of charges near 1e-17 C under pytest's absolute tolerance of 1e-12, so they could not fail.
     - minor
     - Both carry abs=0.
     - the reviewer's case
   * - Z8
     - Two corners of one name, a negative headroom or phase margin, and a low supply above the nominal one were taken. A corner's garbled vdd was named by its value only, and the search held VDS at 1.8 V without a message.
     - minor
     - Each stops with a message that names the key. Biases beyond the tables are held at their edge only while a solve searches, and the final point of every device stops there.
     - the reviewer's cases
   * - Z9
     - Below 5 um the finger rule returned widths that do not divide the 10 um unit, and it took a gamma of 0.6 for the pair.
     - minor
     - The finger is the tables' 5 um, a narrower bound stops the sizing, and the pair's gamma comes from the tables.
     - the reviewer's cases
   * - Z10
     - passed in sizing.json was true in some checks and 1.0 in others.
     - minor
     - Booleans are written as booleans.
     - the reviewer's case
   * - Z11
     - The split of the budget between the pair, the cascodes and the followers was not searched.
     - minor
     - Rounds of 20 uA more in the cascodes or the followers are tried while the ENC falls. At 2.6 mA, with the cascodes sized as S2 gives, no step lowers it.
     - tests/test_csa.py holds that the search ends at the least ENC it tried.
   * - Z12
     - The ENC corner and the crossings were found by corner name, and a limits file in the working folder won over the project's.
     - minor
     - The hottest ss corner and the coldest ff corner are found by temperature, and the limits path is the project's.
     - tests/test_csa.py and tests/test_spec.py
   * - Z13
     - The shaper's docstring called its centre gain one, and the explain line called a rounded VOCM the midpoint.
     - minor
     - Both say what they compute.
     - none needed

The study of S1 sizes the csa at each length of the tail mirror and each common-mode margin, with the degeneration solved for that margin at every corner. The table gives what it printed on the commit that added it.

.. list-table::
   :header-rows: 1

   * - L of M5 and M25 (um)
     - Margin over 55 deg (deg)
     - RC (Ohm)
     - cm_error at sf, fs (mV)
     - Ids25/Ids5 at sf, fs
     - Least pm_cm (deg)
   * - 0.5
     - 10
     - 3915
     - -136.6, +117.9
     - 0.551, 0.444
     - 65.0
   * - 0.75
     - 10
     - 6931
     - -147.1, +122.7
     - 0.532, 0.462
     - 64.9
   * - 1.0
     - 10
     - 10798
     - -144.0, +109.8
     - 0.520, 0.475
     - 64.2
   * - 0.5
     - 5
     - 3230
     - -124.3, +105.1
     - 0.555, 0.441
     - 59.8

At L = 0.35 um the sizing stopped, because M5 fell into deep triode at sf during the search for the balance. A longer mirror moves the ratio less, but its larger gates lower the CMFB-node pole, so the margin asks for more degeneration and the error stays. At the longer mirrors the degeneration, solved on the operating points of its first estimate, leaves up to 0.8 degrees less than the margin it was solved for, since the resistor shifts the pairs' sources a little.

Running the studies
-------------------

The studies run from the repository's root with the kit under PDK_ROOT. run.sh runs one deck at one corner, temperature and supply in a folder of its own and prints its result lines.

.. code-block:: sh

   studies/second_review/run.sh switch.sp ss -20 1.71
   studies/second_review/run.sh resistor.sp ll 85 1.8
   python3 studies/second_review/mirror_mismatch.py
   python3 studies/second_review/arithmetic.py

The other switch corners are tt 27 1.8, tt -20 1.71 and ss 85 1.8, and the other resistor corners are tt and hh, at 27 and 85 C. arithmetic.py reads the resistor runs at ll, tt and hh at 85 C and stops when one is missing. The mirror study takes about 90 seconds, and each of the other runs a few seconds.

The finger-width study needs the virtual environment that `make` builds. It takes the array through gonsa's check and signoff's DRC and LVS at each finger width it is given, or at 2.5 to 8 um by default, each in a run folder of its own under build/finger_width, with the same width given to `gonsa layout` and `gonsa schematic`.

.. code-block:: sh

   studies/finger_width/run.sh 3 5 8

The studies of the tables need the tables that `make tables` builds. The benchmark builds a second full set in build/table_benchmark, and the accuracy study compares 120 random points with direct runs in folders under build/table_accuracy. The gm/ID tables, sections Accuracy and Build time, give what they printed.

.. code-block:: sh

   .venv/bin/python studies/table_benchmark/run.py
   .venv/bin/python studies/table_accuracy/run.py

The study of the common-mode error needs the tables, the passive values and the Pelgrom coefficients that `make size` builds, and sizes the csa five times in about a minute.

.. code-block:: sh

   .venv/bin/python studies/cm_error/run.py

Review of the benches
---------------------

The first runs of the csa's benches on its schematic gave the findings B1 to B5, which The csa schematic and benches (section Findings) gives with what became of each. A reviewer with no part in the benches then got the plan, the specification's rows and the benches' code and documents, ran the benches with gonsa's runner at tt and ss_hot, and cut the common-mode loop in a copy of the netlist. The table gives the reviewer's findings V1 to V9 and what became of them. The figures after each fix are from `gonsa compare`, `make crossings` and `signoff run` on the commit that recorded this section.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Failing case
     - What became of it
   * - V1
     - During .noise the 0.7 pF injection capacitor sat on INP alone, so the inputs carried 10.7 pF against 10 pF and turned the bias chain's common-mode noise into differential noise. The ENC read 1617 e at tt, and 1360 e with the capacitor set to zero for .noise only.
     - The noise bench injects its 7 fC as a current pulse. The ENC reads 1325 e at tt, 1577 e at ss_hot and 1537 e at sf. B3 was rewritten on these figures.
   * - V2
     - The common-mode loop cut in a copy gives 85.7 degrees at 23.0 MHz, as the probe does. With VBNS, VCN, VCP, VBP and IBIAS tied to their rails it gives 69.9 degrees at 48.0 MHz, near the prediction, so the sizing's half circuit misses the bias lines' common-mode motion.
     - B4 names the cause. tests/test_loop_csa.py holds the probe to the cut. Mending the half circuit and resizing RC1 and RC2 stay open under gonsa:compare:pm.
   * - V3
     - On a netlist whose devices are renamed, as extraction renames them, the headroom and linearity decks stop, and the noise shares lose their device names.
     - Closed when the csa got its layout. The decks that signoff runs name no device, the headroom bench lists every transistor with ngspice's show command, and the device margins, the cascode currents and the noise shares moved to decks that `gonsa compare` runs on the schematic only (The csa schematic and benches, section Figures of the schematic only).
   * - V4
     - The headroom ratio multiplied the unit currents by the sizing's counts, so on the cmfb_ratio copy it read 0.493 where the true ratio is 0.10.
     - The ratio takes its counts from the schematic that gonsa draws.
   * - V5
     - A 10 mV step moves INP by 0.26 mV, so 2.6% less charge enters than 0.7 pF times the step.
     - The noise bench no longer depends on it. The pulse and linearity benches keep the published booking, and the doc says so. Open under gonsa:bench:charge.
   * - V6
     - The row asks for a linear fit, and the bench drew its line through one step and skipped 0.3 V.
     - The steps are 0.1 V apart. The line through the smallest step stays, and a least-squares line is open under gonsa:bench:linear_fit.
   * - V7
     - A 0 dB crossing with phase lead read above 180 degrees (289 degrees at ss, -20 C, 1.71 V).
     - The margin is 180 degrees less the size of the unwrapped phase, with a test in both senses. That crossing now reads 71.1 degrees.
   * - V8
     - Nothing kept the bench's copy of Rf's noise from counting it twice once a netlist carries the body's noise.
     - `gonsa post noise` fails when Rf's own share exceeds a tenth of the copy's in power, with tests just inside and just past.
   * - V9
     - The document's B3 and its ENC figures held V1's error, and B4 named no cause.
     - Both were rewritten.

The reviewer found these sound: Tian's differential formula against a cut at INP and INN (75.4 degrees at 79.4 MHz against 76.0 degrees at 76.2 MHz), the copy of Rf's noise in value and place (224 e against 223 e by calculation at ss_hot), the polarity of every stimulus, the published stimuli, the two faults, and the charge gain of the noise bench within 3% of a calculation. The fault at fs, the mismatch benches and an extracted netlist were not run in the review.

B3 needs a change of the design, which gets its own review.

Review of the common-mode change
--------------------------------

The common-mode loop was revised for R8. The tail mirror became standard-threshold, a replica MR of the input device holds M25's drain at M5's drain voltage, and the references MB2 to MB5 grew to four units with RB5 of the sinks' kind. A reviewer with no part in the change got the requirements, the plan, its review and the proposed change. The reviewer sized the open values in a copy of the netlist, ran about 870 short ngspice runs of copies of the benches, and reported D1 to D10. The review ran while the change was being built, so the design that landed differs from the one the reviewer tried. The table gives each finding and what became of it. The figures after each fix are from runs of the landed design, with VOCM at 0.94 V. `signoff run`, `gonsa compare` and `make crossings` ran in the working tree just before the commit that recorded this section, and studies/cm_ringing/run.py, which runs the linearity bench at 700 fC for 1 us, on the same design.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Failing case
     - What became of it
   * - D1
     - The common-mode error over 30 samples at tt read 55.0 mV (mean -16.0 mV, sigma 13.0 mV) against the 30 mV row and the 20 mV target. MB2, MB3, M25 and MB4 gave 5 to 6 mV of sigma each. The restoring conductance fell from 1.18 mS to 0.88 mS, since M5's output conductance no longer helped.
     - The drains of the bias chain are held by cascodes, RC1 and RC2 fell to 2271 Ohm, and M28 loads the outer drains (D2). The restoring conductance is 1.37 mS at tt, predicted and measured with 10 uA into each output, and the row reads 26.9 mV. The 20 mV target is missed. References of eight units leave at most 58.3 deg of predicted margin, short of the 60 deg target. gonsa:csa:cm_mismatch in signoff/pending holds it.
   * - D2
     - The static error read -25.7 mV at ss_hot and -19.6 mV at fs against the 15 mV target. M22 and M23 sat at VDD - VSG25 while M21 and M24 sat at VDD, which offset each pair by 14 to 22 mV.
     - M28, a twin of M25, loads the drains of M21 and M24. The cm bench reads -7.5 mV at ss_hot to +7.3 mV at ff_cold, and -1.0 to +9.5 mV at the crossings.
   * - D3
     - At VOCM 0.85 V the error reached -48.2 mV at ss_hot and the CMFB sinks kept 42 mV, against the 50 mV headroom margin. At 0.90 V it was -33.5 mV.
     - Not acted on. The sizing sets VOCM at 0.94 V and every bench runs there, and no run at another VOCM was made on the revised csa. gonsa:csa:vocm_range in signoff/pending holds it.
   * - D4
     - After 700 fC the output common mode rang by 150 to 240 mV at about 13 MHz for 300 to 450 ns at tt, fs, ss_hot and ss, -20 C, 1.71 V. No row covers it.
     - The revised csa swings by -140 mV and +95 mV at tt and is within 13 mV of its end value after 170 ns. At ss, -20 C, 1.71 V it swings by -175 mV and +162 mV and takes about 250 ns. The ringing stays lightly damped there. gonsa:csa:cm_ringing in signoff/pending holds it.
   * - D5
     - At 700 fC M21 fell to 0 to 4.3 uA a unit and M26A 83 to 105 mV below saturation, and the output common mode dipped by about 190 mV. The largest linear charge fell to 210 fC at fs.
     - Not solved. The linearity bench reads 630 fC at tt and ss_hot and 280 fC at fs for the stretch row. gonsa:csa:cmfb_range in signoff/pending holds the target.
   * - D6
     - The ENC read 1695 e at ss_hot against 1580 e on the first schematic, since the common-mode loop gain in the shaper's band fell.
     - The common-mode crossover rose to 38 to 62 MHz, and the ENC reads 1173 e at tt and 1393 e at ss_hot, below the first schematic at every corner.
   * - D7
     - The common-mode margin fell by 10 to 18 deg, to 64.7 to 72.1 deg, with a resonance of the loop gain at 7 to 9 MHz.
     - The sizing's half circuit now carries the bias lines, whose poles sit at 4 to 14 MHz, and its margin agrees with the loop bench within 5 deg. The loop bench reads 63.4 to 68.0 deg.
   * - D8
     - Supply moved the error by 0.12 V/V through the drains of MB2 and MB4.
     - MB3C and MB4C hold the reference and feed drains at the loads' level. The error reads +6.6 mV at 1.71 V and -4.2 mV at 1.89 V at tt.
   * - D9
     - MR sat 37 to 51 mV above VSG1, which cost 4 to 5 uA a side.
     - The sizing trims M5 by whole units to the least worst predicted error, +2 units.
   * - D10
     - RB5 as one strip does not track R3, whose contacts carry 24% of its resistance.
     - Not acted on. RB5 is one strip of R3's kind. The cm bench reads -7.5 mV at ss_hot with resistors high and -1.0 mV with resistors low.

The reviewer reported these as sound on the design it tried: the tracking of the mirror (1.008 to 1.010 a unit), the headroom at ss, -20 C, 1.71 V (M5 129 mV, MR 896 mV, the least MLP at 70 mV), MR's saturation in the 700 fC step, start-up from zero with VDD ramps of 100 ns and 1 us and with VOCM before, with or after VDD, supply steps of 90 mV, the differential loop, gain and offset, the charge gain at ss, -20 C, 1.71 V, and the planted ratio fault. The reviewer did not check layout, the ENC at ff_cold and fs, mismatch away from tt, or the APD and pulse benches. None of these runs, the start-up and supply steps among them, was repeated on the landed design.

Review of the filtered bias lines
---------------------------------

The bias chain's noise reached OUTP - OUTN (R9), so the csa's mirrors were given filtered gate lines. A reviewer with no part in the change got the requirements, the plan, its review and the proposed change, which filtered seven lines with 250 kOhm and 6.4 pF each, the cascode lines VCN and VCP among them. The reviewer ran about 175 ngspice runs on copies of three netlists: the proposal, the working tree after the cascode filters were dropped, and c495248 before the change. The review ran while the change was being built, so the design that landed differs from both: its filter resistors are res_high_po_0p35, and each is sized with the gates on its line to a time constant of 1.5 us (The csa sizing, section The circuit). The table gives each finding and what became of it. The figures after each fix are from `signoff run`, `gonsa compare` and `make crossings` on the landed design, in the working tree just before the commit that recorded this section.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Failing case
     - What became of it
   * - F1
     - With VDD, IBIAS and VOCM ramped from zero in 1 us, the csa took 22.6 to 30.0 us to bring every output and line within 1% of its operating point, against the 20 us row, with OUTP last. The CMFB tails on VBNT came up last, so the outputs sat near ground and the common-mode loop was out of range until 13.7 to 16.4 us. No node latched. Filters of 100 kOhm settled in 12.6 to 17.9 us at no cost in ENC or margin.
     - The sizing counts the gates on each line (F2) and sets every filter to 1.5 us. The startup bench reads 12.4 to 16.8 us at the five corners and 16.5 us at ss, -20 C, 1.71 V, with OUTP last. The slow_filter fault, RFT drawn four times as long, reads 29.3 to 36.5 us and fails the row.
   * - F2
     - The filters' time constants were 1.4 to 4.6 us, not 1.6 us, since the gates on each line add to its capacitors, 11 pF of CMFB tails on VBNT.
     - The sizing takes each line's gate capacitance from the tables and adds capacitors until the line carries at least 12 pF, and the resistor then sets 1.5 us. The sizing's common-mode and noise half circuits hold the gates and the filters, and test_bias_noise holds one line's share to a hand calculation with the gates counted.
   * - F3
     - The res_xhigh_po body is noiseless in ngspice, so the noise bench counted no noise from the filter resistors, 41 to 87 e in rss.
     - The filter resistors are res_high_po_0p35, whose body carries thermal noise in ngspice, so the bench counts them. The sizing predicts their share.
   * - F4
     - The bias chain's share fell from 304 to 549 e to 50 to 120 e, and the ENC was at most 1333 e at ss, 85 C with resistors low and capacitors high, 17 e under 1350 e. VCN and VCP still carry MB1, MB2, MB6 and MB8's noise to the outputs, and the benches' IBIAS and VOCM sources are noiseless.
     - The noise bench reads 1104 e at tt and 1285 e at ss_hot, and `make crossings` 1333 e at ss, 85 C with resistors low and capacitors high, 17 e under 1350 e. The bias chain's share is 74 to 135 e, the largest parts RFT's own noise and MB6 through VCN. The cascode lines stay unfiltered (F8). No noise limit of the IBIAS and VOCM sources is given yet. gonsa:csa:reference_noise in signoff/pending holds it.
   * - F5
     - A 50 mV supply step in 10 ns left a common-mode tail of about 3 mV that took 1.8 to 2.3 us to settle within 1 mV, against 0.06 us before. The differential output was untouched.
     - Not acted on. The tail is the filtered lines following their lines, in proportion to the time constant, and no row covers it. No supply step was run on the landed design.
   * - F6
     - The common-mode margin read 59.7 to 68.0 deg with no crossing near the filters' poles. On the proposal ff_cold read 59.7 deg, under the 60 deg that the sizing's degeneration rule states.
     - The degeneration search held one resistor value at every corner, while the drawn resistor moves with the kit's resistor corner. The search now scales it to each corner, and tests/test_degeneration.py holds the searched margin to the predicted one at tt, ss_hot and ff_cold. The sizing predicts at least 60.0 deg at the five corners, and the loop bench reads 63.1 to 70.2 deg.
   * - F7
     - After 700 fC no new slow tail appeared, but the common-mode dip grew by 12 to 16 mV, and the cascode filters cost 70 fC of linear range at ss_hot.
     - The cascode filters are dropped. On the landed design studies/cm_ringing reads a dip of 189 mV at tt and 228 mV at ss, -20 C, 1.71 V that comes back without ringing, overshooting by 11 mV, while the linearity bench reads 538 to 676 fC. gonsa:csa:cm_ringing and gonsa:csa:cmfb_range stay in signoff/pending.
   * - F8
     - The 700 fC step kicked the cascode filter's line VCNF by 35 mV, and at start-up VCNF was the slowest line of the proposal.
     - The cascode lines are not filtered.
   * - F9
     - The filters left every operating point and the headroom at the crossings as before. M3, M4 and MB5 keep 48 mV at ss, 85 C with resistors low, the known miss.
     - gonsa:crossings stays in signoff/pending.
   * - F10
     - The start-up bench saved neither VCN nor VCP, and OUTP, whose 1% band is the narrowest, came last at every point. INP, which settles through Rf, was not saved.
     - The bench holds the cascodes' gate lines too. The inputs are not held themselves, since the outputs follow the input common mode through the loop and reach their band only once it has settled.
   * - F11
     - The resistors' corners and temperature coefficient lay inside F2's figures, the capacitors sat on the right rails, the filters added about 21,000 um2, and gate leakage cannot be simulated with the kit's models.
     - The MIM placement belongs to the csa's layout.

The reviewer did not run layout, mismatch, VOCM other than 0.94 V, the ff_hot_low and ff_cold_opposite crossings, or the APD, pulse and offset benches, and ran no VDD ramp other than 1 us.

Review of the csa layout
------------------------

The csa's whole layout (The csa layout) was reviewed by a reviewer with no part in it. The reviewer got the issue's requirements and a description of the change, built the layout from a copy of the working tree, ran signoff's DRC and LVS once, extracted the layout with Magic with capacitance only and with resistance, and ran the offset bench's .op at tt on both netlists. The layout changed while the review ran, and the findings below were taken in afterwards. The table gives each finding and what became of it. The figures after the changes are from the rc run that `make ir_drop` makes, in the working tree just before commit fdf6271 and on its geometry, and from `signoff run` in .ci/run on a clean clone of d1ccf89.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Failing case
     - What became of it
   * - L1
     - With wire resistance the output common mode at tt sat 132 mV above VOCM, against the row's 30 mV, and the offset read 0.87 mV. The "c" extraction that signoff runs reads -7.8 mV, since its netlist has the schematic's DC solution, so it cannot show an IR drop.
     - Open under gonsa:csa:ir_drop. `make ir_drop` runs the cm, supply and offset benches at tt on signoff's own rc extraction, and after L2 to L5 it reads +94.7 mV, 0.82 mV and 2.71 mA. The csa stays extracted with "c" for every corner and the mismatch samples, for the reason in gonsa:extraction:rc.
   * - L2
     - The degeneration resistors sat in one bank beside the sinks, with S3 55 Ohm, S4 43 Ohm and SB5 63 Ohm of wiring against 303 Ohm and 1250 Ohm, and the bank returned 1.46 mA of VSS through one 0.32 um metal2 track and one via2.
     - R3 and RB5 now stand left of the sinks and R4 right of them, each bank returns VSS on both sides, and each head track and its cuts follow the net's current. S3 and S4 still spread over 17 mV in `make ir_drop`, so the row stays open under L1.
   * - L3
     - Single cuts carried more than the kit's average current limit: TAIL's via3 2.06 times, S3, S4, F1 and F2 1.36 times, the resistor heads' via1 2.25 times.
     - Every stub and resistor head takes cuts for 1.5 times its net's current at the kit's limits. layout/csa.py takes each net's current from the sizing and holds the *_LIMIT values.
   * - L4
     - The supply stubs were 1.2 um wide and the two sides' supply trunks met once, above the top block.
     - Supply stubs are 2.2 um wide with five via3 at each end, and VDD and VSS cross below the bottom block as well.
   * - L5
     - The halves were not mirror images: the loads, load cascodes and sinks sat left of the axis with their bias groups beside them, and the two channels ordered their trunks differently.
     - Each of these groups has a row of its own on the axis, the degeneration and CMFB resistors flank their groups, and the right channel mirrors the left one's order. The side columns still differ, since the left channel carries the shared nets.
   * - L6
     - The track order inside a group was not symmetric, and reversing it on odd rows keeps each net's neighbours. VON1 coupled 35.5 fF to VOCM and VOP1 1.4 fF.
     - The tracks now run the first half's nets, the shared nets, and the second half's in mirror order, so VOCM sits between VON1 and VOP1. The comment says what the reversal does.
   * - L7
     - The pattern solver fixes the first moment only, so the spreads of the devices differ, and check-layout passes a nested pattern with all of M8 in the middle.
     - check-layout now also holds each device's spread, its radius of gyration about the group's centroid in x and in y, and fails a group whose devices of equal unit counts differ by more than 1.5 times (The csa layout, section Layout check). tests/cases/csa_layouts.py nests M8 inside M9 in the loads with equal centroids, and the check fails it at 2.666 in x. Devices of unequal unit counts are not compared, so load_bias, cascode_bias and reference hold no spread, and the pair's test cell has no spread check.
   * - L8
     - INP and INN are clean of the outputs, but their gate tracks couple 110 fF to each other.
     - Not acted on, since 110 fF beside 10 pF of detector changes the charge gain by about 1%.
   * - L9
     - The tap strips are li only, contacted every 4 um, about 770 Ohm from the middle of a strip to the ring.
     - Not acted on. Metal1 over the strips would meet the gate stubs. Magic's latch-up rules report nothing.
   * - L10
     - MSN sits in the reference group and MLP in the load bias, so OUTP and OUTN run long, and MB7 sits far from M6 and M7.
     - Not acted on. The followers' sinks stay beside the devices that they copy.
   * - L11
     - RC1 and RC2 had no dummies, the filter resistors were not in pairs, and bottom-plate straps ran over an empty capacitor slot.
     - The straps now cross only occupied slots. The resistors are unchanged.
   * - L12
     - Unit cells were named by model and length only, so a device of another finger width took the first one's cell.
     - A unit cell's name holds its width and fingers, with a test.
   * - L13
     - The layout covered 171,432 um2 against the stretch row's 100,000 um2.
     - Not acted on. The area is printed after each `signoff run`.
   * - L14
     - layout/csa.py held unnamed numbers, and the spacing rule for stubs lived in an unused constant's comment.
     - The spacing and current rules are named at the top of the script. Some literals of the resistor banks and capacitor fields remain.
