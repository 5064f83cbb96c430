array16x8
=========

``array16x8`` holds the 128 data cells of ``sram16x8`` in 16 rows of 8 columns, with a
replica column to the right of the last data column, one strap row between rows 7 and 8,
and a dummy row along the top edge. Alternate rows are mirrored about X, so that
neighbouring rows share their VDD or VSS rail. The cell is not mirrored about Y, because
its bitline runs along its right edge and two mirrored columns would put two bitlines side
by side. WL, W and WB run along each row on met3 and leave the array at its left edge,
where the row decoder will meet them. Every bitline runs down its column on met2 and
leaves at the lower edge.

The layout is drawn by ``cells/array16x8/layout.py`` with two primitives of the library,
the tiler (``alsike/layout/tiler.py``) and the strap row (``alsike/layout/strap_row.py``).
The netlist ``cells/array16x8/array16x8.spice`` is typed out by
``cells/array16x8/netlist.py`` from the same floorplan (``floorplan.py``), and
``tests/test_array.py`` holds the committed file equal to the script's output.

Cells
-----

All four cells come from the bitcell's layout script and device table
(``cells/bitcell7t/layout.py`` with ``--variant``), so they share every device and every
flavour of ``cells/bitcell7t/cell.py``.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Cell
     - Where
     - Differs from bitcell7t in
   * - ``bitcell7t``
     - every data cell
     -
   * - ``bitcell7t_replica``
     - replica column, rows 14 and 15
     - Q is tied to VSS, and the access gate goes to a vertical RWL on met2 in place of WL
   * - ``bitcell7t_replica_load``
     - replica column, rows 0 to 13
     - Q is tied to VDD and the access gate to VSS, so the cell only loads RBL
   * - ``bitcell7t_dummy``
     - dummy row, over the 8 data columns
     - the access gate is on DWL, and the bitline is tied to VDD inside the cell

The replica cells keep the row's W and WB, so a replica cell loads the Write lines as a data
cell does. The dummy row is never written: its W is tied to VSS and its WB to VDD on the
left straps, which keeps its loop closed. The active replica cells sit in the two top rows,
at the far end of RBL and RWL from the periphery below the array.

A dummy cell therefore keeps the state it powers up in, which is chance. One that holds 0 is
read by DWL in every access and never flips, so it draws read current from VDD, through the
bitline inside the cell, M1, the transmission gate and M5, for as long as DWL is high. The
current is that of a data cell holding 0, 135.6 uA at tt (section "Hand calculation"), so at
1.8 V eight such cells spend the 2 pJ of the specification's read-energy stretch row in
about 1 ns, and two cells in about 4 ns. At the bench period of 20 ns, DWL falls only after
CK has fallen (``doc/periphery.rst``, section "ctrl"), and it rises a NAND3 and a driver
after ACLK. At tt ACLK rose about 1.6 ns after CLK in ``study/periphery/writepath.csv``
(commit ``c415cba``, before ``ctrl`` gained the read pulse), 249 ps after the last
predecoded line at 1339 ps. DWL is therefore high for at least about 8 ns of the 10 ns high
half of CLK, so two dummy cells that hold 0 are enough to put a read over the stretch row,
and the built blocks already miss it. With every dummy cell holding 1 a read also took more
than 2 pJ at tt, in a run of the assembled extracted blocks that the project does not keep.
The read-energy bench is not built yet (``signoff/pending``).

Each cell has its own substrate tap under VSS and well tap under VDD. The rails meet li
through contacts over the taps rather than along the rail, because mirrored rows put their
rails back to back and rail contacts would face the neighbour's 0.06 um away. For the same
reason the tap implants and the nfet row's implant run to the cell edges and merge with the
neighbour's. The Write line of each data and replica cell is a strap cell of its own, placed
by the array once for every column of every row, so one segment can be left out (the
write_strap_open fault).

Floorplan
---------

Coordinates are in um from the lower left corner of the array.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Part
     - x
     - y
   * - left side: VDD strap, VSS strap (met2), row lines out to the edge (met3)
     - 0.2 to 0.8, 1.1 to 1.7
     - 0 to 61.445
   * - data columns 0 to 7, 4.27 wide each
     - 2.0 to 36.16
     - rows 0 to 7: 0 to 27.88, rows 8 to 15: 30.08 to 57.96, 3.485 a row
   * - strap row
     - 0 to 42.25
     - 27.88 to 30.08
   * - replica column
     - 36.16 to 40.43
     - 0 to 57.96
   * - dummy row
     - 2.0 to 36.16
     - 57.96 to 61.445
   * - right side: VSS strap, VDD strap (met2)
     - 40.73 to 41.33, 41.63 to 42.23
     - 0 to 61.445

