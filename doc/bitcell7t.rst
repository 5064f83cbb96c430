bitcell7t
=========

``bitcell7t`` is the single-ended 7T cell of ``sram16x8``. The access nfet M1 connects the
bitline BL to the storage node Q. Inverter A (M2, M3) drives QB from Q, inverter B (M4, M5)
drives QF from QB, and a transmission gate (M6, M7) closes the loop from QF back to Q. In a
write, W goes high and WB low, the gate opens, and BL drives Q through M1 without a fight
with the feedback. When the cell is idle or read, the gate is closed and the loop holds the
data. The device numbering follows Fig. 1 of "DOE-ILP Based Simultaneous Power and Read
Stability Optimization in Nano-CMOS SRAM".

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Direction
     - Meaning
   * - BL
     - met2, vertical
     - inout
     - bitline of the column
   * - WL
     - met3, horizontal
     - input
     - word line, high to read or write
   * - W
     - met3, horizontal
     - input
     - write line, high opens the transmission gate (pfet side); drawn as the strap cell ``bitcell7t_wstrap``
   * - WB
     - met3, horizontal
     - input
     - complement of W (nfet side)
   * - VDD
     - met1 rail at the top edge
     - supply
     - also the nwell, through the ntap under the rail
   * - VSS
     - met1 rail at the bottom edge
     - supply
     - also the substrate, through the ptap over the rail

Devices
-------

The flavours are the choice of the flavour study, state ``0111110`` (``doc/doe.rst``): M1
and M7 keep the lower-Vt models, and M2 to M6 take the higher-Vt ones. The baseline of the
study had every device at the lower-Vt model; its figures are kept below for comparison.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Model
     - Baseline model
     - W/L (um)
   * - M1
     - access, BL to Q
     - nfet_01v8_lvt
     - nfet_01v8_lvt
     - 0.42/0.15
   * - M2
     - load of inverter A
     - pfet_01v8_hvt
     - pfet_01v8
     - 0.42/0.15
   * - M3
     - driver of inverter A
     - nfet_01v8
     - nfet_01v8_lvt
     - 0.84/0.15
   * - M4
     - load of inverter B
     - pfet_01v8_hvt
     - pfet_01v8
     - 0.42/0.15
   * - M5
     - driver of inverter B
     - nfet_01v8
     - nfet_01v8_lvt
     - 0.84/0.15
   * - M6
     - transmission gate nfet, gate WB
     - nfet_01v8
     - nfet_01v8_lvt
     - 0.84/0.15
   * - M7
     - transmission gate pfet, gate W
     - pfet_01v8
     - pfet_01v8
     - 0.42/0.15

Reading a 0 sets the read SNM, because M1 pulls Q up against M6, M7 and M5 in series. The
write of a 1 goes through M1 alone and must lift Q past the trip point of inverter A within
the 5 ns pulse. A wider M1 helps the write and hurts the read, so both were held together
in the sizing, and again in the flavour choice. With the chosen flavours both rows keep a
margin of at least 53 mV at every corner (table below), and write_margin_mc is the tightest
row. With M1 four times wider the cell loses its 0 during a read.

Layout
------

The layout script ``cells/bitcell7t/layout.py`` places seven devices from Magic's sky130
generators with klayout.db. The device table, with the flavour of every device, is
``cells/bitcell7t/cell.py``. The layout reads it, and ``cells/bitcell7t/schematic.py``
writes the models and widths of the schematic's devices from it, so a flavour change is
one edit there. The nfets sit in a row over the VSS rail and the pfets in a row under the
VDD rail. Each inverter's pfet stands over its nfet, and one poly strip carries the gate
from the nfet's gate contact in the gap up to the pfet. Local wiring is on li. Q crosses
the inverters on met1, BL runs down the column on met2, and WL, W and WB run along the row
on met3, so that alternate rows can be flipped about X and share their rails. The cell
draws one nwell over all pfets, 0.34 um clear of every nfet diffusion, in place of the
generators' own wells, and the implants of neighbouring devices are merged.

An hvtp implant must stay 0.74 um from an lvtn implant. The 0.60 um gap between the
device rows is too small for that, so when a state puts a pfet_01v8_hvt within one column
of an nfet_01v8_lvt, the layout script widens the gap to 1.10 um and the cell grows to
3.985 um along the column (17.02 um2). The chosen state has no such pair: its hvt pfets
M2 and M4 sit over regular nfets, and the lvt M1 is next to the regular pfet M7. The
flavour study takes that as one of its bounds (``doc/doe.rst``).

The cell is 4.27 um along the row and 3.485 um along the column, and sign-off takes
14.88 um2 for its bounding box, inside the 15 um2 stretch row. The height is set by the
0.60 um gap between the device rows, which the spacing of a poly contact to p diffusion
(0.235 um) fixes, and by the word line stacks next to the rails. The via from the bitline
strap to BL puts its wider enclosure along the line, so that nothing crosses the cell's
right edge and the cell tiles at its own width.

