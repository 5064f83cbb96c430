Periphery
=========

The periphery of ``sram16x8`` is built from the gate primitives of ``alsike``. The row decoder
``rowdec16`` takes the address at the rising edge of the buffered clock and drives WL, W and WB
of the 16 rows of ``array16x8``. The control block ``ctrl`` buffers the clock, registers the
other inputs and times every access, ``precharge`` holds the bitlines at VDD between accesses,
and ``writedrv`` drives them in a write. In a read, ``ctrl`` raises RWL with the selected WL,
``replica`` turns the falling replica bitline into the edge RE, ``trimdelay`` delays it by the
TRIM code into the sense enable SAE, and ``sense`` registers each bitline at the rising edge of
SAE and drives DOUT (section "Read side").

Gate primitives
---------------

Every gate is drawn by ``alsike/layout/gates.py`` from a device list, at the height of one
array row (3.485 um), so that a row of gates sits beside a row of cells and rows flipped about
X share their rails as the array's do. Each gate is a function of its device widths, finger
count and threshold flavours. The devices come from Magic's sky130 generators, one
transistor to a column on a 1 um pitch, with the nfets on a common lower edge and the pfets on
a common upper edge. Each gate has its own substrate and well taps under the rails, so gates
abut in any order.

A gate's inputs are poly contacts to the left of each gate line, all on one height, with a
met1 pad. Its output is a met1 spine over the right-hand diffusions of its last column, from
the nfet row to the pfet row, so a block can drop a via onto it at any height in between.
Inside a simple gate the wiring is on li and met1 only. The flip-flop and the latch add met2
and met3 for their own nets, and met4 is left to the block everywhere.

The row holds an nfet of up to 0.67 um and a pfet of up to 0.63 um, and wider devices are
drawn as fingers. A size or flavour that the kit or the row cannot hold is refused when the
gate is built, with a message that names the device and the limit. For example
``inverter(wn=0.40, nmodel="nfet_01v8_lvt")`` stops with "nfet_01v8_lvt: W = 0.4 um is below
0.42 um, the narrowest device its model covers", and a model name that the kit does not know
(``nokit`` in ``tests/test_gates.py``) stops with the list of the 1.8 V devices that it does
know. An lvt nfet under an hvt pfet is refused as well, because the row cannot keep the lvtn
and hvtp implants 0.74 um apart.

The gates that the blocks use, and one of each kind, are listed in ``cells/gates/library.py``.
``cells/gates/schematic.py`` types out an xschem schematic and symbol for each from its device
list, and xschem netlists them. Each is a ``[[cell]]`` of its own in ``signoff/gates.toml``,
which ``signoff/sram16x8.toml`` includes, and passes DRC and LVS there. Every pfet off the
read path is an hvt pfet. The two gates of the read path (section "Read side") use regular
pfets, one for its trip point and one for its speed.

.. list-table::
   :header-rows: 1
   :widths: 24 14 18 18 10 16

   * - Gate
     - Function
     - nfet (um)
     - pfet_01v8_hvt (um)
     - Area (um2)
     - Used in
   * - ``inv_n420_p630``
     - inverter
     - 0.42/0.15
     - 0.63/0.15
     - 3.485
     - flip-flop
   * - ``tg_n420_p630``
     - transmission gate
     - 0.42/0.15
     - 0.63/0.15
     - 6.970
     - flip-flop
   * - ``dff_n420_p630``
     - D flip-flop
     - 0.42/0.15
     - 0.63/0.15
     - 52.275
     - output registers of ``sense``
   * - ``dff_n420_p630_h4``
     - D flip-flop, 4 inverters of hold delay
     - 0.42/0.15
     - 0.63/0.15
     - 66.215
     - ADDR, DIN, WE and CE registers
   * - ``latch_n420_p630``
     - D latch, open while CK is low
     - 0.42/0.15
     - 0.63/0.15
     - 31.365
     - follow latch of ``ctrl``
   * - ``nand2_n420_p420``
     - NAND2
     - 0.42/0.15
     - 0.42/0.15
     - 6.970
     - predecoders
   * - ``nand3_n650_p420``
     - NAND3
     - 0.65/0.15
     - 0.42/0.15
     - 10.455
     - row gates
   * - ``nor2_n420_p420``
     - NOR2
     - 0.42/0.15
     - 0.42/0.15
     - 6.970
     - no block yet
   * - ``inv_n420_p630_x2``
     - inverter, 2 fingers
     - 0.42/0.15
     - 0.63/0.15
     - 6.970
     - predecoded lines, W, WB
   * - ``inv_n420_p630_x3``
     - inverter, 3 fingers
     - 0.42/0.15
     - 0.63/0.15
     - 10.455
     - WL, DWL, RWL, SAE
   * - ``skew_n420_p630svt_s4x4``
     - skewed inverter, four nfets in series under four pfets in parallel
     - 0.42/0.15
     - pfet_01v8 0.63/0.15
     - 13.940
     - sense and replica inverters
   * - ``starved_n420_p630svt_w250``
     - current-starved inverter, foot and head switched by T and TB
     - 0.42/0.15, foot 0.42/0.25 and 0.42/0.15
     - pfet_01v8 0.63/0.15, head 0.42/0.25 and 0.63/0.15
     - 13.940
     - trim delay stages

The area is the width between the cell edges times the row height, which is what a row of
abutted gates takes. The nwell runs 0.05 um past both edges, so the bounding box that sign-off
reports is 0.1 um wider (3.8335 um2 for the inverter). nfets are regular-Vt throughout, and the
nfet rows are 0.42 um except in the NAND3, whose three-high stack takes 0.65 um.

Flip-flop
~~~~~~~~~

``dff_n420_p630`` is a master-slave flip-flop of inverters and transmission gates, drawn as 11
gates in a row of 15 columns. It buffers its own clock in two inverters, so its master is open
while CK is low and its slave while CK is high, and both latches hold through a second
transmission gate and inverter. It takes D at the rising edge of CK. Its internal nets run on
met3 tracks with met2 drops to the gates, and D enters on met1 at the left edge.

The input registers of ``rowdec16`` and ``ctrl`` are ``dff_n420_p630_h4``, the same flip-flop
with four inverters in front of its master, four more columns to its left. At ss and 1.62 V the
clock reaches the registers' masters well after CLK (CLK to CK alone is 321 ps at 27 C and 347
ps at -40 C on the extracted blocks, against 213 ps at tt and 1.8 V, in the write-path runs on
commit ``b5e2de1``), and without the delay a rising input 0.5 ns after CLK was still taken at
that edge. The inverters delay D by about as much as the clock path grows at the slow corners,
so the hold margin keeps its sign over process, supply and temperature, at the cost of the same
time in setup. Section "Input hold" gives the margin. ``latch_n420_p630`` is the flip-flop's
master alone with an output inverter, open while CK is low. It holds TB in ``ctrl``.

``tests/test_gates.py`` runs both flip-flops and the latch through a model of their parts (an
inverter drives its output, a closed transmission gate drives B from A) and requires D to pass
only at the rising edge, or only while CK is low for the latch, and checks that the hold
inverters are an even chain between D and the master. ``tests/test_dff.py`` runs the schematic
of ``dff_n420_p630`` at tt and 1.8 V. Over eight cycles it changes D in
both halves of the clock, 400 ps either side of both clock edges, and as pulses that come and
go while CK is high, and it requires Q and QB to follow D only at each rising edge. The clock
to Q from CK at half supply to Q at half supply, on commit ``1c6ad06``:

.. list-table::
   :header-rows: 1

   * - Q edge
     - 5 fF on Q
     - 50 fF on Q
     - 50 fF by hand
   * - rise
     - 224.5 ps
     - 754.2 ps
     - 752.3 ps
   * - fall
     - 165.2 ps
     - 404.5 ps
     - 397.4 ps

