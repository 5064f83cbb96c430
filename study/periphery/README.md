# Standby leakage of the periphery

`standby.csv` holds the standby leakage of `rowdec16` worked out two ways. The first is a
count: every transistor of the schematic netlist is classified at the block's standby operating
point, and the devices that leak from VDD to VSS are multiplied by the leakage of one device of
their kind. The second is the supply current of the whole block at the same operating point. The
count tells us where the current goes, and the block's own figure checks the count.

In standby the clock is stopped and the registers hold the last address they took, which is
still on their inputs. We ran two addresses, 0 and 9, because the register and predecoder states
differ between them.

| Input | Standby level |
|---|---|
| `CK` | low |
| `ACLK`, `WEN` | low |
| `ADDR[3:0]` | the held address |
| `VDD` | 1.8 V |

## Benches

`benches/device_leakage.sp` gives the leakage of one device of every kind in the gate library,
with the bulk at its rail. An off device has Vgs = 0 and VDD across its channel. A reversed
device has no channel bias, both diffusions at the rail opposite its bulk and its gate at the
bulk's rail. This is the bias of the pfet of an open transmission gate whose sides are both low
(and of the nfet when they are both high). The deck also measures the regular `pfet_01v8` at
0.42/0.15 um, which the library does not use, to show what the hvt pfets save.

`benches/rowdec16_standby.sp` is the DC operating point of the whole schematic in standby. It
prints the current from VDD and writes every node voltage. The register state is set with a
`.nodeset` on the slave latch of each flip-flop, and `standby.py` refuses an operating point in
which a register, a predecoded line (`PA0` to `PB3`), a `WL` or a `W` is not at the level that
the address gives, or a `WB` is not high.

Both decks set gmin to 1e-18 S. At the default 1e-12 S, gmin adds 1.8 pA at every reversed
junction, which is forty times the off current of a 0.42 um nfet at tt. `tests/test_standby.py`
reruns the device deck and the block at address 0 with a tenth of the gmin and requires every
figure within 1 %.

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
below that of a single off device, so the stacked devices are counted but not summed. The sum
falls short of the block's figure by about 1 %, which bounds what the stacks carry.

The states are taken from the tt operating point for both corners. `standby.py` requires every
device in the sum to be in the same state at ff, 85 C, and at both addresses the only changes
there are 18 stack bottoms that go from idle to stacked.

## Results

The table was made with

    python3 study/periphery/standby.py

on the commit named in its first line, with the flip-flop's pfets at 0.63 um (`dff_n420_p630`).
The six ngspice runs took 78 core-seconds and 21 s of wall time on 8 cores.
`tests/test_standby.py` takes about 23 s and reruns all of them, so the table must be remade
whenever a bench, a gate or the decoder changes.

| Column | Content |
|---|---|
| `addr` | held address |
| `model`, `w_um`, `l_um` | device kind, or `total` and `block` for the address's two summary rows |
| `devices` | devices of the kind in `rowdec16` |
| `on`, `off`, `reversed`, `stacked`, `idle` | devices in each state at the tt operating point |
| `leak_off_*_pa`, `leak_reversed_*_pa` | one device's leakage from `device_leakage.sp`, at tt and at ff, 85 C |
| `sum_*_pa` | off and reversed devices times their figures; in the `block` row, the block's own current from VDD |

Device figures (the same at both addresses):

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

Block totals (568 devices, of which 276 on, 164 off, 8 reversed, 66 stacked and 54 idle at both
addresses):

| Address | Corner | Sum (pA) | Block (pA) | Sum / block |
|---|---|---|---|---|
| 0 | tt, 27 C | 173.5 | 175.2 | 0.990 |
| 0 | ff, 85 C | 4515 | 4567 | 0.989 |
| 9 | tt, 27 C | 176.3 | 177.9 | 0.991 |
| 9 | ff, 85 C | 4565 | 4617 | 0.989 |

The off pfets of the WL and W drivers, which hold their outputs low, carry about two thirds of
the sum at both corners, and the four registers about a sixth. The test requires the sum within
a factor of 1.1 of the block either way.

## Budget

The periphery's standby budget is 50 nA at tt and 800 nA at ff, 85 C, for every periphery block
together. `rowdec16` takes the fraction of it that its devices make of the periphery's. The
blocks not built yet are estimated at 9 devices (precharge), 48 (writedrv), 216 (sense with
output registers), 10 (replica periphery), 60 (trimdelay) and 150 (ctrl), 493 in all.

    share = 568 / (568 + 493) = 0.5353
    tt:        0.5353 x  50 nA =  26.77 nA
    ff, 85 C:  0.5353 x 800 nA = 428.3 nA

The largest figure of the table, sum or block, is 0.178 nA at tt and 4.62 nA at ff, 85 C, so
`rowdec16` meets its share at both corners, by a factor of about 150 at tt and 90 at ff, 85 C.
