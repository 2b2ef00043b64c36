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
     - gates of the input pair. A detector of positive charge joins INP and FBP, and a detector of negative charge, such as a photomultiplier's anode, joins INN and FBN. The balance capacitor joins the other input and its FB pin.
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

Every bench feeds the block from {vdd}, which signoff sets at each corner, sinks the sizing's reference current from VDD into IBIAS, holds VOCM at the sizing's 0.94 V, and loads each output with a load capacitor. The detector is on the INP side and the balance capacitor on the INN side, except in the linearity bench's negative run, where the detector is on INN and the balance capacitor on INP. Except where the table says otherwise, FBP is joined to INP, FBN to INN and TAILG to CMFB. The stimuli are those of the published work (Charge-sensitive amplifier for a 511 keV PET detector, section IV): a step through an injection capacitor into INP, and an APD-like current pulse with a linear rise and an exponential decay. The negative run steps INN through the same capacitor instead. The shaper, the sources and the probes are bench elements, and the block holds none.

`gonsa benches` reads the capacitors, the shaper's peaking time and the stimuli from the keys of the specification in the table below, from the file that --spec names, specs/csa.toml by default. Cf and Rf are part of the block, which the schematic draws from the sizing, so no bench sets them.

.. list-table::
   :header-rows: 1

   * - Key
     - Bench element
   * - detector.cd
     - Cdetector
   * - detector.balance
     - Cbalance
   * - load.cl
     - Cloadp and Cloadn
   * - shaper.peaking
     - the time constant of the noise bench's shaper, whose capacitors are 1 pF
   * - stimulus.step_rise
     - the rise of every step, and the length of the noise bench's current pulse
   * - stimulus.injection
     - Cinjectionp and Cinjectionn, the injection capacitors of the steps
   * - stimulus.apd_charge, stimulus.apd_rise, stimulus.apd_decay
     - Iapd, the APD-like pulse's charge, rise and decay, written as a piecewise-linear current sampled every 1 ns and at the end of the rise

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
     - .noise at the output of an ideal CR-RC shaper on OUTP - OUTN, then .tran of a 7 fC current pulse into INP through the same shaper
     - enc_e, charge_gain_v_per_fc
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
     - .op, then ngspice's show of every transistor's vds, vdsat and id
     - margin_mv, and the count of transistors judged and left out
   * - pulse
     - .tran of a 10 mV step into INP
     - gain_mv_per_fc, charge_fc, rise_ns
   * - linearity
     - .tran of steps from 0.1 to 1 V, 0.1 V apart, positive into INP and then negative into INN
     - qmax_fc, qmax_positive_fc, qmax_negative_fc, gain_positive_mv_per_fc, gain_negative_mv_per_fc
   * - apd
     - .tran of the APD-like pulse
     - peaking_ns
   * - startup
     - .op, then .tran of 40 us while VDD, the bias current and VOCM rise together from zero in 1 us
     - settle_us, and the slowest node by name

Each bench is a [[bench]] of signoff/csa.toml. The openloop, loop, noise, pulse, linearity, apd and startup decks write raw files into their run folder, the headroom deck writes a table, and `gonsa post BENCH` reads them there and prints the figures. The offset, supply and cm decks print their figure themselves. No bench names a device of the csa, so each runs on the extracted netlist as on the schematic. `gonsa benches` also writes three decks that do name the schematic's devices, which `gonsa compare` runs and signoff does not (section Figures of the schematic only).

How the figures are made
------------------------

The open-loop gain is (OUTP - OUTN)/(INP - INN) at 10 Hz. The inductor keeps the DC path from each FB pin to its input, so the bias is the closed loop's, and at 10 Hz it leaves Rf and the detector floating, so the gain is the unloaded one that the sizing predicts. Above the kilohertz range Cf and the detector load the outputs as they do in operation. gbw_hz is where the gain falls through 0 dB.

The loop bench runs four AC analyses. In the differential voltage run the probe voltage sources at INP/FBP and INN/FBN carry +1 and -1, and in the differential current run the probe current sources into INP and INN carry +1 and -1. The common-mode runs do the same with the single probe at CMFB/TAILG. gonsa forms the differential half circuit's voltage and current as half the difference of the two sides and takes the loop gain from Tian's formula, T = Q/(1 - Q) with Q = 2(i1 v2 - v1 i2) + v1 + i2. The phase margin is the least over every 0 dB crossing, and a loop gain that never crosses fails.

