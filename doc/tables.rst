gm/ID tables
============

The sizing of gonsa reads every small-signal figure of a device from tables that ngspice computes from the kit's own models. `gonsa tables` builds one table for each of four devices at each corner of the specification and at the two crossings, and `gonsa lookup` and the Python functions of gonsa.tables.lookup read them by interpolation.

Devices and corners
-------------------

Each table holds one unit of two fingers of 5 um, drawn as the input pair draws it, with the source strip in the middle and a drain strip at each end. The instance parameters are w = 10, nf = 2, ad = 2.9, as = 1.45, pd = 21.16 and ps = 10.58, in um and um2. A device of width W is made of W / 10 such units in parallel, so the tables give the current and the capacitances of one unit, and the lookup gives the current density over the unit's width.

.. list-table::
   :header-rows: 1

   * - Device
     - Lengths (um)
   * - sky130_fd_pr__nfet_01v8
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4
   * - sky130_fd_pr__pfet_01v8
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4
   * - sky130_fd_pr__nfet_01v8_lvt
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4
   * - sky130_fd_pr__pfet_01v8_lvt
     - 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4

The shortest length of each device is the shortest that its model bins allow. pfet_01v8_lvt has no model below 0.35 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process section
     - Temperature (C)
   * - tt
     - tt
     - 27
   * - ss_hot
     - ss
     - 85
   * - ff_cold
     - ff
     - -20
   * - sf
     - sf
     - 27
   * - fs
     - fs
     - 27
   * - ss_cold
     - ss
     - -20
   * - ff_hot
     - ff
     - 85

Grid and columns
----------------

Every voltage and current is given in the device's own sense. For a pfet, VGS, VDS and VSB stand for VSG, VSD and VBS, and the drain current is positive. The close VDS steps below 100 mV follow a device in triode, whose current and transconductance grow in proportion to VDS there, and reach down to the small VDS of a switch.

.. list-table::
   :header-rows: 1

   * - Axis
     - DC grid
     - Noise grid
   * - VGS
     - 0 to 1.8 V in steps of 25 mV
     - 0 to 1.8 V in steps of 50 mV
   * - VDS
     - 10 to 100 mV in steps of 10 mV, then 150 mV to 1.8 V in steps of 50 mV
     - 10, 20, 50, 100, 200, 400, 600, 900, 1200, 1500 and 1800 mV
   * - VSB
     - 0 to 1.2 V in steps of 150 mV
     - 0 to 1.2 V in steps of 300 mV

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - id
     - A
     - drain current of the unit
   * - gm, gds, gmb
     - S
     - transconductances and output conductance
   * - vt, vdsat
     - V
     - threshold and saturation voltage as the model reports them
   * - cgg
     - F
     - total gate capacitance, the intrinsic part and the three overlaps
   * - cgs, cgd, cgb
     - F
     - gate to source, drain and bulk, each with its overlap
   * - cdd
     - F
     - total drain capacitance, with the drain overlap and the drain junction
   * - cbd, cbs
     - F
     - drain and source junctions
   * - sid_white
     - A2/Hz
     - white drain-current noise, the total less the flicker part at 10 MHz
   * - sid_flicker
     - A2/Hz
     - flicker drain-current noise extrapolated to 1 Hz from 1 kHz and 100 kHz
   * - flicker_exponent
     - 1
     - the slope of the flicker noise between 1 kHz and 100 kHz

The lookup adds gm_id, id_w (A per um of width), gm_gds, ft (gm over 2 pi cgg) and gamma (sid_white over 4kT gm).

Building the tables
-------------------

`gonsa tables` runs two ngspice decks for each table, each in one process with one thread in its own folder build/tables/runs/DEVICE__CORNER. The processes run side by side in a pool with one worker a core, or as many as --jobs gives, and each finished table prints a progress line with its time.

The DC deck holds one unit of each length in parallel between the same nodes. For each VSB it sets the bulk source and runs one nested DC sweep of VGS inside VDS for each run of equal VDS steps, saving the model's operating-point parameters of every unit to a binary raw file. The noise deck passes the drain current of each unit through a zero-volt source whose current a unit transresistance copies into a series chain, so that one .noise run splits the output noise by device and by mechanism. It runs .noise at each point of the noise grid, one point per decade from 1 kHz to 10 MHz, and appends every run to one raw file.

