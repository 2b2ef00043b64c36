The csa schematic and benches
=============================

`gonsa schematic --cell csa` writes the xschem schematic and symbol of the charge-sensitive amplifier from build/csa/sizing.json (The csa sizing), and xschem in batch netlists it to build/schematic/csa.spice. That netlist is the schematic that signoff compares with the layout and that the benches simulate while the csa has no layout. `gonsa benches` then writes every bench of the plan (the gonsa architecture, section Benches) as an xschem schematic that instantiates the block's symbol, and netlists each to a deck under build/benches. `make benches` runs both, and .ci/run runs them from source before `signoff run`.

The schematic
-------------

Every transistor of the sizing is drawn as its number of units, each one instance of the kit's symbol with two fingers of 5 um and no multiplier. Unit k of device M1 is the instance M1_k. Resistors and capacitors are one instance each of res_high_po_5p73, res_high_po_0p35, res_xhigh_po_0p35 and cap_mim_m3_1, with the MIM capacitor's top plate on its first pin and every resistor body on VSS. The sizing calls the reference diode's node VBN, and in the block that node is the IBIAS port. After netlisting, gonsa reads the netlist back and stops unless every unit appears once, on the sizing's nets, with its model, length, width and fingers, and with no multiplier other than 1.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - gates of the input pair
   * - FBP, FBN
     - inout
     - detector ends of the feedback networks
   * - OUTP, OUTN
     - output
     - source-follower outputs
   * - CMFB
     - output
     - gate and drain of M25
   * - TAILG
     - input
     - gate of M5
   * - VOCM
     - input
     - output common-mode reference
   * - IBIAS
     - input
     - 20 uA reference, sunk by the diode MB1
   * - VDD, VSS
     - supply
     - 1.8 V and ground

VOP1, VON1 and TAIL are labelled, so a bench reads them as v(xdut.vop1), v(xdut.von1) and v(xdut.tail).

The benches
-----------

Every bench feeds the block from {vdd}, which signoff sets at each corner, sinks 20 uA from VDD into IBIAS, holds VOCM at the sizing's 0.94 V, and loads each output with 1 pF. The detector is 10 pF on the INP side and the balance capacitor 10 pF on the INN side. Except where the table says otherwise, FBP is joined to INP, FBN to INN and TAILG to CMFB. The stimuli are those of the published work (Charge-sensitive amplifier for a 511 keV PET detector, section IV): a step of 5 ns rise through 0.7 pF into INP, and an APD-like current pulse of 5 ns rise and 40 ns decay. The shaper, the sources and the probes are bench elements, and the block holds none.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - openloop
     - .ac from 1 Hz to 10 GHz, each input driven through 1 F and joined to its FB pin by 1 GH
     - gain_db at 10 Hz, gbw_hz
   * - loop
     - .ac with Tian's probes at INP/FBP and INN/FBN driven in opposite senses, then at CMFB/TAILG
     - pm_deg, fc_hz, pm_cm_deg, fc_cm_hz
   * - noise
     - .noise at the output of an ideal CR-RC shaper of 25 ns on OUTP - OUTN, then .tran of a 7 fC current pulse of 5 ns into INP through the same shaper
     - enc_e, charge_gain_v_per_fc, share_DEVICE_e
   * - offset
     - .op, one mismatch sample a run
     - vos_mv
   * - supply
     - .op
     - idd_ma
   * - cm
     - .op
     - error_mv
   * - headroom
     - .op
     - margin_mv, margin_DEVICE_mv, ratio
   * - pulse
     - .tran of a 7 fC step
     - gain_mv_per_fc, rise_ns
   * - linearity
     - .tran of steps from 0.1 to 1 V, 0.1 V apart, through 0.7 pF
     - qmax_fc, gain_mv_per_fc, least_cascode_ua
   * - apd
     - .tran of a 100 fC APD-like pulse
     - peaking_ns

Each bench is a [[bench]] of signoff/csa.toml. The openloop, loop, noise, headroom, pulse, linearity and apd decks write raw files into their run folder, and `gonsa post BENCH` reads them there and prints the figures. The offset, supply and cm decks print their figure themselves.

How the figures are made
------------------------

The open-loop gain is (OUTP - OUTN)/(INP - INN) at 10 Hz. The inductor keeps the DC path from each FB pin to its input, so the bias is the closed loop's, and at 10 Hz it leaves Rf and the detector floating, so the gain is the unloaded one that the sizing predicts. Above the kilohertz range Cf and the detector load the outputs as they do in operation. gbw_hz is where the gain falls through 0 dB.