The hand figure keeps the 5 fF delay's load-free part and scales its load part by the load
ratio. The load part is (VDD/2)/I per farad, with I the mean current of the output inverter's
conducting device at \|VDS\| = VDD and VDD/2 from an operating point, which gives 11.73 ps/fF for
the pfet and 5.16 ps/fF for the nfet. The test requires agreement within 30%. The pfets are
0.63 um wide because with 0.42 um pfets the rising output cost 17.6 ps/fF (the same test on
commit ``8e8dcc2``), more than three times the falling one, and Q drives wiring to two register
rows.

rowdec16
--------

``rowdec16`` holds the four ADDR registers, two 2-to-4 predecoders and the gates and drivers
of the 16 rows. The registers take ADDR at the rising edge of CK, the buffered clock that the
control block will give. Each predecoded line is a NAND2 of two register outputs and a
2-finger inverter, so PA0 to PA3 decode ADDR[1:0] and PB0 to PB3 decode ADDR[3:2]. Row r
has two NAND3 gates on PA[r mod 4] and PB[r div 4]. The one gated by ACLK drives WL through
the 3-finger inverter. The one gated by WEN drives W through a 2-finger inverter, and WB is
W inverted once more. ACLK is the internal access clock, so the row gates open only once the
registered address has passed the predecoders (second architecture review, R2-1). WEN is the
write enable of the control block, and in a read every W stays low and every WB high. W and
WL of a row come through the same number of gates from their enables, and WB one gate later.

The schematic ``cells/rowdec16/rowdec16.sch`` and its symbol are typed out by
``cells/rowdec16/schematic.py`` from the instance list in ``cells/rowdec16/decoder.py``.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Meaning
   * - ADDR[3:0]
     - input
     - word address, taken at the rising edge of CK
   * - CK
     - input
     - buffered clock of the ADDR registers
   * - ACLK
     - input
     - access clock, high while the selected row is open
   * - WEN
     - input
     - write enable, high within ACLK in a write
   * - WL[15:0]
     - output
     - word lines, one high while ACLK is high
   * - W[15:0], WB[15:0]
     - output
     - Write lines of the cells' loops, switched for the selected row while WEN is high
   * - VDD, VSS
     - supply
     -

The block has 600 transistors: 120 in the registers, 64 in the predecoders and 26 in each row.
Its layout, drawn by ``cells/rowdec16/layout.py``, is 32.05 um by 72.065 um (2309.7 um2 on
commit ``581cb4a``, as sign-off reports it). The four register rows sit below the rows of gates,
each with one flip-flop and two predecoders. Above them, 16 rows of gates follow the array's
rows exactly, with the same flips and the same gap at the strap row, and each row's WL, W and WB
leave the right edge on met3 at the heights where the array's lines enter its left edge. The
predecoded lines, ACLK and WEN run up the block on met4, and each row reaches them on met3.
ADDR, CK and the supplies enter at the lower edge on met2, ACLK and WEN on met4.
``tests/test_rowdec16.py`` compares every row line of the block with the array's. The left 19 um
of the rows above the registers carry only the met4 lines.

``rowdec16`` is a ``[[cell]]`` of ``signoff/sram16x8.toml`` and passes DRC, LVS and
extraction there.

Decode test
~~~~~~~~~~~

The decode bench (``benches/decode.py`` types out its decks) clocks every address in once, at
a period of 10 ns, and writes on the odd addresses. ACLK rises 2.5 ns after the clock edge and
falls after 6 ns, and WEN rises with ACLK and falls 0.5 ns before it. The check
(``alsike/measure/decode.py``) requires in every cycle that the addressed WL reaches 90% of
VDD, that every other WL stays below 0.1 V, that W and WB of the addressed row switch in a
write and not in a read, and that W of every other row stays below 0.1 V and its WB within
0.3 V of VDD. The WB limit is looser than the others, because a falling WL in the same row or
a falling WB in the next pulls WB down by about 150 mV through the array's wiring, while the
cell's loop stays closed through M7 as long as W is low. The check also gives the time from the
clock edge to the last predecoded line crossing half supply, from ACLK to the selected WL at half
supply, and the 10% to 90% rise time of the selected WL.

``tests/test_decode.py`` runs the bench on the extracted ``rowdec16`` at tt, with each row's
lines loaded by lumped capacitors of 12 fF (WL), 15 fF (W) and 20 fF (WB). These are the
array's own loads at tt from ``benches/row_load.sp`` (11.3, 14.1 and 19.9 fF in
``study/periphery/row_load.csv``), rounded up. The test takes about a minute.

WL timing
~~~~~~~~~

``make periphery`` runs the decode bench on the extracted ``rowdec16`` driving the extracted
``array16x8`` (``c`` extraction) at every corner, and at ss with 1.62 V, where the access time
is specified. The table is ``study/periphery/wl_timing.csv``, made by
``study/periphery/wl_timing.py`` on the commit named in its first line. No cycle had a fault.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - CK to last predecoded line (ps)
     - ACLK to WL (ps)
     - WL rise, slowest row (ps)
     - WL[0] rise (ps)
     - WL[15] rise (ps)
     - WB dip (mV)
   * - tt
     - 1.8
     - 1067
     - 189
     - 161
     - 161
     - 152
     - 167
   * - ss
     - 1.8
     - 1410
     - 237
     - 202
     - 201
     - 187
     - 156
   * - ff
     - 1.8
     - 847
     - 153
     - 135
     - 135
     - 124
     - 172
   * - sf
     - 1.8
     - 1181
     - 198
     - 186
     - 186
     - 181
     - 177
   * - fs
     - 1.8
     - 996
     - 184
     - 145
     - 145
     - 134
     - 150
   * - ss
     - 1.62
     - 1804
     - 297
     - 248
     - 248
     - 216
     - 136

The rise times are from 10% to 90% of VDD at the selected row, and the WB dip is the deepest
fall of WB below VDD on a row that is not written. WL[0] rose within 1 ps of the slowest row
at every corner, and 5 to 31 ps slower than WL[15]. It was the slowest row only at tt. At the
other corners another row took 0.07 to 0.94 ps longer (at ss and 1.62 V, WL[4] took 248.0 ps
against 247.9 ps for WL[0]). The cause of the spread between the rows was not looked into.
The decks set chgtol to 0.1 fC and a 25 ps maximum step (see the bench conventions). The
earlier table, made on ``b99aa0a`` with ngspice's default chgtol, a 50 ps step and the input
registers before their hold chains, gave CK to the last predecoded line 21 to 54 ps earlier
and the WL rise 4 to 13 ps slower.

One figure of each kind is held against a hand estimate at tt (``study/periphery/hand.py``,
table ``hand.csv``). Each stage takes C x VDD/2 / I, with C from AC runs of the extracted
blocks and I from one operating point, plus a share of its input's ramp from the alpha-power
model. On commit ``86b795a`` this gave 862 ps for CK to the last predecoded line (table 1067 ps),
178 ps for ACLK to WL (189 ps) and 155 ps for the WL rise (161 ps), and for the write path
1063 ps from CLK to the last predecoded line (1339 ps), 245 ps from the drivers' release to
PCHB (269 ps) and 271 ps of access-clock slack (249 ps). ``tests/test_timing_hand.py`` holds
every pair within 30 %, and ``tests/test_decode.py`` holds the lumped decode run at tt to the
same figures.

The clock edge to the last predecoded line takes most of the decoder's part of the access
time, and the control block must raise ACLK after it, from a copy of the register and
predecode path with one gate of margin. At ss and 1.62 V that path and the WL edge together
take about 2.10 ns, before the clock buffer and the margin. This is more than the 1.5 ns that
the architecture's access budget gives to clock buffer, register, decode and WL driver
together. The other parts of that budget are not built yet, and the access bench will show
whether the 8 ns row still holds. The register's output stage and the predecoders' gates are
where time can be bought back, at the cost of leakage that the standby share leaves room for.