A run that exits with an error, prints an error, leaves a raw file missing, truncated or garbled, gives fewer points than the grid, or gives a drain current, an output conductance or a noise density at or below zero stops the build with a message that names the table and its log. The table is written under a temporary name and renamed when it is complete, so a half-written table is never read, and one left by a killed build is removed when the next build starts. The run folder is removed once its table is written and kept with its logs when the run fails.

The tables are stored as build/tables/DEVICE__CORNER.npz with a key that hashes the model library with every file that its process section includes, the corner's process and temperature, the grid, the unit and the noise frequencies. A build keeps every table whose key matches and whose every array reads back whole, and simulates only the others, so a second `gonsa tables` with nothing changed simulates nothing. `make tables` runs the build, and `gonsa tables --devices D --corners C` builds a part of the set.

Lookup
------

A lookup takes a device, a corner, a length that has a table, VDS and VSB, and one of VGS, gm/ID and ID/W. It interpolates along VDS, then VSB, then VGS. Currents and conductances take cubic splines of quantities that vary smoothly with bias: the logarithm of ID / VDS, gm / ID, gmb / ID and the logarithm of gds. The threshold, Vdsat and the capacitances, which bend sharply or cross zero, take monotone cubic (pchip) interpolation. The noise takes pchip interpolation on the coarser grid, the white part as its logarithm and the flicker part as the logarithm of its gate-referred density.

A point given by gm/ID is looked for on the strong-inversion side of the greatest gm/ID along VGS, and a point given by ID/W anywhere along VGS. Where the target is met at more than one VGS, as gm/ID is for the short pfet_01v8 at the cold corners, the lookup stops and names each VGS, and the caller gives VGS or ID/W instead. A table rebuilt since it was read is read again.

In Python:

.. code-block:: python

   from gonsa.tables.lookup import lookup, width

   point = lookup("pfet_01v8_lvt", "tt", 0.35, vds=0.9, vsb=0.48, gm_id=15)
   w = width("pfet_01v8_lvt", "tt", 0.35, 0.5e-3, vds=0.9, vsb=0.48, gm_id=15)

`lookup` returns every column at the point as a dictionary, and `width` the drawn width in um that carries the current. On the command line the same lookup is

.. code-block:: console

   $ gonsa lookup pfet_01v8_lvt --length 0.35 --vds 0.9 --vsb 0.48 --gm-id 15 --column vgs gamma --current 0.5e-3

which prints one line "name = number" for each column and for the width.

The lookup stops with a message that names what it lacks in each of these cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Message
   * - VGS, VDS or VSB outside the grid
     - vds = 1.801 V is outside the table of nfet_01v8 at tt (0.01 to 1.8 V)
   * - gm/ID or ID/W that the curve does not reach
     - gm/ID = 40 is outside the table of DEVICE at CORNER, L = L um (lowest to highest)
   * - gm/ID or ID/W met at more than one VGS
     - gm/ID = 20 is met at more than one VGS (0.745, 1.013, 1.032 V) of pfet_01v8 at ss_cold; give vgs or id_w
   * - gm/ID, ID/W or VGS that is not a positive finite number
     - gm_id = 0 is not a positive finite number
   * - a length without a table
     - pfet_01v8_lvt has no table at L = 0.25 um; its lengths are 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 um
   * - a table not built, truncated or garbled
     - no table PATH; run gonsa tables, or the table PATH is damaged
   * - a table of other models, grid or corner
     - the table PATH was built from other models, grid or corner; run gonsa tables
   * - an unknown kit, device or corner
     - no kit nokit under PDK_ROOT, no table is made for the device NAME, unknown corner NAME

Accuracy
--------