The strap row is 2.20 um tall. It carries a VSS rail along both edges, which joins the VSS
rails of rows 7 and 8, and a VDD rail over a well tap in an nwell strip in its middle, with
a substrate tap under its lower rail. Every bitline, RBL and RWL runs through it on met2.
Its rails are tied to the vertical straps at both sides, and so are the rails of every cell
row, each pair of back-to-back rails with one array of vias.

The array is 42.25 x 61.445 um, 2596.1 um2 (the area figure of sign-off), or 20.28 um2 a
bit against the 14.88 um2 of the cell. The 691 um2 over the 128 cells (36 %) is the
replica column (247 um2), the side straps (226 um2), the dummy row with the empty corner
above the replica column (134 um2) and the strap row (93 um2), counted with a little
overlap.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and edge
     - Meaning
   * - BL[7:0]
     - met2, lower edge
     - bitline of data column 0 to 7
   * - RBL
     - met2, lower edge
     - replica bitline
   * - WL[15:0], W[15:0], WB[15:0]
     - met3, left edge
     - word line, Write line and its complement of row 0 to 15
   * - RWL
     - met2, lower edge
     - replica word line, on the active replica cells only
   * - DWL
     - met3, left edge
     - dummy word line
   * - VDD, VSS
     - met2, the left straps at the lower edge
     - supplies, tied to the straps on both sides

Sign-off
--------

``signoff run signoff/sram16x8.toml`` on commit ``66e15ce`` passes drc, lvs (pins and
device sizes) and pex for the array and for each of its four cells. The planted fault
write_strap_open leaves out the Write strap of column 3 in row 5, and lvs catches it with
"port W[5] lacks 6 pfet_01v8 gate", the gates of columns 3 to 8, with the isolated gate of
column 3 and the five beyond it as two unmatched nets of the layout (the faults check of
the same run, in ``report.json``). DRC, LVS and extraction of the array add 4.1 core-seconds to those of the
cells (5.3 s of wall time for all five cells against 4.0 s without the array, under
``taskset -c 0,1``).

Extraction: "c"
~~~~~~~~~~~~~~~

The array is extracted with "c". An "rc" extraction of the same layout (``signoff
extract`` with ``parasitics=rc``, in the run of ``study/array/run.py`` below) gives these
resistances from each port to the farthest point of its net (``study/array/resistance.csv``):

.. list-table::
   :header-rows: 1

   * - Net
     - Wire (ohm)
     - To the farthest device terminal (ohm)
   * - WL[0]
     - 3.65
     - 300.3
   * - W[0], WB[0]
     - 4.03
     - 315.1, 368.2
   * - BL[0], RBL
     - 36.94
     - 280.9
   * - RWL
     - 38.38
     - 334.1

The lines themselves are short. 37 ohm of bitline against its 16.0 fF gives a time constant
under 0.6 ps, and 3.7 ohm of word line a small fraction of that, against read times above
90 ps, so "c" models the lines well. What "rc" adds beyond them is the resistance of each
device's own contacts, 240 to 300 ohm, which sits in series with the read current of the
cell that is read. That does show: the column bench on the "rc" netlist at tt reads a 0 in
129.8 ps (row 0) and 132.3 ps (row 15) to 0.5 VDD at column 0, against 116.9 ps with "c",
and RBL reaches 0.5 VDD in 66.1 ps against 60.5 ps. That run is the deck that ``signoff sim
study/array/column.toml column -D k=2 -D parasitics=rc --corner tt`` wrote, run by ngspice
with ``.option klu`` added, because the run as written had not finished after 27 minutes.
With KLU it took 11.9 minutes, against about 1 minute for the "c" run. At that cost the
pattern and trim benches could not run on "rc" in CI, so we keep "c", and note that the read
times below are 11 to 13 % short at tt. The replica column has the same contacts, so the
slack between RBL and the data bitline is kept (12.5 ps with "rc", 11.4 ps with "c").

The same contacts sit in the bitcell's pull-down path. With ``bitcell7t`` extracted with
"rc", the read_snm bench gives 185.9 mV at sf against 206.6 mV with "c", and read_snm_mc
215.9 mV against 229.0 mV, while the write margins move by under 1 mV (``signoff sim`` of
read_snm on a copy of the configuration with ``parasitics = "rc"``, commit ``66e15ce``).
Every row still holds with the limits far away, so the bitcell keeps "c" as well.