ctrl
----

``ctrl`` orders every cycle. CLK is buffered by a 2-finger inverter and two 3-finger drivers in
parallel into CK, which clocks the registers of WE and DIN[7:0] here and the ADDR registers of
``rowdec16``. Every input register is a flip-flop with a hold delay (section "Flip-flop"). Every
other signal of the block starts from ACLK, the internal access clock, so nothing acts on a
register output before it has settled (second architecture review, R2-1).

ACLK comes from a replica of the slowest path of ``rowdec16``, an ADDR register and a predecoded
line. The toggle register TA takes its own complement at a rising edge of CK when CE is high
there, and holds its value when CE is low, so it is also the register of CE. The follow latch TB
is open while CK is low and holds while CK is high. In an access TA and TB therefore differ
during the high half of the clock and agree again as soon as CK falls. While CK is low they are
equal whatever TA holds, so ACLK, and with it every WL, W, DWL and the write-driver enable, is
low at any operating point with CLK low and through every cycle with CE low. An earlier version
copied TA into a follow register at the falling edge. At an operating point the two registers
could come up unequal, so ACLK was high before the first edge and WL0 opened in the write-path
bench at every corner (third architecture review, R3-3). The latch closes through the same two
clock inverters that open the toggle register's slave, and TA changes only after that slave and
its output inverter, so the new TA cannot pass the latch at the same edge. Two replica
predecoders, RA on TA and TB inverted and RB on TA inverted and TB, are each a NAND2 and a
2-finger driver as in ``rowdec16``, so exactly one replica line rises after each rising edge
that starts an access, one clock-to-Q, a NAND2 and a driver after the edge, as the slowest
predecoded line does. Each line carries three NAND3 gates with their inputs tied together, which
stand for the eight row-gate inputs and the wiring of a predecoded line. A NOR2 of the two lines
and two 3-finger drivers in parallel give ACLK, so the margin after the replica is the NOR2 and
the drivers. Because CE acts through the toggle register, a CE that falls at an edge cannot race
the replica into a short ACLK pulse.

ACLK falls when TB catches up with TA, after the clock buffer, the latch (two inverters and a
transmission gate) and four gates. WEN, which opens the W gates of ``rowdec16``, is a NAND3 of
the registered WE, CK and ACLK with a driver, so WEN falls two gates after CK while ACLK is
still high. This makes W fall and WB rise before WL falls. DWL is driven by a copy of the WL
gate and driver of ``rowdec16`` (a NAND3 with two inputs tied high and a 3-finger driver), so it
loads and falls like the slowest WL. The read pulse is one more copy of that gate and driver, with
one NAND3 input tied high and the others on ACLK and WEQB, the inverted output of the WE
register. WEQB settles one clock-to-Q after the edge, ahead of ACLK, so RWL rises and falls with
the selected WL in a read and stays low in a write. RWL drives the gates of the two active replica
cells of ``array16x8``, whose replica bitline then falls and starts the sense timing.

The access window OPEN is ACLK or DWLF, where DWLF is the far end of DWL, so the window closes
only when the dummy row has closed. The write drivers are enabled by WDE, which is high only
while OPEN, the registered WE and PCHB are all high. PCHB is high while OPEN is high or while an
inverter on WDE, a copy of the one that makes WDEB inside ``writedrv``, is still low. The write
drivers therefore cannot turn on before precharge is off, and precharge starts two gates after
they are released, whatever the wiring delays.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Meaning
   * - CLK
     - input
     - clock of the macro, an access starts at the rising edge
   * - CE, WE
     - input
     - chip enable and write enable, taken at the rising edge (hold time 0.5 ns, as for
       DIN and ADDR)
   * - DIN[7:0]
     - input
     - write data, taken at the rising edge
   * - DWLF
     - input
     - far end of DWL
   * - CK
     - output
     - buffered clock, to the ADDR registers of ``rowdec16``
   * - ACLK
     - output
     - access clock, to the row gates of ``rowdec16``
   * - WEN
     - output
     - write enable of the W gates of ``rowdec16``
   * - DWL
     - output
     - dummy word line of ``array16x8``
   * - RWL
     - output
     - replica word line of ``array16x8``, high with the selected WL in a read
   * - PCHB
     - output
     - precharge, active low, to ``precharge``
   * - WDE
     - output
     - write driver enable, to ``writedrv``
   * - D[7:0]
     - output
     - registered write data, to ``writedrv``
   * - VDD, VSS
     - supply
     -

The block has 474 transistors, 314 of them in its ten input registers and the follow latch. Its
schematic is typed out by ``cells/ctrl/schematic.py`` from the gate list in
``cells/ctrl/control.py``. The layout, ``cells/ctrl/layout.py``, is 30.75 um by 48.79 um (1500.3
um2 as sign-off reports it on commit ``581cb4a``). The registers sit in a column beside the VDD
and VSS straps, one to a row, with the follow latch under their clock line in the row above
them, gates to their right, and a full row below and two above them. ``alsike/layout/rows.py``
wires the gates: each pin drops on met2 to one of five met3 tracks of its row, and a net that
spans rows joins its tracks on a vertical met4 line. The flip-flops' own met3 keeps the tracks
out of the register column, so the toggle register and the follow latch take D on met2 from the
row above, beside the straps. The clock pads of the registers and the latch share one met2 line.
CK, ACLK and WEN leave the upper edge on met4, the inputs enter at the left edge, and DWL, RWL,
DWLF, PCHB, WDE and D[7:0] are at the right edge on met3.

``tests/test_ctrl.py`` runs a unit-delay model of the gate list, in which every gate and the latch
switch one step after their inputs and a flip-flop three steps after its clock. It requires the
start and end order above in a write, no WEN or WDE in a read, RWL rising and falling after ACLK
and with DWL in a read and staying low in a write and with CE low, every output low in standby,
TA and TB toggling in an access and holding when CE is low, and TB holding while CLK is high. It
also starts the model from every pair of TA and TB with WE low and with WE high, as an operating
point may leave them, and requires TB to equal TA and ACLK, WEN, DWL, RWL and WDE to stay low,
then and through a cycle with CE low. The follow register of the earlier version fails that case
with TA and TB unequal.

precharge
---------

``precharge`` holds one pull-up of two 0.63/0.15 um ``pfet_01v8_hvt`` fingers
(``pullup_p630_x2``) for each bitline and for RBL, all gated by PCHB. PCHB is low in standby and
while CLK is low, so the bitlines sit at VDD, and ``ctrl`` raises it for the access. The block has
18 transistors in one row of gates, 42.35 um by 3.485 um (147.59 um2 as sign-off reports it),
drawn by ``cells/precharge/layout.py``. Each bitline and RBL runs across the row on met2 at the x
of ``array16x8``'s pin, so the block can sit under the array, and PCHB runs along it on met3.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Meaning
   * - PCHB
     - input
     - precharge, active low
   * - BL[7:0], RBL
     - inout
     - bitlines and the replica bitline
   * - VDD, VSS
     - supply
     -

writedrv
--------