The tests of the tables (tests/test_tables.py), which CI runs, hold a lookup at one off-grid point of each device at tt against a direct ngspice run of one unit at the same point. ID, gm, gds and cgg agree within 1%, cgg also against the gate current of an .ac run, and the white noise and the flicker noise at 1 kHz within 10% of a direct .noise. The same tests hold three triode points below VDS = 100 mV within 1%, and the width that the lookup gives for 0.5 mA in the input pair, built as whole units in a direct run, carries the current within 1%.

The study studies/table_accuracy/run.py draws 120 points at random with a fixed seed over every device, corner and length, a third of them in triode with VDS between 10 and 150 mV, and compares a lookup at each with a direct run. The table gives what it printed on the commit that added this section.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 97 points above 1 nA a unit
     - 23 points below 1 nA a unit
   * - ID, largest error
     - 1%
     - 0.03%
     - 0.03%
   * - gm, largest error
     - 1%
     - 0.09%
     - 0.03%
   * - gds, largest error
     - 1%
     - 0.36%
     - 0.28%
   * - cgg, largest error
     - 1%
     - 0.08%
     - 0.02%
   * - white noise, largest error
     - 10%
     - 2.55%
     - 39.06%, and 7 points over the limit
   * - flicker noise at 1 kHz, largest error
     - 10%
     - 2.34%
     - 0.46%

Below about 1 nA in a unit of 10 um, the white part, which the tables take as the total less the flicker part at 10 MHz, is a small difference of two large numbers and changes by up to a factor of 200 within one step of the noise grid. The tables do not follow it there, and tests/misses.md lists two such cases. No bias of the csa or the integrator lies in that range.

The review of the plan (Design review of the plan, finding R2) gave the white drain noise as a share of 4kT gm. The table shows these figures as `gonsa lookup ... --column gamma` printed them at tt.

.. list-table::
   :header-rows: 1

   * - Device and bias
     - Review
     - Table
   * - pfet_01v8_lvt, L = 0.35 um, VSD = 0.9 V, VBS = 0.48 V, 0.5 uA/um (gm/ID 14.9)
     - near 0.64
     - 0.537
   * - nfet_01v8, L = 1 um, VDS = 0.3 V, gm/ID = 5
     - 2 to 3
     - 2.053
   * - nfet_01v8, L = 0.5 um, VDS = 0.3 V, gm/ID = 5
     - 2 to 3
     - 1.898

The case at L = 0.5 um falls below the review's range. A direct .noise of the same unit agrees with the table, and the case is kept as a listed miss in tests/misses.md.

Build time
----------

The benchmark studies/table_benchmark/run.py builds the full set from an empty folder under build/table_benchmark and samples the resident memory of every process of the build from /proc. It then rebuilds a sample of the DC points of the pfet_01v8_lvt table at tt the naive way, once with one ngspice process and one .op for each point and once with .op point after point in one process, and extrapolates the time of the whole table from the sample. The table gives what it printed on the commit that added this section, on a machine with 8 cores, run as

.. code-block:: console

   $ .venv/bin/python studies/table_benchmark/run.py

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Target
   * - full set, 28 tables, wall time
     - 81.7 s
     - under 5 minutes on 8 cores
   * - peak memory of the build
     - 1361 MiB
     - under 2 GB
   * - one table, 231264 DC points and its noise runs, on one core
     - 14.5 s
     -
   * - naive, one ngspice process a point, 4.86 s a point over 24 points
     - 312.3 h, 77546 times the sweeps
     - at least 20 times
   * - naive, .op point after point in one process, 2.8 ms a point over 2000 points
     - 642 s, 44.3 times the sweeps
     - at least 20 times

The sweep's time includes the noise runs, which the naive runs leave out. The naive currents differ from the table's by at most 4.1e-5 of their value.

Plots
-----

`gonsa tables --plot` draws gm/ID against ID/W, gm/gds against gm/ID and fT against gm/ID at |VDS| = 0.9 V and VSB = 0 for every length of each table into build/tables/plots. The three figures below are the plots of pfet_01v8_lvt at tt as that command drew them, copied to doc/figures.

.. image:: figures/pfet_01v8_lvt__tt__gm_id.png

.. image:: figures/pfet_01v8_lvt__tt__gm_gds.png

.. image:: figures/pfet_01v8_lvt__tt__ft.png