The loop bench runs four AC analyses. In the differential voltage run the probe voltage sources at INP/FBP and INN/FBN carry +1 and -1, and in the differential current run the probe current sources into INP and INN carry +1 and -1. The common-mode runs do the same with the single probe at CMFB/TAILG. gonsa forms the differential half circuit's voltage and current as half the difference of the two sides and takes the loop gain from Tian's formula, T = Q/(1 - Q) with Q = 2(i1 v2 - v1 i2) + v1 + i2. The phase margin is the least over every 0 dB crossing, and a loop gain that never crosses fails.

The noise bench integrates the output noise of the shaper from 1 kHz to 10 GHz, and ngspice integrates each device's share too. The charge gain is the largest excursion of the shaper's output for a current pulse of 7 fC, and the ENC is the rms noise over the charge gain in electrons. The charge enters as a current so that both inputs keep their 10 pF during .noise (review of the benches, V1). Each share groups a device's units. The kit's res_xhigh_po body is a behavioural source in ngspice-45 and gives no thermal noise, so the bench first measures each Rf with a 100 nA test current and then puts the thermal noise of a resistor of that value into FBP and FBN. The resistor sits between the pin and a voltage copy of the pin, so it carries no signal and loads nothing. Its share is printed as rnoisep and rnoisen. Should the netlist's own Rf share ever exceed a tenth of the copy's in power, `gonsa post noise` fails, since the copy would then count the noise twice.

The offset is v(INP) - v(INN) in the closed loop, which Rf holds at unity gain at DC. The headroom margin is |VDS| - |Vdsat| of one unit of each device, and margin_mv is the least of them. The ratio is Ids25/Ids5. The pulse gain is the peak of OUTP - OUTN over the step's charge, and the rise time runs from 10% to 90% of that peak. The linearity bench draws a line through the peak of the 0.1 V step and reports the largest charge up to which every peak lies within 1% of that line. The 6 mV peak of a smaller step is read only to about 1% through the simulator's tolerances. The pulse and linearity benches book 0.7 pF times the step as the charge, as the published work does, although about 2.6% less enters INP (V5). The APD peaking time runs from the start of the pulse to the peak of OUTP - OUTN.

Running
-------

`make benches` writes the schematic and the decks. `make signoff` runs every bench at every corner of signoff/csa.limits.toml, and the offset and cm_error_mismatch rows over 30 mismatch samples at tt. `signoff sim signoff/csa.toml BENCH --corner CORNER` runs one bench while working, with the project's virtual environment first on PATH, since the post-processing calls python.

`make compare` runs `gonsa compare`, which runs the operating-point, openloop, loop and noise decks with ngspice at the five corners and holds the sizing's prediction to them: gm within 5%, gain within 2 dB, node voltages within 20 mV, ENC within 10%, both phase margins within 5 degrees, the cm error within 10 mV and the common-mode loop gain at 100 Hz within 3 dB. It prints the gain, the margins, the ENC and the two common-mode figures at every corner, and every gm and node voltage that misses. A miss must be listed in signoff/pending as gonsa:compare:KIND, or the command fails. `make crossings` runs the headroom, cm, loop and noise benches at the crossings outside CI.

Results on the schematic
------------------------

The table gives each row's worst figure over the five corners from `signoff run signoff/csa.toml` on the commit that revised the common-mode loop, with the csa held to its schematic because it has no layout yet. The offset and the common-mode error over mismatch are abs(mean) + 3 sigma over 30 samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - gain
     - at least 60 dB
     - 65.1 dB
     - ss_hot
     - met
   * - phase_margin
     - at least 55 deg
     - 75.7 deg
     - sf
     - met
   * - cm_phase_margin
     - at least 55 deg
     - 63.4 deg
     - ff_cold
     - met
   * - enc
     - at most 1500 e
     - 1393 e
     - ss_hot
     - met
   * - offset
     - within 5 mV
     - 2.11 mV
     - tt
     - met
   * - supply_current
     - at most 3 mA
     - 2.64 mA
     - ss_hot
     - met
   * - cm_error
     - within 30 mV
     - -7.5 mV
     - ss_hot
     - met
   * - cm_error_mismatch
     - within 30 mV
     - 26.9 mV
     - tt
     - met
   * - max_charge (stretch)
     - at least 700 fC
     - 280 fC
     - fs
     - missed at tt, ss_hot and fs
   * - apd_peaking (stretch)
     - at most 103 ns
     - 107 ns
     - ss_hot
     - missed at ss_hot