``writedrv`` drives each bitline to its registered data while WDE is high. Each column has an
inverter, a second inverter with a 0.65 um nfet, and a transmission gate of a 0.65 um nfet and a
0.63 um hvt pfet (``tg_n650_p630``) onto the bitline. One 2-finger driver makes WDEB from WDE for
the row. With WDE low every transmission gate is open, and the bitline is left to the precharge
and the cells. The block has 52 transistors in one row on the array's column pitch, 42.35 um by
3.485 um (147.59 um2), drawn by ``cells/writedrv/layout.py``. D[7:0] enter at the lower edge on
met2, WDE and WDEB run along the row on met3, and the bitlines cross it on met2 as in
``precharge``. The 0.27 um gap between whole gate columns on the 4.27 um pitch is closed by
``gap_w270``, which carries the rails, wells and implants but no taps.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Meaning
   * - WDE
     - input
     - write driver enable
   * - D[7:0]
     - input
     - registered write data
   * - BL[7:0]
     - inout
     - bitlines
   * - VDD, VSS
     - supply
     -

``ctrl``, ``precharge`` and ``writedrv`` are ``[[cell]]`` entries of ``signoff/sram16x8.toml``
and pass DRC, LVS and extraction there.

Read side
---------

A read runs through four blocks. ``ctrl`` raises RWL with the selected WL, from a copy of the WL
gate and driver that only a registered read opens (section "ctrl"). The two active replica cells
at the top of the replica column then pull RBL down about twice as fast as one cell pulls its
bitline. ``replica`` turns the falling RBL into the rising edge RE, ``trimdelay`` delays RE by the
TRIM code into SAE, and at the rising edge of SAE each output register of ``sense`` takes the
output of its column's sense inverter. SAE rises only in reads, so DOUT holds its value through
writes and standby until the next read. When CLK falls, WL and RWL fall, the bitlines and RBL are
precharged again, and RE and then SAE fall. The RBL pull-up is the one in ``precharge``, beside
those of the data bitlines.

.. list-table::
   :header-rows: 1
   :widths: 14 40 12 16 18

   * - Block
     - Contents
     - Transistors
     - Size (um)
     - Ports
   * - ``sense``
     - for each column a skewed inverter under its bitline, an output register
       (``dff_n420_p630``) clocked by SAE, and a 2-finger output driver for a 10 fF load
     - 272
     - 42.25 x 17.425
     - SAE, BL[7:0], DOUT[7:0]
   * - ``replica``
     - a copy of the sense inverter, RBL to RE
     - 8
     - 7.165 x 3.485
     - RBL, RE
   * - ``trimdelay``
     - fourteen current-starved stages, an inverter for each TRIM bit, and a 3-finger SAE
       driver
     - 98
     - 24.33 x 10.455
     - RE, TRIM[2:0], SAE

Every block is drawn from the library's gates and wired by ``alsike/layout/rows.py``, each is a
``[[cell]]`` of ``signoff/sram16x8.toml``, and each passes DRC, LVS and extraction there. The
sense row is as wide as the array, and its top row holds the eight sense inverters on the array's
column pitch, so every bitline can run down to its inverter on met2. The registers and drivers
sit two to a row below them, and DOUT leaves the lower edge on met4. In ``trimdelay`` the stages
snake through three rows in chain order, with the middle row mirrored about Y so that every
output sits next to the input it drives.

Sense inverter
~~~~~~~~~~~~~~

The sense inverter must trip above half supply at every corner, so that a bitline that reads 0
is seen early and one that reads 1 is well clear of it. With hvt pfets the trip point stays
low at sf, because sf is this kit's strong-nfet corner. The gate ``skew_n420_p630svt_s4x4``
puts four nfets of 0.42/0.15 um in series under four regular pfets of
0.63/0.15 um. In a DC sizing sweep of candidate schematics at the five corners (not kept),
this one tripped at 0.935 V at sf, against 0.896 V with two pfets over the same stack and
0.857 V with two pfets over one nfet of 0.5 um length, and no candidate with hvt pfets reached
0.9 V at sf. The replica inverter is the same gate, so its trip point follows the sense trip
point over the corners, and RBL carries the same gate load as a data bitline.

.. list-table:: Trip point of the extracted sense inverter, its input tied to its output
   (``study/readpath/readpath.csv``)
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
     - ss, 1.62 V
   * - Trip (mV)
     - 1050
     - 1032
     - 1080
     - 935
     - 1164
     - 922
   * - Of VDD
     - 0.583
     - 0.573
     - 0.600
     - 0.519
     - 0.646
     - 0.569

The four pfets are off in standby with their inputs at VDD, and they are the largest leakage of
the periphery at ff and 85 C (section "Standby").

Trim delay
~~~~~~~~~~

``starved_n420_p630svt_w250`` is an inverter whose nfet has a foot and whose pfet has a head,
each a full-size device beside a weak one of 0.25 um length. With T low and TB high the full
devices carry the current, and with T high only the weak ones do. TRIM bit b drives T of 2\
:sup:`b` units of two stages each, so every code adds the same number of starved stages, and a
unit of two stages delays both edges of RE alike. The switching is digital, so no bias line
exists. With weak devices of 0.5 um, code 7 took 4.03 ns at ss and 1.62 V on the extracted block,
past the 3 ns that the access budget gives the trim delay. With 0.25 um it takes 2.97 ns there.

``benches/trimdelay.sp`` (typed out by ``benches/trim.py``) drives RE of the extracted block with
one 100 ps edge for each code, loads SAE with the clocks of eight output registers, and prints
the time from RE to SAE at half supply for each code and steps_up, the number of codes slower
than the code below. It carries the trim_monotonic row. ``study/periphery/trim.py`` ran it as
sign-off does, on commit ``dcc843c`` (``study/periphery/trimdelay.csv``).

.. list-table:: RE to SAE of the extracted trimdelay (ns)
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 1.349
     - 1.758
     - 1.064
     - 1.377
     - 1.379
   * - 1
     - 1.416
     - 1.836
     - 1.121
     - 1.449
     - 1.444
   * - 2
     - 1.482
     - 1.913
     - 1.178
     - 1.519
     - 1.509
   * - 3
     - 1.549
     - 1.990
     - 1.235
     - 1.591
     - 1.573
   * - 4
     - 1.616
     - 2.068
     - 1.294
     - 1.662
     - 1.640
   * - 5
     - 1.683
     - 2.146
     - 1.351
     - 1.733
     - 1.705
   * - 6
     - 1.749
     - 2.222
     - 1.409
     - 1.803
     - 1.770
   * - 7
     - 1.816
     - 2.300
     - 1.466
     - 1.874
     - 1.834
   * - steps_up
     - 7
     - 7
     - 7
     - 7
     - 7

Every step lies within 3 % of the mean step at its corner, which is 67 ps at tt, 77 ps at ss
and 57 ps at ff. At ss and 1.62 V the codes run from 2.217 to 2.969 ns (a ``signoff sim`` run at
that point on ``dcc843c``). The extracted delays are about twice those of the schematic (0.70 to
0.94 ns at tt, in a ``signoff sim --schematic`` run on the same tree that was not kept), because the schematic's devices have no junction areas and its nets no wiring.

Two figures are compared with a hand calculation (``study/periphery/trim_hand.py``,
``trim_hand.csv``). Each stage
takes C x (VDD/2) / I plus the ramp term of ``study/periphery/hand.py``, with C from AC runs of
the extracted block and I the mean current of the stage's pull path (NA with NS or NW, PA with
PS or PW) at the far rail and at half supply, from one operating point. Each stage's own foot
and head nodes are held at their rails in the AC runs, because they start and end at their rail
and lend the output charge early. Counted as load they made code 7 come out 46 % slow with the
0.5 um weak devices. At tt the hand gives 1129 ps for code 0 and 1671 ps for code 7, against the
bench's 1349 and 1816 ps, and ``tests/test_trim_hand.py`` holds both within 30 %.

The planted fault trim_bits_reversed (``tests/faults/trim_bits_reversed.patch``) reverses the
TRIM bus in the gate list, which the schematic and the layout are both made from, so LVS still
matches. Bit 0 then starves four units and bit 2 one, the codes run 0, 4, 2, 6, 1, 5, 3, 7 units,
and only 4 of the 7 steps rise. Sign-off's faults check catches it on the trim_monotonic row.