The noise bench integrates the output noise of the shaper from 1 kHz to 10 GHz, and ngspice integrates each device's share too. The charge gain is the largest excursion of the shaper's output for a current pulse of 7 fC, and the ENC is the rms noise over the charge gain in electrons. The charge enters as a current so that both inputs keep only their detector and balance capacitors during .noise (review of the benches, V1). The kit's res_xhigh_po body is a behavioural source in ngspice-45 and gives no thermal noise, so the bench first measures each Rf with a 100 nA test current and then puts the thermal noise of a resistor of that value into FBP and FBN. The resistor sits between the pin and a voltage copy of the pin, so it carries no signal and loads nothing. The device shares sum to the total within 1% on any netlist, or `gonsa post noise` fails. The shares themselves, and the check that the copy does not count Rf's noise twice, need the schematic's names.

The offset is v(INP) - v(INN) in the closed loop, which Rf holds at unity gain at DC. The headroom bench solves the closed loop's operating point and writes ngspice's show of vds, vdsat and id for every transistor to headroom.txt. The command lists the transistors without the deck naming one, so it reads an extracted netlist, whose devices are renumbered and split into fingers, as it reads the schematic. margin_mv is the least |VDS| - |Vdsat| over the transistors that carry at least 1 nA. Those that carry less, such as a layout's dummies, are left out, and `gonsa post headroom` prints how many it judged and how many it left out, without an equals sign. A line of the table that it cannot read, a value that is not finite, or a table with no transistor that conducts fails the post. The figure names no device, and the margins deck gives each device's margin by name (section Figures of the schematic only).

The pulse and linearity benches book the charge that enters the input, since the input moves and about 2.6% less charge enters than the injection capacitance times the step (review of the benches, V5). A zero-volt source in series with the injection capacitor carries the injection current, and `gonsa post` integrates it by the trapezoidal rule up to the peak of OUTP - OUTN, since after the peak the input relaxes through Rf and draws a little more charge that the peak does not hold. A run whose charge does not have the sign of its step fails. The pulse gain is the peak of OUTP - OUTN over that charge, and the rise time runs from 10% to 90% of that peak.

The linearity bench runs every step twice. The positive run steps INP up, and the negative run steps INN down, and a run sets the injection capacitor of the input that it does not step to zero, so that the negative run mirrors the positive one. Negative charge at INN moves OUTP - OUTN the same way as positive charge at INP (Design review, section Cases of the second review, case 2). For each sign the bench fits least-squares lines through the origin to the peaks against the booked charges. qmax_positive_fc and qmax_negative_fc are the largest charge Q such that the line fitted to every step up to Q holds each of those steps within 1% of itself, and each gain is the slope of that line. A line fitted to every step would be dragged by the compressed steps beyond the linear range. qmax_fc, which the max_charge row reads, is the smaller of the two. Since every step up to Q must lie within 1% of the line, the smallest step is 0.1 V, as the 6 mV peak of a smaller step is read only to about 1% through the simulator's tolerances. Each run ends 40 ns after its step starts, since the output peaks 12 to 17 ns after the step at every corner on the schematic and a run's time grows with its length, and `gonsa post` fails a run whose output still rises at its last point.

The APD peaking time runs from the start of the pulse to the peak of OUTP - OUTN. The run ends 200 ns after the start, and `gonsa post` fails a run whose output still rises at its end.

The start-up bench probes the nodes that the sizing names as outputs and bias lines: the followers' gates and sources (VOP1, VON1, OUTP and OUTN), the tail's gate (CMFB), the cascodes' gates (VCN and VCP) and both ends of every resistor whose role is a bias filter, which gives IBIAS, VBP, VBNS and each filtered line. The inputs are not probed, since the outputs follow the input common mode through the loop. The same deck's .op at the same corner and supply gives each node's operating point. settle_us is the time after which every probed node stays within 1% of its operating point, interpolated between the last sample outside that band and the next. ngspice writes a sample at least every 20 ns, which is 0.1% of the row's limit. `gonsa post startup` prints the node that settles last as "slowest: NODE", without an equals sign, so that signoff does not judge it as a figure. A node that ends the run outside its band, a transient that stops before its end, or a missing vector fails the post, so a start-up that has not settled gives no figure.