Every binding row is met on the schematic. The cm bench at tt reads +6.6 mV at 1.71 V and -4.2 mV at 1.89 V (`signoff sim signoff/csa.toml cm --corner tt --schematic --at vdd=1.71,1.89`). Every row stays listed in signoff/pending until the csa has a layout.

Agreement with the prediction
-----------------------------

`gonsa compare` on the same commit gave the figures below, with 6 misses over the five corners. The cm error agrees within 0.9 mV, the common-mode loop gain at 100 Hz within 0.5 dB and the common-mode margin within 5 degrees, and 76 or 77 of the 77 gm and node figures agree at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, predicted and ngspice (dB)
     - Phase margin (deg)
     - Common-mode phase margin (deg)
     - cm error (mV)
     - cm loop gain at 100 Hz (dB)
     - ENC (e)
   * - tt
     - 67.6, 67.0
     - 75.1, 76.4
     - 61.5, 65.7
     - 0.8, 1.0
     - 21.4, 21.1
     - 1043, 1173
   * - ss_hot
     - 64.9, 65.1
     - 74.9, 76.1
     - 63.0, 68.0
     - -8.4, -7.5
     - 20.7, 20.6
     - 1210, 1393
   * - ff_cold
     - 68.8, 67.9
     - 75.3, 76.5
     - 60.6, 63.4
     - 7.3, 7.3
     - 22.0, 21.6
     - 923, 1017
   * - sf
     - 68.9, 68.2
     - 74.1, 75.7
     - 61.3, 65.0
     - 6.4, 6.5
     - 19.6, 19.4
     - 1019, 1138
   * - fs
     - 66.2, 65.7
     - 76.2, 77.1
     - 61.9, 66.6
     - -5.0, -4.7
     - 22.5, 22.2
     - 1076, 1218

The ENC misses by 10 to 15% at every corner (B3), and VCN at ff_cold by 20.3 mV (B7). Each kind of miss is listed in signoff/pending as gonsa:compare:KIND, and the tolerances stay as the plan states them.

Faults
------

Two faults of the plan (the gonsa architecture, section Verification) are patches under tests/faults that draw the schematic wrong in a copy, and signoff runs the row named to catch each. On the commit that revised the common-mode loop both were caught on the schematic.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Figure in the copy
   * - narrow_m1: M1 has a fifth fewer units than M2
     - offset
     - -16.1 mV of abs(mean) + 3 sigma at tt
   * - cmfb_ratio: M25 and the four CMFB tails get a fifth of their units
     - cm_phase_margin
     - -3.9 to 0.4 deg at the five corners

Crossings
---------

`make crossings` ran on the same commit, outside CI. The crossings are those of the sizing's cases.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least margin (mV), device
     - Ids25/Ids5
     - cm error (mV)
     - Phase margins (deg)
     - ENC (e)
   * - ss, -20 C, 1.71 V
     - 62.5, MLP
     - 0.487
     - +9.5
     - 75.5, 66.0
     - 1011
   * - ff, 85 C, 1.71 V
     - 117, M4
     - 0.487
     - +2.6
     - 77.5, 65.6
     - 1382
   * - ss, 85 C, res high, cap low
     - 120, M3
     - 0.486
     - -7.5
     - 76.5, 65.5
     - 1315
   * - ss, 85 C, res low, cap high
     - 47.6, M3
     - 0.486
     - -1.0
     - 73.5, 68.1
     - 1402
   * - ss, 85 C, res low, cap low
     - 47.6, M3
     - 0.486
     - -1.0
     - 74.0, 65.4
     - 1342
   * - ff, -20 C, res high, cap high
     - 133, MB8
     - 0.488
     - +3.4
     - 77.6, 69.4
     - 1072