Trim step
~~~~~~~~~

``benches/trimstep.sp`` reads the extracted array through the extracted precharge, write
drivers, sense row, replica and trim delay, with WL, RWL and PCHB from ideal sources at a 6 ns
period. It reads each of the 16 words once, every cell holding 0, and steps TRIM through the
codes twice over the 16 reads. It prints the time from WL at half supply to each sense
inverter's output at half supply, which is where the bitline has crossed that inverter's own
trip point, and the time from RE to SAE of each read. The post script
(``alsike/measure/readside.py``) takes the sigma of the 128 bitline times and the least step
between neighbouring codes, and prints step_margin, the least step less three sigma, which the
trim_step row holds at or above 0 ps. Sign-off runs it in two mismatch samples at each corner.

.. list-table:: Trim step in each mismatch sample, extracted (``study/periphery/trimstep.csv``,
   commit ``dcc843c``)
   :header-rows: 1

   * - Corner
     - Bitline time, mean (ps)
     - Sigma (ps)
     - Least step (ps)
     - step_margin (ps)
   * - tt
     - 291.6 / 291.3
     - 8.21 / 6.57
     - 59.1 / 63.2
     - 34.5 / 43.5
   * - ss
     - 355.6 / 352.4
     - 17.37 / 14.86
     - 67.5 / 72.1
     - 15.4 / 27.6
   * - ff
     - 230.0 / 229.3
     - 6.16 / 5.25
     - 51.4 / 55.1
     - 32.9 / 39.3
   * - sf
     - 283.5 / 284.7
     - 10.22 / 6.06
     - 62.8 / 65.9
     - 32.1 / 47.7
   * - fs
     - 302.0 / 302.2
     - 9.46 / 7.39
     - 57.7 / 62.4
     - 29.3 / 40.2

Every sample meets the row, the least by 15.4 ps at ss. The spread is two to six times the
column bench's 2.2 to 2.9 ps at tt (``doc/array.rst``), because the sense inverters' own
mismatch and their load on the bitline now count. Under mismatch the steps are less even than
in the trimdelay bench. The steps that bit 0 alone makes (to codes 1, 3, 5 and 7) and the others
differ by up to 20 %, and the step from code 3 to 4, which swaps seven units, is the largest in
every sample.

Read path
~~~~~~~~~

``benches/readpath.sp`` uses the same blocks and ideal drives, writes the checkerboard
(w0 = 55, w15 = AA) through the extracted write drivers, and reads both words at each of the
eight codes. Each access takes 8 ns with WL open for 4.5 ns, because at ss and 1.62 V SAE at
code 7 comes 3.2 ns after WL (with a 6 ns access it came after WL had closed). DOUT is sampled
0.1 ns before the end of each access, when the bitlines are charged again. The post script counts the wrong bits of each code, a DOUT
within 10 % of the wrong rail or between the rails counting as wrong, and hands the pass table
to the calibration arithmetic (``alsike/measure/calibration.py``). The sense margin is the
bitline's distance from the sense trip point at the rising edge of SAE, below it for a 0 and
above it for a 1, the least over the 16 bits of a code. The bench carries no row, because the
pattern bench of the macro takes its place in sign-off, so ``make readpath``
(``study/readpath/run.py``) runs it at the five corners and at ss and 1.62 V, on commit
``421afb9`` (``study/readpath/readpath.csv`` and ``pass_tables.csv``, 39.3 core-minutes).

.. list-table:: Calibration on the extracted read side
   :header-rows: 1

   * - Point
     - Clean codes
     - First clean code
     - Calibrated code
     - trim_margin
     - Sense margin at the calibrated code (mV)
     - WL to SAE at code 0 (ps)
   * - tt, 1.8 V
     - 8
     - 0
     - 1
     - 1
     - 732
     - 1514
   * - ss, 1.8 V
     - 8
     - 0
     - 1
     - 1
     - 734
     - 1975
   * - ff, 1.8 V
     - 8
     - 0
     - 1
     - 1
     - 704
     - 1193
   * - sf, 1.8 V
     - 8
     - 0
     - 1
     - 1
     - 843
     - 1551
   * - fs, 1.8 V
     - 8
     - 0
     - 1
     - 1
     - 621
     - 1542
   * - ss, 1.62 V
     - 8
     - 0
     - 1
     - 1
     - 675
     - 2481

Every code reads clean at every point, so calibration stops after one read at code 0 and sets
code 1, with one code of margin. The sense margin is set by the bitlines that read 1, which sit
near VDD, against a trip point above half supply. Worked out from the trip point alone, that
margin is VDD less the trip point, 750 mV at tt against the bench's 732 mV, and ``tests/test_readside.py`` holds the two
within 10 %. The trip point itself agrees to 1 mV with the DC sizing sweep of the schematic gate
at tt (1.050 V, section "Sense inverter", not kept). A bitline that reads 0 is fully discharged by
the time SAE rises, even at code 0, because the shortest trim delay is far longer than the gap
it has to cover. At ss and 1.8 V, RE comes about 160 ps after WL and the slowest of the 128
cells' sense outputs about 410 ps after it (mean and three sigma of the trimstep bench), a gap
of about 250 ps against 1.76 ns at code 0. The fourteen stages that the linear law needs cost
1.06 to 1.76 ns at 1.8 V even at full current, so every code reads clean and calibration has
little to correct. The cost is access time: SAE comes about 1.5 ns later at ss than the data
need. The WL to SAE column is read from the SAE edge of each read and the WL edge of the ideal
source in the same runs.

For the access time at ss and 1.62 V these tables add up to about 6.8 ns at code 7: WL at about
3.0 ns after CLK (2.27 ns to the last predecoded line and 0.42 ns of slack in the write-path
table, 0.30 ns from ACLK to WL in the decode table), 3.23 ns from WL to SAE, and about 0.55 ns
taken for the output register and driver, which no run has measured yet. That is under the 8 ns
row, and the access bench of the macro will measure it.

Timing options
~~~~~~~~~~~~~~

The trimdelay deck runs at a 10 ps maximum step with chgtol 0.1 fC. The comparisons below were
scratch runs at tt on the first version of the trim stages, with 0.5 um weak devices, and were not
kept. On the schematic, the trimdelay deck with chgtol 0.1 fC and a 25 ps step put code 6 4.8 ps
slow against a run at a 2 ps step, and the deck at a fixed 10 ps step with ngspice's default
chgtol came within 1.5 ps of it. The trimstep and readpath decks add ``.option klu``. On
trimstep.sp (schematic, one mismatch sample) ngspice's default solver with chgtol 0.1 fC and a
25 ps step put the trim delays up to 21 ps off a run at a 2 ps step, while KLU at a 10 ps step
kept every printed time within 2.8 ps of it, and a run at a fixed 10 ps step with the default
chgtol within 1.9 ps. On the extracted trimstep deck of commit ``dcc843c`` at tt, a 20 ps step
moved the trim delays by up to 69 ps against the committed 10 ps, so the step stays at 10 ps.

Cost
~~~~