Figures of the schematic only
-----------------------------

Once the csa has a layout, signoff runs every bench on Magic's flat extracted netlist. Extraction renumbers the devices, so a vector such as @m.xdut.xm6_1.msky130_fd_pr__nfet_01v8[vds] no longer exists, and a noise share named by its instance loses its device (review of the benches, V3). A net keeps its name where the layout labels it in the top cell, so the benches probe inner nets as v(xdut.NET), and the csa's layout must label every net that a bench probes. The figures that need a device's name come from decks that only `gonsa compare` runs, on the netlist of gonsa's schematic, at the five corners in CI. With --crossings it runs the margins deck and the noise bench at the crossings too. A failed run, a missing figure or one that is not finite fails `gonsa compare`.

.. list-table::
   :header-rows: 1

   * - Deck
     - Analysis
     - Figures
   * - operating
     - .op
     - each device's gm and each node's voltage, which `gonsa compare` holds to the prediction
   * - margins
     - .op
     - margin_DEVICE_mv, margin_mv with the device that has it, and ratio
   * - cascodes
     - .tran of the linearity bench's largest step, positive into INP and then negative into INN
     - least_cascode_ua
   * - noise
     - the noise bench
     - share_DEVICE_e

A device's margin is |VDS| - |Vdsat| of its first unit, and margin_mv is the least over the devices. The units of a device share their nets in the schematic, so the headroom bench reads the same margin_mv there. The ratio is Ids25/Ids5, with the units of each device counted from the schematic that gonsa draws (V4). least_cascode_ua is the least current of M6 or M7, all units together, over both runs. In the linearity runs of the `signoff run` that gave the results below, the cascodes' least current fell with every step and came at the largest negative step at all five corners, so the largest step of each sign gives the figure of every step. A transient keeps a device's current only when the netlist asks for it, so the deck writes a .save line (B5).

Each noise share groups a device's units. The copies of Rf are named rnoisep and rnoisen. `gonsa compare` fails when Rf's own share exceeds a tenth of its copy's in power, since the copy would then count Rf's noise twice. It also fails when the run holds no share of RF1 or RF2, as on a netlist whose devices are not named as in the schematic, since the check could not be made. No run makes this check on an extracted netlist.

`gonsa compare` prints at each corner the least margin with its device and the ratio, the least cascode current and the five largest noise shares. tests/test_extracted_names.py writes every deck that signoff/csa.toml names and holds that none names a device of the csa and that each probes only nets of the csa's subcircuit. It runs the headroom bench at tt on a copy of the schematic whose instances are all renumbered, holds its margin_mv to the margins deck's on the schematic, and holds that the margins deck stops on that copy. At tt both decks read 119.5 mV, at M4. At each of the five corners `gonsa compare` read the same least cascode current from the cascodes deck as that run of signoff read from the linearity bench, to four digits, the least 73.55 uA at sf.

Running
-------

`make benches` writes the schematic and the decks. `make signoff` runs every bench at every corner of signoff/csa.limits.toml, and the offset and cm_error_mismatch rows over 30 mismatch samples at tt. `signoff sim signoff/csa.toml BENCH --corner CORNER` runs one bench while working, with the project's virtual environment first on PATH, since the post-processing calls python.

`make compare` runs `gonsa compare`, which runs the operating-point, openloop, loop and noise decks with ngspice at the five corners, with the margins and cascodes decks, and holds the sizing's prediction to them: gm within 5%, gain within 2 dB, node voltages within 20 mV, ENC within 10%, both phase margins within 5 degrees, the cm error within 10 mV and the common-mode loop gain at 100 Hz within 3 dB. It prints the gain, the phase margins, the ENC and the two common-mode figures at every corner, every gm and node voltage that misses, and the figures of the schematic only. A miss must be listed in signoff/pending as gonsa:compare:KIND, or the command fails. `make crossings` runs the margins deck and the cm, loop, noise and startup benches at the crossings outside CI.

Results on the schematic
------------------------

