"""Gate sizes of the periphery: every size that a block uses, and one of each kind."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alsike.layout import gates  # noqa: E402

# Off the read path the pfets are hvt, the library default.
INV = gates.inverter(wp=0.63)                # inside the flip-flop
TG = gates.tgate(wp=0.63)                    # inside the flip-flop
DFF = gates.dff(wp=0.63)
INPUT_DFF = gates.dff(wp=0.63, hold=4)       # ADDR, DIN, WE and CE registers
LATCH = gates.latch(wp=0.63)                 # follow latch of the access clock in ctrl
NAND2 = gates.nand2()                        # predecoders
NAND3 = gates.nand3(wn=0.65, wp=0.42)        # row gates
DRIVER = gates.inverter(wp=0.63, fingers=2)  # predecoded lines, W and WB
WL_DRIVER = gates.inverter(wp=0.63, fingers=3)
NOR2 = gates.nor2()                          # access window in ctrl
PRECHARGE = gates.pullup(wp=0.63, fingers=2)
WRITE_INV = gates.inverter(wn=0.65, wp=0.63)  # write driver, with WRITE_TG in series
WRITE_TG = gates.tgate(wn=0.65, wp=0.63)
# read path: regular pfets, for the sense trip point and the speed of the trim delay
SENSE = gates.skewed(stack=4, fingers=4)     # sense and replica inverters, trip above half supply
STARVED = gates.starved(weak=0.25)           # one stage of the trim delay
FILL = gates.filler(1)
FILL2 = gates.filler(2)
COLUMN_GAP = gates.gap(0.27)                 # array column pitch 4.27 um past whole columns

GATES = {g.name: g for g in (INV, TG, DFF, INPUT_DFF, LATCH, NAND2, NAND3, NOR2, DRIVER, WL_DRIVER, PRECHARGE, WRITE_INV, WRITE_TG,
                             SENSE, STARVED, FILL, FILL2, COLUMN_GAP)}
# cells that sign-off checks on their own; a filler has no devices to compare
SIGNED = [name for name, g in GATES.items() if g.kind != "fill"]
