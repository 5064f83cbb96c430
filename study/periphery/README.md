# Standby leakage of the periphery

`standby.csv` holds the standby leakage of every periphery block (`rowdec16`, `ctrl`,
`precharge`, `writedrv`, `sense`, `replica` and `trimdelay`), worked out two ways. The first is a count: every
transistor of a block's schematic netlist is classified at the block's standby operating point,
and the devices that leak from VDD to VSS are multiplied by the leakage of one device of their
kind. The second is the supply current of the whole block at the same operating point. The count
tells us where the current goes, and the block's own figure checks the count. The table ends
with the sum of the blocks against the periphery's standby budget.

## Standby state

In standby CLK is stopped low and CE is low. After the last falling edge of CLK, `ctrl` holds
ACLK, WEN, DWL, RWL, WDE and PCHB low, so the row decoder is idle, the write drivers are
released and the precharge holds every bitline and RBL at VDD, which holds RE and SAE low. The registers keep the last value they took, which is
still on their inputs, so each block is run in at least two held states wherever it has
registers or data.

| Block | Inputs in standby | States in the table |
|---|---|---|
| `rowdec16` | `CK`, `ACLK`, `WEN` low, `ADDR[3:0]` at the held address | `a0`, `a9` (address 0 and 9) |
| `ctrl` | `CLK`, `CE` low, `DWLF` low (DWL's level), `WE` and `DIN[7:0]` at the held values | `d00` (DIN 00, WE 0, TA 0), `d55` (DIN 55, WE 1, TA 1) |
| `precharge` | `PCHB` low, bitlines and `RBL` left to the pull-ups | `standby` |
| `writedrv` | `WDE` low, `D[7:0]` at the registered data, bitlines at VDD | `d00`, `d55` (D 00 and 55) |
| `sense` | `SAE` low, bitlines at VDD, registers at the last word read | `dout00`, `doutff` (DOUT 00 and FF) |
| `replica` | `RBL` at VDD | `standby` |
| `trimdelay` | `RE` low, `TRIM[2:0]` static | `t0`, `t7` (codes 0 and 7) |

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
0.42/0.15 um, which the library does not use, to show what the hvt pfets save, and the regular
devices of the read path: `pfet_01v8` at 0.63/0.15 um and both devices at 0.42/0.25 um.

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
| `sense_standby.sp` | `.nodeset` on the slave latch of each output register | `SAE`, every bitline, each sense output `SO`, each register's master node and Q, every `DOUT` |
| `replica_standby.sp` | none | `RBL`, `RE` |
| `trimdelay_standby.sp` | none | `RE`, `TRIM`, `TRIMB`, every stage output `S`, `SAEN`, `SAE` |

The follow register of `ctrl` is clocked by CKN, which is high in standby, so its master latch
is the closed one and carries the nodeset. In `writedrv_standby.sp`, `sense_standby.sp` and
`replica_standby.sp` the bitlines and RBL sit on their own source at VDD, which stands in for
the precharge. Its current is added to the current from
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

on the commit named in its first line. On commit `ac392ef` the 26 ngspice runs and the script
took 136 core-seconds and about 70 s of wall time with two jobs. `tests/test_standby.py` reruns all of them and three more at the lower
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
| `pfet_01v8` | 0.63/0.15 | 116.9 | 13200 | 2.500 | 2.655 |
| `nfet_01v8` | 0.42/0.25 | 0.2541 | 14.61 | 0.020 | 0.020 |
| `pfet_01v8` | 0.42/0.25 | 2.965 | 37.46 | 5.695 | 4.125 |

Note that neither pfet's off current scales with W. The hvt device of 0.42 um leaks more than
the one of 0.63 um at tt, and the regular device of 0.63 um eight times as much as the one of
0.42 um. The schematic netlists give no diffusion areas, so each reversed
diffusion leaks a fixed 10 fA in the models instead of a current scaled to the drawn diffusion,
as the two nfet rows show. No extracted netlist was run.

Block totals:

| Block | State | Devices on, off, reversed, stacked, idle | Sum tt (pA) | Block tt (pA) | Sum ff 85 C (pA) | Block ff 85 C (pA) |
|---|---|---|---|---|---|---|
| `rowdec16` | `a0` | 292, 180, 8, 66, 54 | 185.4 | 187.2 | 4898 | 4949 |
| `rowdec16` | `a9` | 292, 180, 8, 66, 54 | 188.2 | 190.0 | 4948 | 4999 |
| `ctrl` | `d00` | 216, 161, 21, 18, 58 | 162.8 | 163.8 | 3951 | 3976 |
| `ctrl` | `d55` | 217, 159, 21, 21, 56 | 165.4 | 167.8 | 4019 | 4075 |
| `precharge` | `standby` | 18, 0, 0, 0, 0 | 0 | 0.0026 | 0 | 0.0027 |
| `writedrv` | `d00` | 18, 34, 0, 0, 0 | 24.68 | 24.68 | 838.8 | 838.8 |
| `writedrv` | `d55` | 18, 26, 4, 0, 4 | 18.80 | 18.81 | 647.6 | 647.6 |
| `sense` | `dout00` | 120, 120, 8, 0, 24 | 3848 | 3848 | 424700 | 424400 |
| `sense` | `doutff` | 120, 104, 16, 0, 32 | 3802 | 3802 | 423700 | 423400 |
| `replica` | `standby` | 4, 4, 0, 0, 0 | 467.8 | 467.8 | 52780 | 52750 |
| `trimdelay` | `t0` | 49, 21, 0, 0, 28 | 823.4 | 823.4 | 92600 | 92490 |
| `trimdelay` | `t7` | 49, 21, 0, 0, 28 | 827.6 | 827.6 | 92680 | 92420 |

In `rowdec16` the off pfets of the WL and W drivers, which hold their outputs low, carry about
three fifths of the sum at both corners. Each register's four hold inverters have one device off
whatever the address.

In `ctrl` the ten input registers with their hold inverters and the follow latch hold 314 of the
474 devices. The six NAND3 gates that load the replica lines RA and RB come next. Both lines are high in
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

In `sense` and `replica` every pfet of the sense inverters (four regular 0.63 um devices each)
is off with its bitline at VDD, and in `trimdelay` the input pfet of each starved stage whose
input is high. These regular pfets carry 97 % or more of each block's sum at both corners.

## Budget

The periphery's standby budget is 50 nA at tt and 800 nA at ff, 85 C, for every periphery block
together. Each block takes the fraction of it that its devices make of the periphery's 1522, so
for example

    share of rowdec16 = 600 / 1522 = 0.3942
    tt:        0.3942 x  50 nA =  19.71 nA
    ff, 85 C:  0.3942 x 800 nA = 315.4 nA

A block's figure is the larger of its sum and its own current in its worst state. `standby.py`
still takes an estimate for a block that is not built yet (its `unbuilt` rows), and none is
left.

| Block | Devices | Worst state | Figure tt (nA) | Share tt (nA) | Figure ff 85 C (nA) | Share ff 85 C (nA) |
|---|---|---|---|---|---|---|
| `rowdec16` | 600 | `a9` | 0.190 | 19.71 | 4.999 | 315.4 |
| `ctrl` | 474 | `d55` | 0.168 | 15.57 | 4.075 | 249.1 |
| `precharge` | 18 | `standby` | 2.6e-6 | 0.591 | 2.7e-6 | 9.461 |
| `writedrv` | 52 | `d00` | 0.025 | 1.708 | 0.839 | 27.33 |
| `sense` | 272 | `dout00` | 3.848 | 8.936 | 424.7 | 143.0 |
| `replica` | 8 | `standby` | 0.468 | 0.263 | 52.78 | 4.205 |
| `trimdelay` | 98 | `t7` | 0.828 | 3.219 | 92.68 | 51.51 |
| periphery | 1522 | | 5.526 | 50 | 580.1 | 800 |

The periphery meets its budget at both corners, and `rowdec16`, `ctrl`, `precharge` and
`writedrv` meet their shares by a factor of 32 or more. `replica` is over its share at both
corners, and `sense` and `trimdelay` at ff, 85 C, because of their regular pfets. The four cases
are listed in `signoff/pending`, and `tests/test_standby.py` expects them to fail while they are.