The table gives each row's worst figure over the five corners from `signoff run signoff/csa.toml` on the commit that filtered the bias lines, with the csa held to its schematic because it has no layout yet. The offset and the common-mode error over mismatch are abs(mean) + 3 sigma over 30 samples at tt.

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
     - 63.1 deg
     - ff_cold
     - met
   * - enc
     - at most 1500 e
     - 1285 e
     - ss_hot
     - met
   * - offset
     - within 5 mV
     - 2.05 mV
     - tt
     - met
   * - supply_current
     - at most 3 mA
     - 2.76 mA
     - ss_hot
     - met
   * - cm_error
     - within 30 mV
     - -7.5 mV
     - ss_hot
     - met
   * - cm_error_mismatch
     - within 30 mV
     - 25.1 mV
     - tt
     - met
   * - startup
     - at most 20 us
     - 16.8 us
     - ss_hot
     - met
   * - max_charge (stretch)
     - at least 700 fC
     - 538 fC
     - fs
     - missed at every corner
   * - apd_peaking (stretch)
     - at most 103 ns
     - 107 ns
     - ss_hot
     - missed at ss_hot

Every binding row is met on the schematic. The cm bench at tt reads +7.3 mV at 1.71 V and -4.8 mV at 1.89 V (`signoff sim signoff/csa.toml cm --corner tt --schematic --samples 0 --at vdd=1.71,1.89`). 

Results after extraction
------------------------

With the csa's layout in signoff/csa.toml, signoff runs every bench on Magic's extraction of it with capacitance only (The csa layout, section Extraction). The table gives each row's worst figure over the five corners from `signoff run signoff/csa.toml` in .ci/run on a clean clone of commit d1ccf89, beside the worst figure on the schematic from the section above. The offset and the common-mode error over mismatch are abs(mean) + 3 sigma over 30 samples at tt. The stretch rows' worst corner is the one after extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Worst after extraction
     - Where
     - Status
   * - gain
     - at least 60 dB
     - 65.1 dB
     - 65.1 dB
     - ss_hot
     - met
   * - phase_margin
     - at least 55 deg
     - 75.7 deg
     - 69.3 deg
     - sf
     - met
   * - cm_phase_margin
     - at least 55 deg
     - 63.1 deg
     - 67.8 deg
     - ff_cold
     - met
   * - enc
     - at most 1500 e
     - 1285 e
     - 1342 e
     - ss_hot
     - met
   * - offset
     - within 5 mV
     - 2.05 mV
     - 2.57 mV
     - tt
     - met
   * - supply_current
     - at most 3 mA
     - 2.76 mA
     - 2.76 mA
     - ss_hot
     - met
   * - cm_error
     - within 30 mV
     - -7.5 mV
     - +7.9 mV
     - ff_cold
     - met
   * - cm_error_mismatch
     - within 30 mV
     - 25.1 mV
     - 24.8 mV
     - tt
     - met
   * - startup
     - at most 20 us
     - 16.8 us
     - 17.1 us
     - ss_hot
     - met
   * - max_charge (stretch)
     - at least 700 fC
     - 538 fC
     - 608 fC
     - fs
     - missed at every corner
   * - area (stretch)
     - at most 0.1 mm2
     - 
     - 0.175 mm2
     - 
     - missed
   * - apd_peaking (stretch)
     - at most 103 ns
     - 107 ns
     - 110 ns
     - ss_hot
     - missed at ss_hot

Every binding row is met after extraction. The extracted netlist holds each finger and each dummy as a device of its own, so its mismatch draws are not the schematic's, and a run on the first draft of the layout read 31.3 mV for cm_error_mismatch. The row has no margin over 30 samples, which gonsa:csa:cm_mismatch in signoff/pending holds. The "c" extraction leaves out every IR drop, and `make ir_drop` reads a cm error of +94.7 mV at tt on the rc netlist (gonsa:csa:ir_drop). All five faults were caught in the same run: off_centroid and off_centroid_sinks by the layout check, cmfb_ratio at -10.5 deg of cm phase margin at ff_cold, narrow_m1 at -16.4 mV of offset and slow_filter at 37.2 us of start-up at sf.

The ENC at each corner, with its largest shares after the input pair, is given below from the same run, which still printed the shares, and at the other resistor and capacitor corners of ss, 85 C from `make crossings`. The shares are now figures of the schematic only. The shares are grouped as the sizing groups them, each the root sum of squares of its devices' shares. The bias chain is MB1 to MB9 with their resistors and the filter resistors, and the common mode is the tail mirror, the replica and the CMFB.