``study/periphery/trim.py`` ran both benches as sign-off does, three runs side by side on an
eight-core machine, on commit ``dcc843c``. The trimdelay bench took 1.3 core-minutes for the
five corners (1 in the architecture's budget), and the trimstep bench 46.9 core-minutes for its
ten runs, 4.7 a run, of which about 1.2 is ngspice reading the deck (11 in the budget). The
trimstep line is therefore about four times its budget. Its 98 ns at a 10 ps step are what the
accuracy above needs, and a shorter read period or fewer reads would have to come from the
architecture's budget review. A whole ``signoff run signoff/sram16x8.toml`` on commit
``d114d8f`` took 11.2 minutes of wall time and 48.9 core-minutes on eight cores, 584 s of it in
the spec check.

Write path
----------

``benches/writepath.py`` types out a deck in which the extracted ``ctrl``, ``rowdec16``,
``precharge`` and ``writedrv`` work the extracted ``array16x8``, clocked at the bench period of
20 ns with a 50% duty cycle. After a first cycle with CE low it writes w0 = 55 and w15 = AA,
reads w0, writes 00 to both words, reads w15 and writes FF to both. Every input (CE, WE, ADDR and
DIN) takes the next cycle's value 0.5 ns after each rising edge of CLK, which is the input hold
time of the macro, and in the reads DIN carries the inverse of the last data written. Every other
row starts from its own stored word, so a write into a wrong row or column shows. DWLF is the
array's DWL pin, since the far end of DWL and its pin are one node in an extraction without
resistance. The post script ``alsike/measure/writepath.py`` reads Q of all 128 cells 0.5 ns
before every rising edge and counts every cell that differs from the stored words. After each
access it takes the times at which W falls, WB rises, WL falls, the write drivers are released
(WDE low and WDEB high inside ``writedrv``) and PCHB falls, and it gives the smallest gap of each
pair over the accesses. It also gives the slack from the last predecoded line of ``rowdec16`` at
half supply to ACLK at half supply, in every access whose address changes. Before the first
edge and through every cycle with CE low it requires every WL, W, DWL and WDE to stay below 10%
of VDD and every WB above 90%, and it prints the highest low line and the lowest WB of those
stretches. It prints the bit errors before it fails on an access that misses an edge, so a run
that loses bits still shows how many. ``tests/test_writepath.py`` holds the post script to
synthetic waveforms.

``make periphery`` runs the bench with ``signoff sim`` through ``study/periphery/writepath.py``,
at the five corners at 1.8 V and 27 C, at ss with 1.62 V and 27 C (the access row of the
specification), and at ff and sf with 1.62 V and 85 C (hot and fast). It also ran ss at 1.62 V
and -40 C, which lies outside the macro's temperature range (README). The deck carries no
temperature of its own, so sign-off sets it. The table is ``study/periphery/writepath.csv``,
made on commit ``c415cba``, where the nine runs took 13.5 minutes side by side and 55.3
core-minutes, about 6 core-minutes for 190 ns. No cell was wrong at any point. The deck sets
chgtol to 0.1 fC, because at ngspice's default of 10 fC the error control never shortens a step
on these small gates and the edges came out 60 to 130 ps late at a 100 ps maximum step. With it
the edges agree with a fixed 10 ps step within 4 ps (the schematic at tt, in runs that were not
kept), and the maximum step of 250 ps only bounds the quiet stretches.

.. list-table:: Write path on the extracted blocks, smallest gaps (ps) and highest idle row line (mV)
   :header-rows: 1

   * - Point
     - Bit errors
     - W falls to WL falls
     - WB rises to WL falls
     - WL falls to drivers released
     - Drivers released to PCHB falls
     - WL falls to PCHB falls
     - Last predecoded line to ACLK
     - CLK to last predecoded line
     - Row line, no access
   * - tt, 1.80 V, 27 C
     - 0
     - 1106
     - 924
     - 987
     - 269
     - 779
     - 249
     - 1339
     - 2.9
   * - ss, 1.80 V, 27 C
     - 0
     - 1507
     - 1271
     - 1340
     - 354
     - 1056
     - 332
     - 1771
     - 2.4
   * - ff, 1.80 V, 27 C
     - 0
     - 841
     - 696
     - 757
     - 212
     - 597
     - 188
     - 1066
     - 1.8
   * - sf, 1.80 V, 27 C
     - 0
     - 1281
     - 1059
     - 1120
     - 251
     - 860
     - 200
     - 1470
     - 2.6
   * - fs, 1.80 V, 27 C
     - 0
     - 1000
     - 845
     - 904
     - 296
     - 734
     - 318
     - 1252
     - 2.1
   * - ss, 1.62 V, 27 C
     - 0
     - 2068
     - 1764
     - 1780
     - 451
     - 1419
     - 422
     - 2270
     - 1.5
   * - ss, 1.62 V, -40 C
     - 0
     - 2306
     - 1957
     - 1913
     - 464
     - 1521
     - 410
     - 2540
     - 0.8
   * - ff, 1.62 V, 85 C
     - 0
     - 1007
     - 839
     - 893
     - 260
     - 709
     - 235
     - 1250
     - 3.0
   * - sf, 1.62 V, 85 C
     - 0
     - 1539
     - 1289
     - 1347
     - 305
     - 1032
     - 247
     - 1705
     - 2.1

The end of every access keeps the designed order at every point, with at least 696 ps from WB
rising to WL falling and 212 ps from the release of the drivers to precharge. ACLK reaches the
row gates 188 ps (ff) to 422 ps (ss, 1.62 V) after the last predecoded line has settled. CLK to
the last predecoded line includes the clock buffer of ``ctrl``, about 0.28 ns at tt. No row line
rose above 3 mV before the first edge or in the cycle with CE low.

At fs, 1.62 V and -40 C a write of 1 can fail under device mismatch, so -40 C lies outside the
macro's temperature range. The 1 enters the cell through M1 alone, so Q rises only to about VDD
less the threshold of M1 with its body effect. Cold and on the weak-nfet corner, that level sits
at the trip point of inverter A, and a cell whose Q stays below it falls back to 0 when W falls
and the loop closes. No bench of the project runs that point. This bench has no mismatch and
runs -40 C only at ss, and the write-margin rows of the specification, with mismatch at fs and
1.62 V, are held at 27 C (``doc/bitcell7t.rst``).

Before the registers had their hold delay and the follow latch, the same bench lost 40 bits at
ss, 1.62 V and 27 C and 63 at -40 C. Rising inputs changed 0.5 ns after CLK were taken at that
same edge, so a read took DIN as data and a write of word 0 went to word 15. WL0 opened about
1 ns into every run, before the first edge, because the follow register came up unlike TA
(sections "Input hold" and "Row lines from an operating point"). The order and the slack were
not right in the first runs of the bench either, made with the default chgtol, whose tables
were not kept. On commit ``0668d3a``, with the inputs changed 0.3 ns after CLK, the registers
took the next cycle's values at every corner, because CLK to CK alone was 0.28 ns at tt and
0.37 ns at ss on the extracted ``ctrl``. On commit ``976a4a0``, with CE gated after the replica
and PCHB timed from ctrl's own WDEB, PCHB fell 6 ps ahead of the drivers' release at sf and the
slack was 611 to 1048 ps.

The bench's cost sets the budget of the pattern bench (second architecture review, R2-4). The
extracted write side simulates at about 2 core-seconds per ns. The macro adds the sense,
replica and trim blocks, so its calibration and 24-cycle pattern, about 840 ns a corner, would
take at least 28 core-minutes a corner and about 2.3 hours for the five corners, against 4
core-minutes a corner in the architecture's budget.

Input hold
~~~~~~~~~~

The datasheet gives a hold time of 0.5 ns for ADDR, DIN, WE and CE from 1.62 V to 1.8 V. The
sweep below ran at 27 C and -40 C, and no point at 85 C was run, so the hold time at 85 C is not
measured. The -40 C points lie outside the macro's temperature range (README), because a write
of 1 can fail there (section "Write path"), so they describe the input registers alone.
``benches/hold.py`` types out a deck of the extracted ``ctrl`` and ``rowdec16`` clocked at 4 ns,
in which every registered input changes once a cycle at an offset after CLK that steps through
20 values (the deck parameters ``hold_start`` and ``hold_step``), each once up and once down. CE
is read from the toggle register TA, which turns over only at an edge where CE is high. The post
script ``alsike/measure/hold.py`` reads each change from the input's own waveform and each
register just before the next edge. For each input and sense it gives the hold requirement, the
earliest offset from which every later change was left to the next edge, and the margin is 0.5
ns less the worst requirement. A register that sits between 10% and 90% of VDD at the sample has
not resolved, and counts as not held. ``tests/test_hold.py`` holds the post script to synthetic
waveforms. ``study/periphery/hold.py`` runs a coarse sweep from -1000 ps in 100 ps steps at each
point, and then a fine sweep from the earliest offset that any input still took at its edge to
the latest requirement.

.. list-table:: Hold requirement of the extracted input registers (``study/periphery/hold.csv``)
   :header-rows: 1

   * - Point
     - Rising input (ps)
     - Falling input (ps)
     - Step of the fine sweep (ps)
     - Margin to 0.5 ns (ps)
   * - ss, 1.62 V, -40 C
     - 80
     - -40
     - 40
     - 420
   * - ss, 1.62 V, 27 C
     - 120
     - -40
     - 40
     - 380
   * - sf, 1.62 V, -40 C
     - 80
     - 0
     - 40
     - 420
   * - fs, 1.62 V, -40 C
     - 110
     - -40
     - 30
     - 390
   * - tt, 1.8 V, 27 C
     - 80
     - -10
     - 30
     - 420
   * - ff, 1.8 V, -40 C
     - 75
     - 0
     - 25
     - 425

The margin is at least 380 ps at every point, with DIN, WE and ADDR setting it, on commit
``3b8d7da``. A requirement below 0 ps means that a change shortly before the edge is already left
to the next one, which is the setup side of the same window. At these points every DIN, WE or
ADDR change from 120 ps after CLK on is left to the next edge. CE passes two
NAND2 gates before its register, so its window lies 200 to 600 ps earlier. A CE change was taken
600 ps before CLK at ss and 1.62 V but left to the next edge from 560 ps before it, so the
datasheet's setup time for CE must be at least 0.6 ns. The sweep took 19.0 minutes and 54.6
core-minutes, three runs at a time.

Without the hold delay, the same bench on the earlier registers (a copy of commit ``b5e2de1``
with the bench added, not committed) needed 600 ps for a rising input and 400 ps for a falling
one at ss, 1.62 V and 27 C, a margin of -100 ps, and 400 ps and 200 ps at tt. That agrees with
the write-path bench on the earlier circuit, which is a second simulation of the same figure.
There, inputs changed 0.5 ns after CLK lost bits only where they rose, so the rising requirement
was above 500 ps and the falling one below it.

The hvt pfets give the registers' loops little gain near their trip points at ss, 1.62 V and
-40 C. In a first fine sweep there (commit ``330161f``, not kept), a DIN[1] that fell 80 ps
before CLK left its register's Q at 1.7 V until CK fell and then at about 0.5 V for more than
2 ns, up to and past the next rising edge. A change inside the setup and hold window can
therefore take several nanoseconds to resolve at that corner, which the datasheet must say
beside the setup time. In the final sweep one sample at that point sat between the rails and was
counted as not held.

Row lines from an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench starts from an operating point with CLK low, which is the state the macro powers up
in, and the retention bench starts most cells from initial conditions there. ``benches/powerup.sp``
(typed out by ``benches/powerup.py``) takes the write path of ``benches/writepath.sp`` and holds
CLK and CE low for 20 ns from an operating point in which the registers hold address 5 for a
write, DIN and D[7:0] hold 0A (the inverse of the stored F5), and TA is high with TB low, the
unequal pair that the earlier follow register could come up with. ``benches/supply_ramp.sp``
starts from the same point, lowers VDD to 1.0 V in 100 ns, holds it for 50 ns and raises it
again in 100 ns. The post script ``alsike/measure/powerup.py`` fails a run in which WL, W, DWL
or WDE reaches 10% of the supply at the same moment, a WB falls to 90% of it, or a stored bit
changes. ``study/periphery/powerup.py`` runs both decks on the schematic with ``signoff sim``.

.. list-table:: Row lines from an operating point with CLK low (schematic)
   :header-rows: 1

   * - Run
     - Earlier ctrl (commit ``b5e2de1``)
     - This ctrl (commit ``df80b2a``)
   * - operating point, tt, ss, ff, sf, fs at 1.8 V and ss at 1.62 V
     - WL5, DWL and WDE at VDD from t = 0, 6 bits of word 5 flipped at every corner
     - every line below 10 nV, no bit changed
   * - supply ramp to 1.0 V and back, tt and ss
     - WL5, DWL and WDE follow VDD down and up, 6 bits flipped
     - highest line 0.27 mV (0.03% of the supply), no bit changed

On the earlier circuit W5 stayed low, because WEN is gated by CK, so the cells' loops stayed
closed and only the stored 1s of word 5 were lost, pulled to 0 through WL5 by the write drivers.
WB5 dipped to 87% of VDD at sf within 0.1 ns of the start. The tables are
``study/periphery/powerup.csv`` and ``study/periphery/supply_ramp.csv``. The runs of the earlier
circuit were made the same way in a copy of commit ``b5e2de1`` with the two benches added and
were not committed. The eight runs took 7.5 core-minutes, 2.6 minutes side by side, on commit
``df80b2a``. The write-path bench checks the same lines on the extracted blocks from t = 0 and
through every cycle with CE low (section "Write path").

Hazard tests
~~~~~~~~~~~~

``tests/test_hazards.py`` runs two short decks of the schematic write path at tt, each first with
the designed timing and then with one edge replayed by a PWL source from the designed waveform and
moved earlier by 0, 100 and 200 ps. The decks set chgtol as the write-path deck does, and read the
kit's models from a copy that keeps only the bins of our device sizes, which gives the same
operating-point currents and capacitances and cuts the time to read the deck from about three
minutes to seconds.

The figures below are from a run of both tests on commit ``3b8d7da``. The first deck writes 00
into w0 over FF and replays PCHB at the precharge row, while ctrl still sees its own PCHB
(finding 4 of the design review). The designed PCHB falls 488 ps after WL0 and 130 ps after the
drivers' release. Brought forward by 200 ps it falls 67 ps before the release and still 288 ps
after WL0, and every written 0 stays below 0.03 V, because the drivers hold the bitlines low
until WL0 has fallen. The test requires the 0s with the designed timing and the 0 ps replay, and
records the earlier edges. It also requires ctrl's own PCHB to keep its designed edge within 3
ps, and with the follow latch that fails at 200 ps: the own edge comes 3.9 ps late, because the
bitlines that the early precharge pulls up under the drivers' gates couple into WDE (5.3 ps in a
run of the same deck with a fixed 10 ps step, on commit ``e5f67e9``, not kept). The case is
listed in ``signoff/pending`` as ``miss:hazards:precharge_own_edge``, and the test expects it to
fail while the row is there.

