# Standby leakage of the periphery

`standby.csv` holds the standby leakage of every periphery block built so far (`rowdec16`,
`ctrl`, `precharge` and `writedrv`), worked out two ways. The first is a count: every
transistor of a block's schematic netlist is classified at the block's standby operating point,
and the devices that leak from VDD to VSS are multiplied by the leakage of one device of their
kind. The second is the supply current of the whole block at the same operating point. The count
tells us where the current goes, and the block's own figure checks the count. The table ends
with the sum of the blocks against the periphery's standby budget.

## Standby state

In standby CLK is stopped low and CE is low. After the last falling edge of CLK, `ctrl` holds
ACLK, WEN, DWL, WDE and PCHB low, so the row decoder is idle, the write drivers are released and
the precharge holds every bitline at VDD. The registers keep the last value they took, which is
still on their inputs, so each block is run in at least two held states wherever it has
registers or data.

| Block | Inputs in standby | States in the table |
|---|---|---|
| `rowdec16` | `CK`, `ACLK`, `WEN` low, `ADDR[3:0]` at the held address | `a0`, `a9` (address 0 and 9) |
| `ctrl` | `CLK`, `CE` low, `DWLF` low (DWL's level), `WE` and `DIN[7:0]` at the held values | `d00` (DIN 00, WE 0, TA 0), `d55` (DIN 55, WE 1, TA 1) |
| `precharge` | `PCHB` low, bitlines and `RBL` left to the pull-ups | `standby` |
| `writedrv` | `WDE` low, `D[7:0]` at the registered data, bitlines at VDD | `d00`, `d55` (D 00 and 55) |

In `ctrl` the toggle register TA and the follow register TB hold equal values, because TB
takes TA on every falling edge and TA only toggles at an edge where CE is high. The two states of `ctrl` take
both values of TA. For `writedrv`, `d00` is the worst of all 256 data words, because a column
with D at 0 leaks more than one with D at 1 at both corners (its pass gate then has VDD
across it).

## Benches

`benches/device_leakage.sp` gives the leakage of one device of every kind in the gate library,
with the bulk at its rail. An off device has Vgs = 0 and VDD across its channel. A reversed
device has no channel bias, both diffusions at the rail opposite its bulk and its gate at the
bulk's rail. This is the bias of the pfet of an open transmission gate whose sides are both low
(and of the nfet when they are both high). The deck also measures the regular `pfet_01v8` at
0.42/0.15 um, which the library does not use, to show what the hvt pfets save.

Each block has its own bench, `benches/<block>_standby.sp`, which is the DC operating point of
the block's schematic alone in standby. It prints the current from VDD and writes every node
voltage. `standby.py` refuses an operating point in which a register or an output is not at the
level that the state gives.

| Bench | Held state | Checked nodes |
|---|---|---|
| `rowdec16_standby.sp` | `.nodeset` on the slave latch of each register | registers, `PA0` to `PB3`, every `WL`, `W` and `WB` |
| `ctrl_standby.sp` | `.nodeset` on the slave latches of the data, WE and toggle registers and on the master latch of the follow register | `D[7:0]`, `WEQ`, `TA`, `TB`, `CK`, `ACLK`, `WEN`, `DWL`, `PCHB`, `WDE` |
| `precharge_standby.sp` | none | `PCHB`, every bitline and `RBL` |
| `writedrv_standby.sp` | none | `WDE`, `WDEB`, each driver's output `WD`, every bitline |

The follow register of `ctrl` is clocked by CKN, which is high in standby, so its master latch
is the closed one and carries the nodeset. In `writedrv_standby.sp` the bitlines sit on their
own source at VDD, which stands in for the precharge. Its current is added to the current from
VDD, because in the macro the pull-ups supply it from VDD.

Every deck sets gmin to 1e-18 S. At the default 1e-12 S, gmin adds 1.8 pA at every reversed
junction, which is forty times the off current of a 0.42 um nfet at tt.
`tests/test_standby.py` reruns the device deck, `rowdec16` at `a0` and `ctrl` at `d00` with a
tenth of the gmin and requires every figure within 1 %. It does so at tt only, because gmin adds
the same current at every corner and the tt figures are the smaller ones.

## Classification

A device's gate drive is Vgs for an nfet, taken from the lower of its two channel terminals, and
Vsg for a pfet, taken from the higher one. Voltages within 10 mV of a limit count as at the
limit. 10 mV moves a subthreshold current by about 30 % at 27 C.

| State | Gate drive | Channel bias | In the sum |
|---|---|---|---|
| on | above 10 mV | any | no |
| off | within 10 mV of 0 | within 10 mV of VDD | yes, times the off figure |
| reversed | below -(VDD - 10 mV) | 10 mV or less | yes, times the reversed figure |
| idle | otherwise | 10 mV or less | no |
| stacked | 10 mV or less | otherwise | no |

Stacked devices are the off devices in the NAND2 and NAND3 pull-down stacks that have an
intermediate node on their source or drain. As an example, take the WL gate of row 1 at address
0, with `PA1` and `ACLK` low and `PB0` high. Its two inner nodes sit at 39 mV at tt, so the
device gated by `ACLK` sees a gate drive of -39 mV and the one gated by `PA1` has only 39 mV
across it. A stack carries one current, and with two or three off devices in series it is far
below that of a single off device, so the stacked devices are counted but not summed.

The states are taken from the tt operating point for both corners. `standby.py` requires every
device in the sum to be in the same state at ff, 85 C. The only changes there are stack bottoms
that go from idle to stacked (18 in `rowdec16` at both addresses and 2 in `ctrl` at `d00`).

The sum must agree with the block's own current within a factor of 1.1 either way. The sum
leaves out the stacked devices and runs about 1 % under the block, and 1.1 still catches a
doubled or halved sum. Where both figures are 0.01 pA or less they agree as they stand. This is
half the smallest figure of one device, and it covers `precharge`, which has no device in the
sum.

## Results

The table was made with

    python3 study/periphery/standby.py

on the commit named in its first line. On commit `e5f67e9` the sixteen ngspice runs and the
script took 111 core-seconds and 23 s of wall time on eight cores. `tests/test_standby.py` reruns all of them and three more at the lower
gmin in about 86 s on two cores, so the table must be remade whenever a bench, a gate or a block
changes.

| Column | Content |
|---|---|
| `block`, `state` | block and held state, as in the first table |
| `model`, `w_um`, `l_um` | device kind, or `total` and `block` for the state's two summary rows |
| `devices` | devices of the kind in the block |
| `on`, `off`, `reversed`, `stacked`, `idle` | devices in each state at the tt operating point |
| `leak_off_*_pa`, `leak_reversed_*_pa` | one device's leakage from `device_leakage.sp`, at tt and at ff, 85 C |
| `sum_*_pa` | off and reversed devices times their figures; in the `block` row, the block's own current from VDD |

The last rows hold the budget. A block's `worst` row gives the larger of the sum and the block's
own current in its worst state (two states separated by `/` are the worst at tt and at ff, 85 C
in this order), and its `share` row the block's part of the budget. The `periphery` rows give
the sum of the `worst` rows and the budget, and the `unbuilt` rows the share of the blocks not
built yet and what the built ones leave of the budget.

Device figures (the same in every run):

| Device | W/L (um) | Off, tt (pA) | Off, ff 85 C (pA) | Reversed, tt (pA) | Reversed, ff 85 C (pA) |
|---|---|---|---|---|---|
| `nfet_01v8` | 0.42/0.15 | 0.0452 | 11.39 | 0.020 | 0.020 |
| `nfet_01v8` | 0.65/0.15 | 0.141 | 17.77 | 0.020 | 0.020 |
| `pfet_01v8_hvt` | 0.42/0.15 | 2.262 | 16.25 | 4.517 | 3.796 |
| `pfet_01v8_hvt` | 0.63/0.15 | 1.444 | 36.42 | 2.873 | 2.979 |
| `pfet_01v8` | 0.42/0.15 | 14.52 | 3138 | 2.321 | 1.233 |

Note that the hvt pfet's off current at tt does not scale with W (the 0.42 um device leaks
more than the 0.63 um one). The schematic netlists give no diffusion areas, so each reversed
diffusion leaks a fixed 10 fA in the models instead of a current scaled to the drawn diffusion,
as the two nfet rows show. No extracted netlist was run.