.. list-table::
   :header-rows: 1

   * - Corner
     - ENC (e)
     - Sinks with R3, R4 (e)
     - Loads (e)
     - Followers (e)
     - Common mode (e)
     - Bias chain (e)
   * - tt
     - 1104
     - 579
     - 410
     - 291
     - 180
     - 85
   * - ss_hot
     - 1285
     - 635
     - 469
     - 378
     - 249
     - 103
   * - ff_cold
     - 973
     - 539
     - 364
     - 225
     - 132
     - 74
   * - sf
     - 1073
     - 560
     - 391
     - 287
     - 171
     - 81
   * - fs
     - 1146
     - 600
     - 433
     - 297
     - 192
     - 90
   * - ss, 85 C, res high, cap low
     - 1243
     - 627
     - 463
     - 301
     - 205
     - 91
   * - ss, 85 C, res low, cap high
     - 1333
     - 710
     - 463
     - 383
     - 185
     - 135
   * - ss, 85 C, res low, cap low
     - 1296
     - 703
     - 458
     - 306
     - 152
     - 119

On the commit that revised the common-mode loop, before the filters, the bias chain gave 412 e at tt and 559 e at ss_hot, and the ENC read 1173 e and 1393 e. What remains of the bias chain is the filter resistors' own noise, the largest RFT with 49 e at tt, and the noise that reaches the cascodes' gates through VCN and VCP, which are not filtered (The csa sizing, section The circuit), the largest MB6 with 31 e at tt and 63 e at ss, 85 C with resistors low and capacitors high.

Agreement with the prediction
-----------------------------

`gonsa compare` on the same commit gave the figures below, with one miss over the five corners. The ENC agrees within 5%, the cm error within 1.0 mV, the common-mode loop gain at 100 Hz within 0.5 dB and the common-mode margin within 5 degrees, and 79 or 80 of the 80 gm and node figures agree at each corner.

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
     - 75.1, 76.3
     - 62.7, 66.4
     - 0.8, 1.0
     - 20.3, 20.0
     - 1064, 1104
   * - ss_hot
     - 64.9, 65.1
     - 74.9, 76.1
     - 66.4, 70.2
     - -8.5, -7.5
     - 19.7, 19.5
     - 1243, 1285
   * - ff_cold
     - 68.8, 67.9
     - 75.3, 76.4
     - 60.0, 63.1
     - 7.4, 7.4
     - 21.0, 20.5
     - 937, 973
   * - sf
     - 68.9, 68.2
     - 74.0, 75.7
     - 61.9, 65.3
     - 7.1, 7.2
     - 18.5, 18.3
     - 1039, 1073
   * - fs
     - 66.2, 65.6
     - 76.2, 77.0
     - 64.4, 68.5
     - -5.6, -5.3
     - 21.5, 21.1
     - 1099, 1146

VCN at ff_cold misses by 20.3 mV (B7), and gonsa:compare:node in signoff/pending holds it. The tolerances stay as the plan states them.

Faults
------

Two faults of the plan (the gonsa architecture, section Verification) and one of the filtered bias lines are patches under tests/faults that draw the schematic wrong in a copy, and signoff runs the row named to catch each. On the commit that filtered the bias lines all three were caught on the schematic.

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
     - -7.3 to -2.5 deg at the five corners
   * - slow_filter: RFT is drawn four times as long, so that five of its time constants exceed 20 us
     - startup
     - 29.3 to 36.5 us at the five corners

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
     - Start-up (us)
   * - ss, -20 C, 1.71 V
     - 61.9, MLP
     - 0.487
     - +10.1
     - 75.4, 67.5
     - 951
     - 16.5
   * - ff, 85 C, 1.71 V
     - 117.5, M4
     - 0.487
     - +3.5
     - 77.5, 65.7
     - 1327
     - 13.6
   * - ss, 85 C, res high, cap low
     - 120, M4
     - 0.486
     - -7.5
     - 76.4, 67.1
     - 1243
     - 16.6
   * - ss, 85 C, res low, cap high
     - 47.6, M3
     - 0.486
     - -1.1
     - 73.5, 66.2
     - 1333
     - 11.1
   * - ss, 85 C, res low, cap low
     - 47.6, M3
     - 0.486
     - -1.1
     - 73.9, 63.0
     - 1296
     - 11.8
   * - ff, -20 C, res high, cap high
     - 133, MB8
     - 0.488
     - +3.5
     - 77.6, 72.3
     - 968
     - 18.0