Column bench
------------

``benches/column.sp`` (typed out by ``benches/column.py``) runs the extracted array with
ideal drivers: PWL sources on WL, W, WB, RWL and DWL with 50 ps edges, a 100 ohm switch to
VDD as precharge on every bitline and RBL, and a 100 ohm switch from a data source as write
driver on every data bitline. Every data cell starts at 0. The bench writes row 0 to 0 and
row 15 to 1, reads both, writes row 0 to 1 and row 15 to 0, and reads both again, so every
corner cell (rows 0 and 15 of columns 0 and 7) is written and read with both values. After
each operation it checks the Q of every cell of the row and counts the errors. It prints
the time from WL (and RWL) at half supply to each corner bitline (and RBL) falling through
0.5, 0.6 and 0.7 VDD in the reads of 0, and the lowest bitline while a 1 is read for 10 ns
with the other 15 cells of the column holding 0. It carries no row of the specification,
so only ``signoff sim`` runs it.

The figures below are from one run of ``make column``, which is ``python3
study/array/run.py --replicas 1,2,3,4 --samples 40``, on commit ``66e15ce`` under
``taskset -c 2-7``: 74.8 core-minutes and 14.9 minutes of wall time, about 1 core-minute a
corner run. It builds the array with k = 1 to 4 replica cells on RWL, runs the bench at the
five corners for each, chooses k, and runs 40 mismatch samples at tt for that k. Its tables
are ``study/array/corners.csv``, ``mismatch.csv``, ``hand.csv`` and ``resistance.csv``.
Every run wrote every cell correctly (0 errors in all 20 corner runs and 40 samples).

With "c" extraction the bitline is one node, so rows 0 and 15 read within 0.1 ps of each
other at every corner. Column 7 reads 5.7 to 8.6 ps slower than column 0. Its bitline has
0.74 fF of extracted coupling to RWL, which rises with WL in every read, while column 0 sits
beside the quiet straps. The same coupling lifts a floating BL7 to about 1.9 V while a 1 is
read.

.. list-table:: Read of 0 with k = 2, time from WL (RWL) at half supply, in ps, and the bitline while a 1 is read
   :header-rows: 1

   * - Corner
     - BL0 to 0.5 / 0.6 / 0.7 VDD
     - BL7 to 0.5 / 0.6 / 0.7 VDD
     - RBL to 0.5 / 0.6 / 0.7 VDD
     - lowest BL0 / BL7 reading 1 (mV)
   * - tt
     - 116.9 / 93.9 / 71.9
     - 123.8 / 101.2 / 79.6
     - 60.5 / 52.0 / 44.1
     - 1823.9 / 1899.9
   * - ss
     - 149.6 / 120.0 / 91.4
     - 158.2 / 129.1 / 101.1
     - 75.9 / 65.3 / 54.7
     - 1823.1 / 1897.7
   * - ff
     - 94.2 / 76.0 / 58.5
     - 99.9 / 82.0 / 64.8
     - 49.8 / 43.2 / 36.8
     - 1824.8 / 1902.5
   * - sf
     - 99.4 / 80.0 / 61.4
     - 105.5 / 86.3 / 68.1
     - 52.6 / 45.6 / 38.6
     - 1824.7 / 1903.4
   * - fs
     - 139.4 / 111.9 / 85.5
     - 147.3 / 120.2 / 94.3
     - 70.1 / 60.4 / 50.9
     - 1823.2 / 1896.8

A bitline that reads 1 never falls below VDD in the 10 ns window. The 15 cells that hold 0
leak too little to show, and the word line's coupling lifts the bitline by about 24 mV.

The replica count
~~~~~~~~~~~~~~~~

RBL must cross the trip point of the replica inverter before a data bitline crosses the
trip point of the sense inverter, at every corner. Neither inverter is built yet, so we
take the replica inverter as a plain one, tripping at 0.5 VDD, and the sense inverter at
0.7 VDD, the highest of the levels printed. The sense inverter is skewed above half supply,
and the higher its trip the earlier the data bitline crosses it, so this pairing is the
hardest one that the sense block can bring. The slack is the earliest data bitline at
0.7 VDD minus the latest RBL at 0.5 VDD.