The second deck runs cycles 10 to 13 of the pattern (write w15 = AA, read w0, read w15, write w0
= 01) from the registers as cycle 9 leaves them (second architecture review, R2-1), and replays
ACLK everywhere it is used with its rising edges 0, 100 and 200 ps earlier. The designed ACLK
rises 660 to 669 ps after CLK. Every bit of w0 and w15 is kept at every shift, and the stored 0
nearest to flipping reaches 0.30 V in a read. Shifts of up to 650 ps, in runs of the same deck
outside the test on the earlier ``ctrl`` that were not kept, flipped no bit either: with ACLK
650 ps early, bit 0 of w0 dipped to 1.25 V in cycle 11, because row 15 pulled BL0 low with
precharge off, and the write drivers never turned on. Neither review finding's failure shows at
tt, so the tests hold the designed timing and show its margin. The two tests took 277 s of wall
time and 366 core-seconds on two cores before the follow latch, and 237 s on eight cores after
it.

Standby
-------

In standby the clock is stopped, ACLK and WEN are low, and the registers hold the last address.
``study/periphery/standby.py`` takes the standby operating point of the schematic of
``rowdec16``, sorts every transistor by its bias, and sums the leakage of the off devices from
a DC run of one device of each kind (``benches/device_leakage.sp``). It compares the sum with
the supply current of the whole block at the same operating point
(``benches/rowdec16_standby.sp``). Both decks set gmin to 1e-18 S. ``study/periphery/README.md``
gives the rules for sorting the devices, and ``study/periphery/standby.csv`` the full table for
the addresses 0 and 9, on commit ``e5f67e9``.