At ss, -20 C, 1.71 V the csa works: every device keeps at least 61.9 mV above saturation, the charge gain is 0.3109 mV/fC against 0.3116 mV/fC at tt, both margins hold, and the csa settles in 16.5 us. At ss, 85 C with resistors low the sinks keep 47.6 mV, 2.4 mV short of the headroom margin of the sizing, which predicted 61.6 mV there. gonsa:crossings in signoff/pending holds it.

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
     - The noise bench measures each Rf at its corner and puts a noise-only copy of it at FBP and FBN. The bias-filter resistors inside the block are res_high_po_0p35, whose body carries thermal noise, so the bench counts them (Design review, section Review of the filtered bias lines, F3).
   * - B3
     - The ENC through OUTP - OUTN is 1325 e at tt, 1577 e at ss_hot and 1537 e at sf, against the row's 1500 e and the prediction's 1050 e, 1217 e and 1025 e. The largest shares after the pair come from MB1 and MB2 (508 e and 373 e at tt), whose noise reaches both outputs alike. The NMOS and PMOS followers pass that common mode with unequal gains, so part of it appears in OUTP - OUTN. studies/enc_followers/run.py runs the noise bench with the shaper on VOP1 - VON1 instead and reads 1061 e at tt and 1034 e at sf, within 1% of the prediction at tt, with MB1 no longer among the four largest shares. The sizing predicts the bias chain's noise only on the followers' own bias lines.
     - Every mirror whose noise reaches the outputs now takes its gate line through a filter (The csa sizing, section The circuit), and the sizing counts the bias chain and the common mode through both followers. The results below give the ENC and its agreement with the prediction.
   * - B4
     - The loop bench reads the common-mode margin 6.6 to 20.9 degrees above the prediction, with the crossover at 23.0 MHz at tt against the predicted 43.7 MHz. tests/test_loop_csa.py cuts both loops of the csa in copies of the benches at tt, with the input driven through 1 F, its DC taken through 1 GH from the other side of the cut, and the other side loaded by the gate that it drove. The cuts give 75.7 degrees at 77.3 MHz for the differential loop and 85.8 degrees at 23.0 MHz for the common-mode loop, against 76.0 degrees at 76.2 MHz and 85.7 degrees at 23.0 MHz through the probes. The probes are right, and the sizing's common-mode half circuit puts about twice the loop gain near the crossover. It holds the shared bias lines (VBNS, VCN, VCP, VBP and IBIAS) at AC ground, while in common mode they move through the gates of the large devices on them: with the five lines tied to their rails by 1 F, the cut reads 69.9 degrees at 48.0 MHz against the predicted 69.4 degrees at 43.7 MHz (review of the benches, V2). The common-mode loop gain is only 1.56 at 100 Hz.
     - The sizing's common-mode half circuit now carries the five bias lines (The csa sizing, section How the figures are predicted), and the predicted margin agrees with the loop bench within 5 degrees at every corner.
   * - B5
     - A transient keeps a device's current, such as @m...[id] of M6, only when the netlist asks for it with .save. A save command in the control block gave the operating-point value at the first point and zero after it.
     - The cascodes deck writes a .save line (section Figures of the schematic only).
   * - B6
     - With the bias lines in the common-mode half circuit, the predicted common-mode margin is no longer monotonic in the CMFB degeneration. It peaks near 3 kOhm. Above it the lines carry a loop of their own, through the gate-drain capacitance of the large devices on them and the CMFB tails into the CMFB node, with a loop gain of 1.7 at 10 MHz at 200 kOhm.
     - The search for RC1 and RC2 takes the peak on a grid and the least resistor below it that keeps the target (The csa sizing, section How the sizing chooses).
   * - B7
     - ngspice with the kit's resistor corners reads res_high_po_0p35 of 9.085 um at 11358 Ohm at ss, 85 C with resistors high and 8659 Ohm at ff, -20 C with resistors low, where gonsa's passive values give 11732 Ohm and 8374 Ohm, 3.2% and 3.4% further from nominal. res_high_po_5p73 agrees within 0.2%. The run was a sink mirror of the first schematic alone, outside the tests.
     - RB5 is now of the sinks' own kind, so the sink mirror no longer depends on it. RB7 and RB9 still are res_high_po_0p35, which moves VCN 20.3 mV from the prediction at ff_cold. gonsa:compare:node in signoff/pending holds it.
