Design review
=============

The architecture of ``sram16x8`` was reviewed before any design work in three independent
passes, one each for ordinary operation, limits and mode changes, and budgets (rows 1 to 10). A
second review added three cases on the periphery (rows 11 to 13), and a later review of the
architecture, once the array, replica column, dummy row, gate primitives, input registers and
trim step row were planned, added five more (rows R2-1 to R2-5). A third review of the plan
added three (rows R3-1 to R3-3). This table keeps every finding with its failing case, the fix,
and the test or run that covers it. Where the block that a finding concerns does not exist yet,
the last column says "not built yet" and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first CI plan ran the pattern and trim benches at five corners for 6 minutes
       each and repeated the trim bench for its fault, about 90 core-minutes, so CI could
       not finish in 60 minutes on two cores.
     - high
     - trim_monotonic comes from a short bench on the extracted trimdelay block, which
       also carries its fault. Calibration and the pattern share one bench per corner.
       Quiet decks set a maximum step. The budget is kept in core-minutes and measured
       under ``taskset -c 0,1``.
     - The bitcell's share is measured (``doc/bitcell7t.rst``, section "Run time").
       trim_monotonic comes from the trimdelay bench on the extracted ``trimdelay`` alone, and the
       trim_bits_reversed fault reruns only that bench (``doc/periphery.rst``, section "Read
       side", which gives the cost of both trim benches). Not built yet: the pattern bench.
   * - 2
     - With a regular-Vt access device, a 1 written at fs and 1.62 V reaches only
       0.815 V after 5 ns against a trip point of 0.78 V, and 33 of 200 mismatch
       samples never flip.
     - high
     - Two rows of our own: write_margin at all five corners at 1.62 V and 1.8 V, and
       write_margin_mc at fs and 1.62 V over 40 samples. The margin is taken after a
       5 ns pulse, never at DC. The baseline cell uses nfet_01v8_lvt for M1.
     - ``signoff run signoff/sram16x8.toml``: rows write_margin and write_margin_mc of
       the read_snm bench on the extracted bitcell7t. The flavour study bounds the
       write margin, which keeps M1 on nfet_01v8_lvt in the chosen state
       (``doc/doe.rst``).
   * - 3
     - A sense latch that SAE opens closes on the precharged bitline and turns every
       0 into a 1, and one that SAE closes shows FF in every precharge phase.
     - high
     - An output register clocked by the rising edge of SAE. The pattern bench checks
       DOUT at the end of every cycle.
     - ``sense`` registers each column in a flip-flop clocked by SAE and drives DOUT from its Q
       (``doc/periphery.rst``, section "Read side"). The read-path bench on the extracted read
       side reads both checkerboard words at every code and samples DOUT at the end of each
       access, once the bitlines are precharged again, so a value that followed the precharged
       bitline would read as FF. Not built yet: the pattern bench,
       which checks DOUT through the write cycles that follow a read.
   * - 4
     - A precharge that starts 200 to 275 ps before WL, W and WB close flips a
       freshly written 0.
     - medium
     - A fixed end-of-cycle order, with PCHB timed from a dummy WL at the far end of
       the rows. The pattern bench prints the gap.
     - ``ctrl`` times PCHB from the far end of DWL and holds it until the write drivers are
       released (``doc/periphery.rst``, section "ctrl"). The write-path bench on the extracted
       blocks gives at least 598 ps from WL falling to PCHB falling and 218 ps from the
       drivers' release to PCHB, at every corner (section "Write path"). ``tests/test_hazards.py``
       brings PCHB 0, 100 and 200 ps forward after a write of 0 on the schematic at tt, and
       every 0 is kept, 200 ps ahead included. Not built yet: the pattern bench, which prints
       the gap in sign-off.
   * - 5
     - A mirror-biased delay needs 16 to 42 ns after CE rises to settle, but the first
       read after standby needs SAE about 1.5 ns after the edge.
     - medium
     - Starved stages that TRIM switches fully between their starved and full-current
       state, so no analog bias exists.
     - ``trimdelay`` switches each starved stage between weak and full devices by TRIM and its
       inverse, with no bias line (``doc/periphery.rst``, section "Read side"). Not built yet:
       the retention bench, whose first read comes at the edge that raises CE.
   * - 6
     - A predictor of the mean plus half-effect times x, with x in {0, 1}, predicts
       the all-zero state of a linear response at 29.1 instead of 30.0.
     - medium
     - The predictor is the mean plus half-effect times (2x - 1), given to the solver
       in 0/1 form.
     - ``tests/test_doe.py``: synthetic linear responses recovered to 1e-9 at all 128
       states, the all-zero state included, and the published-coefficient answers; the
       planted fault half_effect_sign must fail these tests.
   * - 7
     - The 41 regular pfet pull-ups of the periphery leak about 375 nA at ff and 85 C,
       which no budget covered.
     - medium
     - A standby budget at ff and 85 C, hvt pull-ups wherever the access time allows,
       and the hold leakage of each DOE candidate at ff and 85 C.
     - The flavour study gives the ff 85 C hold leakage of every candidate and bounds
       the cell to its share of the array budget (``doc/doe.rst``). Every pfet of the
       gate library is hvt. ``rowdec16``, ``ctrl``, ``precharge`` and ``writedrv`` leak
       0.34 nA at tt and 8.6 nA at ff and 85 C together, against the periphery's 50 and
       800 nA (``doc/periphery.rst``, section "Standby", checked by
       ``tests/test_standby.py``). The standby bench of the macro and the read-side blocks
       are not built yet.
   * - 8
     - With M1 four times wider the butterfly crosses once. An unsigned largest square
       reports 123 to 320 mV and lets the fault through.
     - medium
     - The SNM is the side of the smaller lobe's largest square and is negative when a
       lobe is gone. A single-crossing sweep is valid input.
     - ``tests/test_snm.py``: a synthetic butterfly whose lobe is closed by 0.2 V must
       give -0.2 V, and the committed single-crossing sweep of the cell with M1 four
       times wider must give its own negative value. The access_w4 fault is caught by
       the read_snm row with -171.9 mV at sf on the chosen cell (sign-off on commit
       ``c069b27``, ``doc/bitcell7t.rst``, section "Planted faults").
   * - 9
     - With a first clean code of 7, clamping the margin code at 7 passes every trim
       row with no margin left.
     - medium
     - trim_margin is 0 when the first clean code is 7 or the code above it fails. One
       calibration read reads both words.
     - ``alsike/measure/calibration.py`` with ``tests/test_calibration.py``: first clean code 7
       gives trim_margin 0 and 8 reads, no clean code gives 9 reads, only code 0 clean gives
       margin 0, a code clean by luck below a failing one gives margin 0, and a table that
       stops before the code above the first clean one fails. The read-path bench hands its
       pass tables to it (``study/readpath/readpath.csv``). Not built yet: the pattern bench,
       which carries the rows in sign-off.
   * - 10
     - Written at 1.0 V through the nfet, Q reaches only 0.32 to 0.42 V, so a bench
       that writes at the hold supply loses every 1.
     - medium
     - The retention bench writes and reads at ``{vdd}`` and holds at ``{vret}``.
     - Not built yet (retention bench and its negative control).
   * - 11
     - Inputs sampled at the rising edge may change right after it. If the input
       latches open when CLK falls, a new ADDR reaches the row gates while WL is
       still high, and writing 00 to word 0 also pulses WL15 with the bitlines at 0.
       A new DIN can likewise reach word 0 before its WL falls, and no DIN latch is
       listed at all.
     - high
     - ADDR, DIN, WE and CE are held in edge-triggered registers for the whole cycle,
       so an input that changes after its hold time never reaches the decoder or the
       write drivers while a row is open. The pattern bench changes every input right
       after its hold time.
     - ``rowdec16`` takes ADDR and ``ctrl`` takes WE and DIN in edge-triggered registers, and
       CE through the replica's toggle register (``tests/test_dff.py`` holds the flip-flop to
       D at the rising edge only). Each of these registers has four inverters of hold delay,
       because at ss and 1.62 V a rising input 0.5 ns after CLK was taken at that same edge.
       The hold sweep of the extracted blocks gives the margin to the 0.5 ns hold time at six
       points (``doc/periphery.rst``, section "Input hold"). The write-path bench changes CE,
       WE, ADDR and DIN 0.5 ns after every rising edge and writes and reads with 0 bit errors
       on the extracted blocks at the five corners and at ss, ff and sf at 1.62 V (section
       "Write path"). Not built yet: the pattern bench, whose pending row keeps the rule.
   * - 12
     - At ss and 1.62 V an access bench left at TRIM = 0 reports about 4.6 ns where
       the chip needs code 7 and about 8.5 ns. Timed on a read of 1, it also passes
       when SAE fires too early to read a 0.
     - high
     - t_access is measured at TRIM = 7 for both DOUT edges, and the bench fails unless
       the checkerboard reads clean at 1.62 V with the code calibrated at 1.8 V.
     - Not built yet (access bench). The rule stands in its pending row. The read-path bench
       reads the checkerboard at every code at ss and 1.62 V as well as at the five corners at
       1.8 V (``doc/periphery.rst``, section "Read side"), which the access bench will need.
   * - 13
     - A delay of 1/(8 - code) gives small steps at low codes (0.375, 0.43 and
       0.50 ns). One code of margin can then add under 4% to the WL-to-SAE time,
       less than the mismatch spread of one cell's bitline fall, and
       trim_monotonic accepts a step of any size.
     - medium
     - A delay linear in the code, and the trim_step row: the smallest step minus three
       sigma of the bitline times of at least 128 cells, both from one mismatch run at
       each corner, must be at least 0 ps.
     - The trimdelay bench gives seven equal steps at every corner, and the trimstep bench holds
       the least step against three sigma of 128 bitline times in each mismatch run; sign-off
       meets trim_monotonic and trim_step at the five corners (``doc/periphery.rst``, section
       "Read side").
   * - R2-1
     - In cycle 11 of the pattern (read w0 after writing w15 = AA), an enable taken
       from the buffered clock is high about 0.15 ns after the edge, but the registered
       WE and DIN change only one clock-to-Q later. The write drivers pull BL0, 2, 4
       and 6 down with precharge off, and the 1s of w0 flip when WL0 rises.
     - high
     - An internal access clock from a replica of the slowest register and predecode
       path, with one gate of margin, ends precharge and enables the row gates, RWL,
       DWL and the write drivers.
     - ``ctrl`` makes ACLK from a replica of the ADDR register and a predecoded line, with a
       NOR2 and the ACLK drivers after it, and only ACLK opens the row gates, DWL, the write
       drivers and the end of precharge (``doc/periphery.rst``, section "ctrl"). On the
       extracted blocks ACLK reaches the row gates 188 ps (ff) to 332 ps (ss) after the last
       predecoded line at 1.8 V, and 422 ps at ss and 1.62 V (section "Write path").
       ``tests/test_hazards.py`` moves ACLK 0, 100 and 200 ps earlier over cycles 10 to 13 on
       the schematic at tt, and every bit of w0 and w15 is kept. RWL comes from a copy of the WL
       gate and driver on ACLK and the registered read (section "ctrl"). Not built yet: the
       pattern bench that prints the slack in sign-off.
   * - R2-2
     - With parallel binary-weighted starving devices the delay goes as 1/(a + 7 -
       code), so with 3 ns at code 7 the smallest step at ff is 52 to 64 ps.
     - high
     - TRIM bit b switches 2\ :sup:`b` unit starved stages, so every step is equal.
     - Every TRIM bit starves its own 2\ :sup:`b` units of two stages, so on the trimdelay bench every
       step is within 3 % of the mean step at its corner (``doc/periphery.rst``, section "Read side").
       ``tests/test_trimdelay.py`` checks that bit b reaches exactly 2 x 2\ :sup:`b` stages. The
       trim_bits_reversed fault leaves 4 of 7 steps rising and sign-off's faults check catches it
       on the trim_monotonic row.
   * - R2-3
     - A sigma taken once at tt on a bare array bitline lacks the load of precharge,
       write driver and sense inverter, holds the ss step against the tt spread, and
       goes stale when the cell changes.
     - medium
     - The trimstep bench measures the steps and the spread in one mismatch run at its
       own corner, from at least 128 cells with their real bitline load.
     - The trimstep bench reads 128 cells of the extracted array with the extracted precharge,
       write drivers and sense row on their bitlines, and takes the spread and the steps from one
       mismatch run at each corner, two runs a corner in sign-off (``doc/periphery.rst``, section
       "Read side"). The column bench's sigma of 2.2 to 2.9 ps at tt on the bare array
       (``doc/array.rst``) stays a design aid.
   * - R2-4
     - A macro of about 2,100 transistors over 840 ns a corner takes about 230 s before
       parasitics and 6 to 8 minutes with them, against the 4 minutes budgeted.
     - medium
     - CI calibration reads codes only up to the one above the first clean code, the
       retention bench writes only the corner words, and the budget is taken from a
       timed extracted transient once the write side exists.
     - Measured on the write-path bench (``doc/periphery.rst``, section "Write path"): the
       extracted write side takes about 2 core-seconds per simulated ns, 55.3 core-minutes
       for nine runs of 190 ns on commit ``c415cba``. At that rate the macro's calibration and
       24-cycle pattern, about 840 ns a corner, would take at least 28 core-minutes a corner
       and about 2.3 hours for five corners, against 4 a corner in the budget. Still open: the
       pattern bench must be cut (fewer cycles or corners in CI, a larger quiet step)
       before it can run in CI. The retention bench is not built yet.
   * - R2-5
     - At about 3.1 nA for each off pfet_01v8 at ff and 85 C, regular-Vt periphery
       logic leaks about 1 uA, and 16 lvt replica access devices with Q at VSS add 25%
       to the array's leakage.
     - medium (stretch row)
     - Gate primitives that take threshold flavours, hvt pfets off the read path,
       stacked or lengthened nfets where they are off in standby, load-only replica
       cells with Q at VDD, and a periphery budget by device count before layout.
     - The load-only replica cells hold Q at VDD with the access gate at VSS
       (``bitcell7t_replica_load``, ``doc/array.rst``). The gate primitives take their
       flavours, every pfet of the library is hvt, and the standby table sums the off
       devices of ``rowdec16``, ``ctrl``, ``precharge`` and ``writedrv`` by kind
       (``study/periphery/standby.csv``). The four blocks leak 0.38 nA at tt and 9.8 nA at
       ff and 85 C. An off nfet_01v8 of 0.42 um leaks 11.4 pA at ff and 85 C, so no nfet
       needed stacking or a longer gate. Not built yet: the read-side blocks and the
       standby bench of the macro.
   * - R3-1
     - The CI plan counted KLU twice and left out runs that the plan requires (the access
       bench's calibration at 1.8 V, a CE-low cycle in each standby run, the schematic hazard
       tests and the retention negative control), so CI would take 74 to 95 minutes on two
       cores.
     - high
     - The budget starts from the measured time of today's flow, carries the missing runs and
       gives the pattern 7 core-minutes a corner, with the bench period, the trim range, a
       fine step only where a figure is read and short schematic hazard runs as the levers,
       each held against a fixed 10 ps run.
     - Measured for the flow as it stands: ``.ci/run`` on a clean clone of commit
       ``1e3a5a5`` under ``taskset -c 0,1`` took 37 minutes 9 seconds (67 core-minutes), 10.1
       minutes of it in pytest and 25.3 minutes in sign-off's spec check, which runs the
       trimstep bench ten times. The budget's lines for what now exists add up to 41
       core-minutes (21 for the earlier flow, 6 for the new cells, 1 for trimdelay, 11 for
       trimstep and 2 for the trim fault), and most of the difference is the trimstep bench,
       47 core-minutes against its 11 (``doc/periphery.rst``, section "Read side"). The hazard tests are short schematic
       runs. Not built yet: the pattern, access, standby and retention benches whose cost the
       rest of the budget holds, and the two-period cost measurement of the macro.
   * - R3-2
     - Five core-minutes for the trimstep line leave 30 core-seconds a run, about 38 ns of
       the extracted column, while 128 bitline times at the 20 ns period need 320 ns.
     - high
     - The trimstep bench drives WL from ideal sources at a read period of about 5 ns and steps
       TRIM through the codes twice over 16 reads, about 80 ns a run and 11 core-minutes for
       the line.
     - The trimstep bench reads 16 words from ideal word lines at a 6 ns period (98 ns a run)
       and steps TRIM through the codes twice. Its measured cost is in ``doc/periphery.rst``,
       section "Read side", and is above the 11 core-minutes of the line.
   * - R3-3
     - A bench that starts from an operating point with CLK low and the registers at a middle
       address with WE high has WL, W and the write drivers of that word on from t = 0, so the
       word takes the registered data before the first edge.
     - medium
     - With CLK low every WL, W, DWL and RWL and the write-driver enable is low whatever the
       registers hold: the access clock is cleared while CLK is low and gated by the
       registered CE.
     - ``ctrl`` follows TA with a latch that is open while CK is low, so ACLK is low at any
       operating point with CLK low (``doc/periphery.rst``, section "ctrl").
       ``tests/test_ctrl.py`` starts its unit-delay model from every TA and TB. The write-path
       bench fails a run in which a row line or WDE reaches 10% of VDD before the first edge
       or in a CE-low cycle, and the extracted runs at nine points stay below 3 mV. The
       operating-point and supply-ramp runs (section "Row lines from an operating point")
       flip 6 bits of word 5 on the earlier ``ctrl`` and none on this one. RWL is gated by ACLK,
       and the write-path and power-up post scripts hold it low with DWL. Not built yet: the
       retention deck, which must check the same lines from t = 0.