.. list-table:: Slack in ps (positive: RBL first)
   :header-rows: 1

   * - k
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 1
     - -37.5
     - -48.1
     - -30.5
     - -33.6
     - -42.1
   * - 2
     - 11.4
     - 15.6
     - 8.7
     - 8.8
     - 15.4
   * - 3
     - 27.8
     - 36.8
     - 21.9
     - 23.0
     - 34.5
   * - 4
     - 36.1
     - 47.1
     - 28.4
     - 30.0
     - 44.0

One replica cell discharges RBL about as fast as a data cell discharges its bitline, so it
arrives too late at every corner. Two are the least that arrive first everywhere, and
``study/array/run.py`` takes k = 2 (``REPLICA_ACTIVE`` in ``cells/array16x8/floorplan.py``).
The smallest slack, 8.7 ps at ff, is over five times the 1.53 ps sigma of the slack at tt
(below). A larger k would only widen the gap that the trim delay has to cover. If the sense
inverter is drawn with a lower trip, its bitline crossing comes later and the slack grows.

The runs above used ngspice's default chgtol. The column bench now sets chgtol to 0.1 fC, as
every timing deck does (see the bench conventions), and ``python3 study/array/recheck.py``
reran it for k = 2 at the five corners on commit ``9fa2711`` (``study/array/recheck.csv``, 7.8
core-minutes). Every time moved by 0.83 ps or less, the read times growing by 0.3 to 0.7 ps, and
every slack by 0.18 ps or less. The smallest slack is now 8.62 ps at sf. That is well inside the
3 ps by which a slack may move before the whole study is rerun, so the tables here stand, and so
does k = 2.

Mismatch
~~~~~~~~

Over the 40 mismatch samples at tt with k = 2 (``study/array/mismatch.csv``), each sample a
draw of the whole array:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean (ps)
     - Sigma (ps)
     - Range (ps)
   * - BL0 of row 0 to 0.5 VDD
     - 117.22
     - 2.58
     - 111.2 to 122.0
   * - BL0 of row 0 to 0.6 VDD
     - 94.22
     - 2.07
     - 89.4 to 98.1
   * - BL0 of row 0 to 0.7 VDD
     - 72.14
     - 1.59
     - 68.4 to 75.1
   * - BL7 of row 0 to 0.5 VDD
     - 123.74
     - 2.21
     - 118.6 to 128.5
   * - BL0 of row 15 to 0.5 VDD
     - 116.79
     - 2.94
     - 110.5 to 122.7
   * - RBL to 0.5 VDD
     - 60.46
     - 0.86
     - 58.7 to 62.3
   * - slack
     - 10.52
     - 1.53
     - 7.6 to 13.2

The sigma of one cell's read-0 time is 2.2 to 2.9 ps at 0.5 VDD and 1.4 to 1.8 ps at
0.7 VDD, over the four corner cells. RBL, on two cells, spreads about a third as much. The
trimstep bench will hold the trim step against three times this spread at every corner,
with the bitline's full load.

Hand calculation
~~~~~~~~~~~~~~~~

At tt the read of a 0 is compared with C_BL x swing / I_read. C_BL is 15.99 fF, from an AC
run of the extracted array at the precharged bias (``benches/column_cap.sp``), and I_read
is 135.6 uA, the bitline current of one extracted cell holding 0 with WL and BL at VDD
(``benches/cell_read_current.sp``), both in the same run of ``study/array/run.py``. For a
swing of 0.5 VDD (0.9 V) that gives 106.1 ps, against the bench's 116.9 ps. The estimate is
9 % short, as it should be, because the cell's current falls as BL falls and WL takes 50 ps
to rise. ``tests/test_column_study.py`` holds the two within 30 % on the committed figures
of ``study/array/hand.csv``, and fails when one is missing.

What was run and what was not
-----------------------------

- The column bench ran at five corners for k = 1 to 4 and over 40 samples at tt for k = 2,
  all at 1.8 V and 27 C, on "c" netlists. Mismatch was not run at the other corners.
- With chgtol set, only the five corner runs of k = 2 were repeated. The other counts and the
  mismatch samples were not rerun.
- The "rc" comparison is one run at tt, by ngspice on the deck that ``signoff sim`` wrote,
  with ``.option klu`` added.
- The 10 ns read of a 1 is the only leakage figure of the column. Standby leakage of the
  array is for the standby bench.
- The replica inverter and the sense inverter are not built. Their trip points above are
  assumptions, and the choice of k is to be checked again once the sense block exists.