The cell is drawn to be tiled with alternate rows mirrored about X (``doc/array.rst``), so
its rails meet those of the next row back to back. The rails therefore reach li through
contacts over the taps, not along the rail, and the tap implants and the implant of the
nfet row run to the cell edges, where they merge with the neighbour's. The same script
draws the replica, load-only replica and dummy variants of the array from the same device
table (``--variant``).

Results
-------

Figures of the chosen cell from ``signoff run signoff/sram16x8.toml`` on commit
``c069b27``, in brackets those of the baseline cell from the same command on commit
``bb75f7d``, each read from ``build/signoff/sram16x8/spec/values.csv``. Every figure is
simulated on the extracted netlist. Read SNM is the smaller lobe of the butterfly with WL
high, BL at VDD, W low and WB high. Write margin is Q after a 5 ns write of 1 from Q = 0,
minus the trip point of inverter A. After the changes for tiling (the bitline via, the rail
contacts over the taps, the implants to the edges), the same command on commit ``66e15ce``
gave every figure below within 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM at 1.8 V (mV)
     - Write margin at 1.62 V (mV)
     - Write margin at 1.8 V (mV)
   * - tt
     - 290.9 (287.3)
     - 356.6 (369.8)
     - 465.9 (493.5)
   * - ss
     - 323.8 (344.0)
     - 305.5 (280.0)
     - 405.9 (398.2)
   * - ff
     - 262.1 (234.9)
     - 409.4 (459.8)
     - 528.0 (587.0)
   * - sf
     - 206.6 (195.5)
     - 552.5 (568.0)
     - 657.4 (689.1)
   * - fs
     - 366.1 (369.1)
     - 153.2 (173.0)
     - 271.3 (300.6)

Both rows ask for at least 100 mV. The worst read SNM is at sf, where the nfets are slow
and the pull-down path is weakest against M1. The worst write margin is at fs and 1.62 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Limit (mV)
   * - read_snm_mc
     - tt, 1.8 V, 40 samples
     - 289.5 (289.3)
     - 20.2 (13.4)
     - 229.0 (249.1)
     - at least 50
   * - write_margin_mc
     - fs, 1.62 V, 40 samples
     - 155.5 (172.7)
     - 29.3 (23.6)
     - 67.7 (101.9)
     - at least 50

The mean and sigma are worked out from the mean - 3 sigma and mean + 3 sigma pair that
the same run prints. The higher-Vt devices of inverter A, whose trip point sets the write
margin, widen its spread; write_margin_mc keeps 17.7 mV over its limit.

Second simulation
-----------------

The largest square is checked against Seevinck's noise-source method at tt and 1.8 V by
``tests/test_seevinck.py``. The loop of a copy of the netlist is cut at the inputs of both
inverters, two DC sources push the stored 0 towards a 1, and the largest source at which
the 0 survives is the SNM. On commit ``eb0d251``, with the chosen flavours,
``pytest -s tests/test_seevinck.py`` printed 290.5 mV for the noise sources against
291.0 mV for the largest square, on the schematic netlist (on commit ``6e5f819``, with the
baseline flavours, 287.0 against 287.3 mV). The test holds the two within 10 mV. The DC
figures do not change with extraction, because the extracted netlist adds capacitance
only.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - access_w4
     - M1 four times wider in the schematic and the layout script
     - read_snm, with SNM from -171.9 mV (sf) to +37.8 mV over the five corners
   * - poly_spacing
     - the gate poly of inverter B slid 0.64 um towards inverter A's gate contact
     - drc, poly.2, two markers

Both are from the faults check of the sign-off run on commit ``c069b27``. The access_w4 values are
real SNM figures of the patched, extracted cell, not a void run.

Run time
--------

Measured under ``taskset -c 0,1`` with the chosen flavours: the sign-off runs on commit
``c069b27``, the L8 runs on commit ``eb0d251``, and ``.ci/run`` on a clean clone of commit
``733fc5b``. Core time is user plus system time.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Core time
   * - ``signoff run signoff/sram16x8.toml --only spec`` (read_snm bench, five corners, two supplies, 80 mismatch samples)
     - 34.2 s
     - 1.04 core-minutes (53.8 s user, 8.7 s system)
   * - ``signoff run signoff/sram16x8.toml``, whole
     - 43.2 s
     - 1.28 core-minutes (66.2 s user, 10.6 s system)
   * - the L8 runs of ``tests/test_doe_runs.py`` (eight states, two responses each, five for two of them)
     - 56.5 s
     - 1.86 core-minutes
   * - ``.ci/run`` on a clean clone (install, ``make``, pytest, sign-off)
     - 134.9 s
     - 3.83 core-minutes (211.4 s user, 18.1 s system)

With the baseline flavours on commit ``bb75f7d``, the spec-only run took 22.7 s and
0.65 core-minutes; why the chosen cell takes longer was not studied.