Block totals:

| Block | State | Devices on, off, reversed, stacked, idle | Sum tt (pA) | Block tt (pA) | Sum ff 85 C (pA) | Block ff 85 C (pA) |
|---|---|---|---|---|---|---|
| `rowdec16` | `a0` | 292, 180, 8, 66, 54 | 185.4 | 187.2 | 4898 | 4949 |
| `rowdec16` | `a9` | 292, 180, 8, 66, 54 | 188.2 | 190.0 | 4948 | 4999 |
| `ctrl` | `d00` | 210, 157, 21, 18, 56 | 158.4 | 159.3 | 3824 | 3849 |
| `ctrl` | `d55` | 211, 156, 21, 19, 55 | 161.1 | 163.4 | 3910 | 3964 |
| `precharge` | `standby` | 18, 0, 0, 0, 0 | 0 | 0.0026 | 0 | 0.0027 |
| `writedrv` | `d00` | 18, 34, 0, 0, 0 | 24.68 | 24.68 | 838.8 | 838.8 |
| `writedrv` | `d55` | 18, 26, 4, 0, 4 | 18.80 | 18.81 | 647.6 | 647.6 |

In `rowdec16` the off pfets of the WL and W drivers, which hold their outputs low, carry about
three fifths of the sum at both corners. Each register's four hold inverters have one device off
whatever the address.