.. list-table:: Off devices of rowdec16 at address 0
   :header-rows: 1

   * - Device
     - W/L (um)
     - In the block
     - Off
     - One device, tt (pA)
     - One device, ff 85 C (pA)
     - Sum, tt (pA)
     - Sum, ff 85 C (pA)
   * - nfet_01v8
     - 0.42/0.15
     - 204
     - 62 (and 4 reversed)
     - 0.0452
     - 11.39
     - 2.9
     - 707
   * - nfet_01v8
     - 0.65/0.15
     - 96
     - 2
     - 0.141
     - 17.77
     - 0.3
     - 36
   * - pfet_01v8_hvt
     - 0.42/0.15
     - 112
     - 4
     - 2.262
     - 16.25
     - 9.0
     - 65
   * - pfet_01v8_hvt
     - 0.63/0.15
     - 188
     - 112 (and 4 reversed)
     - 1.444
     - 36.42
     - 173.2
     - 4091
   * - total
     -
     - 600
     - 180
     -
     -
     - 185.4
     - 4898

A reversed device has no bias across its channel, with its gate at the bulk's rail and both
diffusions at the other rail. The pfet of an open transmission gate in a register is one, and
it leaks into the well. The 66 nfets in NAND stacks with an inner node are not summed, and the
whole block's current (187.2 pA at tt, 4949 pA at ff, 85 C) is within 1.1% of the sum. The off
pfets of the WL and W drivers carry about two thirds of it.

The study covers the other six blocks in the same way, each in its own deck and held states
(``benches/ctrl_standby.sp``, ``benches/precharge_standby.sp``, ``benches/writedrv_standby.sp``,
``benches/sense_standby.sp``, ``benches/replica_standby.sp`` and
``benches/trimdelay_standby.sp``). In every block and state the sum is within 1.5% of the
block's own current. The precharge pull-ups are on in standby and leak 2.6 fA themselves. The
bitline leakage of the array that flows through them belongs to the array's budget. Half of the
current of ``writedrv`` at ff, 85 C enters from the bitlines, which in the macro are fed by the
precharge.

On the read side RWL, RE and SAE are low, and the precharge holds RBL and every bitline at VDD.
``sense`` is run with its registers holding DOUT 00 and DOUT FF, while their master latches
follow the sense inverters, whose outputs are low. Each column leaks by its own bit alone, so
these two words bound all 256. ``trimdelay`` is run at TRIM 0 and TRIM 7, where none and all of
its stages are starved. Its weak head and foot devices (0.42/0.25 um) are either on or have no
bias across them, so the two codes differ by less than 1%.

The sense and replica inverters and the input pfet of each starved stage are regular pfets of
0.63 um. In standby the gate of every sense and replica inverter is at VDD, so all 36 of their
pfets are off, and so is the input pfet of the seven starved stages whose input is high. These
carry 97% or more of the sum of each of the three blocks at both corners.

.. list-table:: Off current of one pfet
   :header-rows: 1

   * - Device
     - W/L (um)
     - tt (pA)
     - ff 85 C (pA)
   * - pfet_01v8_hvt
     - 0.63/0.15
     - 1.444
     - 36.42
   * - pfet_01v8
     - 0.63/0.15
     - 116.9
     - 13200
   * - pfet_01v8
     - 0.42/0.15
     - 14.52
     - 3138

Note that the regular pfet of 0.63 um leaks eight times as much as the one of 0.42 um at tt,
and 81 times as much as the hvt pfet of its own size (362 times at ff, 85 C).

The periphery's budget is 50 nA at tt and 800 nA at ff, 85 C, for every block together. Each
block takes the fraction of it that its devices make of the periphery's devices, counted from
the netlists of the seven blocks, 1522 in all. The table gives the worst held state of each
block on commit ``ac392ef`` (``study/periphery/standby.csv``).

.. list-table:: Standby current of the periphery
   :header-rows: 1

   * - Block
     - Devices
     - Worst state
     - tt (nA)
     - ff 85 C (nA)
     - Share, tt / ff 85 C (nA)
     - Within its share, tt / ff 85 C
   * - ``rowdec16``
     - 600
     - address 9
     - 0.1900
     - 4.999
     - 19.71 / 315.4
     - yes / yes
   * - ``ctrl``
     - 474
     - DIN 55, WE 1
     - 0.1678
     - 4.075
     - 15.57 / 249.1
     - yes / yes
   * - ``precharge``
     - 18
     - standby
     - 2.6e-6
     - 2.7e-6
     - 0.591 / 9.461
     - yes / yes
   * - ``writedrv``
     - 52
     - D 00
     - 0.02468
     - 0.8388
     - 1.708 / 27.33
     - yes / yes
   * - ``sense``
     - 272
     - DOUT 00
     - 3.848
     - 424.7
     - 8.936 / 143.0
     - yes / no
   * - ``replica``
     - 8
     - standby
     - 0.4678
     - 52.78
     - 0.263 / 4.205
     - no / no
   * - ``trimdelay``
     - 98
     - TRIM 7
     - 0.8276
     - 92.68
     - 3.219 / 51.51
     - yes / no
   * - periphery
     - 1522
     -
     - 5.526
     - 580.1
     - 50 / 800
     - yes / yes

The periphery uses 5.5 nA of its 50 nA at tt and 580 nA of its 800 nA at ff, 85 C, so it meets
its budget at both corners. ``rowdec16``, ``ctrl``, ``precharge`` and ``writedrv`` stay within
their shares by a factor of 32 or more (``writedrv`` at ff, 85 C). In ``ctrl`` the ten input
registers with their hold inverters and the follow latch carry more than half of the current.
The hold inverters and the follow latch added 0.04 nA at tt and 1.25 nA at ff, 85 C to the two
blocks (against the table on commit ``36aa9e8``). With the hvt pfets no nfet had to be stacked
or lengthened for standby, because an off nfet_01v8 of 0.42 um leaks only 11.4 pA at ff, 85 C.

The read side is over its shares. ``replica`` draws 1.8 times its share at tt and 12.6 times at
ff, 85 C, and at ff, 85 C ``sense`` draws 3.0 times and ``trimdelay`` 1.8 times theirs.
``sense`` alone takes 425 nA there, more than half of the periphery's budget. The shares go by
device count, while one off regular pfet leaks as much as 81 hvt ones at tt. The sense and
replica inverters need their regular pfets for a trip point above half supply at sf, and the
trim stages need theirs for a code 7 within 3 ns at ss and 1.62 V. The share tests of
``tests/test_standby.py`` fail for these four cases on the design as it stands, and each is
listed in ``signoff/pending`` as a miss. A pfet of 0.42 um leaks eight times less than one of
0.63 um at tt, so six 0.42 um fingers in place of four 0.63 um ones would cut the sense row's
share by about five at tt and three at ff, 85 C, at the cost of two more columns a bitline, which
the 4.27 um pitch of the sense row does not have. That was not tried.