At ss, -20 C, 1.71 V the csa works: every device keeps at least 62.5 mV above saturation, the charge gain is 0.3098 mV/fC against 0.3111 mV/fC at tt, and both margins hold. At ss, 85 C with resistors low the sinks keep 47.6 mV, 2.4 mV short of the headroom margin of the sizing, which predicted 61.6 mV there. gonsa:crossings in signoff/pending holds it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Finding
     - What became of it
   * - B1
     - The plan opens the loop for the openloop bench with an inductor in series with Rf. Cf then still closes the loop above a few hundred kilohertz with a feedback factor near 0.08, so only the gain below that frequency would be open-loop, and gbw_hz would be a closed-loop figure.
     - The bench opens the loop at INP/FBP and INN/FBN instead, with the inductor between each FB pin and its input and the input driven through 1 F. Rf and Cf load the outputs through the detector as in operation.
   * - B2
     - The kit's res_xhigh_po body is a behavioural source in ngspice-45, whose value depends on v(r0, r1), and it gives no thermal noise. Only its heads do. A .noise run of the csa leaves out most of the noise of Rf, about 300 e.
     - The noise bench measures each Rf at its corner and puts a noise-only copy of it at FBP and FBN. The bias-filter resistors RFN and RFP, inside the block, stay without body noise, and the sizing gives them 17 e at tt.
   * - B3
     - The ENC through OUTP - OUTN is 1325 e at tt, 1577 e at ss_hot and 1537 e at sf, against the row's 1500 e and the prediction's 1050 e, 1217 e and 1025 e. The largest shares after the pair come from MB1 and MB2 (508 e and 373 e at tt), whose noise reaches both outputs alike. The NMOS and PMOS followers pass that common mode with unequal gains, so part of it appears in OUTP - OUTN. studies/enc_followers/run.py runs the noise bench with the shaper on VOP1 - VON1 instead and reads 1061 e at tt and 1034 e at sf, within 1% of the prediction at tt, with MB1 no longer among the four largest shares. The sizing predicts the bias chain's noise only on the followers' own bias lines.
     - The revised common-mode loop crosses at 38 to 62 MHz instead of 20 to 28 MHz, and holds more of that common mode in the shaper's band, so the ENC is 1393 e at ss_hot and meets the row at every corner. It still reads 10 to 15% above the prediction. Filtered bias lines or followers of equal gain belong to the next issue of the csa. gonsa:compare:enc in signoff/pending holds the miss.
   * - B4
     - The loop bench reads the common-mode margin 6.6 to 20.9 degrees above the prediction, with the crossover at 23.0 MHz at tt against the predicted 43.7 MHz. tests/test_loop_csa.py cuts both loops of the csa in copies of the benches at tt, with the input driven through 1 F, its DC taken through 1 GH from the other side of the cut, and the other side loaded by the gate that it drove. The cuts give 75.7 degrees at 77.3 MHz for the differential loop and 85.8 degrees at 23.0 MHz for the common-mode loop, against 76.0 degrees at 76.2 MHz and 85.7 degrees at 23.0 MHz through the probes. The probes are right, and the sizing's common-mode half circuit puts about twice the loop gain near the crossover. It holds the shared bias lines (VBNS, VCN, VCP, VBP and IBIAS) at AC ground, while in common mode they move through the gates of the large devices on them: with the five lines tied to their rails by 1 F, the cut reads 69.9 degrees at 48.0 MHz against the predicted 69.4 degrees at 43.7 MHz (review of the benches, V2). The common-mode loop gain is only 1.56 at 100 Hz.
     - The sizing's common-mode half circuit now carries the five bias lines (The csa sizing, section How the figures are predicted), and the predicted margin agrees with the loop bench within 5 degrees at every corner.
   * - B5
     - A transient keeps a device's current, such as @m...[id] of M6, only when the netlist asks for it with .save. A save command in the control block gave the operating-point value at the first point and zero after it.
     - The linearity bench writes a .save line.
   * - B6
     - With the bias lines in the common-mode half circuit, the predicted common-mode margin is no longer monotonic in the CMFB degeneration. It peaks near 3 kOhm. Above it the lines carry a loop of their own, through the gate-drain capacitance of the large devices on them and the CMFB tails into the CMFB node, with a loop gain of 1.7 at 10 MHz at 200 kOhm.
     - The search for RC1 and RC2 takes the peak on a grid and the least resistor below it that keeps the target (The csa sizing, section How the sizing chooses).
   * - B7
     - ngspice with the kit's resistor corners reads res_high_po_0p35 of 9.085 um at 11358 Ohm at ss, 85 C with resistors high and 8659 Ohm at ff, -20 C with resistors low, where gonsa's passive values give 11732 Ohm and 8374 Ohm, 3.2% and 3.4% further from nominal. res_high_po_5p73 agrees within 0.2%. The run was a sink mirror of the first schematic alone, outside the tests.
     - RB5 is now of the sinks' own kind, so the sink mirror no longer depends on it. RB7 and RB9 still are res_high_po_0p35, which moves VCN 20.3 mV from the prediction at ff_cold. gonsa:compare:node in signoff/pending holds it.