In `ctrl` the ten input registers with their hold inverters and the follow latch hold 314 of the
462 devices. The six NAND3 gates that load the replica lines RA and RB come next. Both lines are high in
standby, so the loads' outputs are low and their 18 pfets (0.42 um hvt) are off with VDD across
them. They leak 40.7 pA at tt, a quarter of the block, and 292 pA at ff, 85 C. The seven clock
and timing drivers (two for CK, and ACLK, DWL, WEN, WDE and PCHB) add about a fifth at ff, 85 C.

In `precharge` every pull-up is on and the bitlines sit at VDD, so no device is in the sum and
the block's own current is 2.6 fA. The bitline leakage of the array flows from VDD through these
pull-ups, but it is counted in the array's budget, because `benches/cell_leakage.sp` holds the
cell's bitline at VDD and counts every path from VDD and from the bitline. The part of
`writedrv`'s leakage that enters from the bitlines is counted with `writedrv`.

In `writedrv` each column with D at 0 has its pass gate off with VDD across it, and the pfet of
its output inverter off. At `d00` these carry 98 % of the sum at tt and 86 % at ff, 85 C. Of
the block's current at `d00`, 1.2 pA at tt and 422 pA at ff, 85 C (half) enter from the
bitlines.

## Budget

The periphery's standby budget is 50 nA at tt and 800 nA at ff, 85 C, for every periphery block
together. Each block takes the fraction of it that its devices make of the periphery's. The
blocks not built yet are estimated at 216 devices (sense with output registers), 10 (replica
periphery) and 60 (trimdelay), 286 in all. With the 1132 devices built so far the periphery
holds 1418, so for example

    share of rowdec16 = 600 / 1418 = 0.4231
    tt:        0.4231 x  50 nA =  21.16 nA
    ff, 85 C:  0.4231 x 800 nA = 338.5 nA

A block's figure is the larger of its sum and its own current in its worst state.

| Block | Devices | Worst state | Figure tt (nA) | Share tt (nA) | Figure ff 85 C (nA) | Share ff 85 C (nA) |
|---|---|---|---|---|---|---|
| `rowdec16` | 600 | `a9` | 0.190 | 21.16 | 4.999 | 338.5 |
| `ctrl` | 462 | `d55` | 0.163 | 16.29 | 3.964 | 260.6 |
| `precharge` | 18 | `standby` | 2.6e-6 | 0.635 | 2.7e-6 | 10.16 |
| `writedrv` | 52 | `d00` | 0.025 | 1.834 | 0.839 | 29.34 |
| periphery so far | 1132 | | 0.378 | 50 | 9.803 | 800 |
| sense, replica, trimdelay | 286 | | | 10.08 | | 161.4 |

Every block meets its share at both corners, by a factor of 35 or more (`writedrv` at ff,
85 C). The built periphery uses 0.378 nA at tt and 9.80 nA at ff, 85 C, so 49.6 nA and
790.2 nA of the budget are left for sense, replica and trimdelay, well over their shares by
device count.
