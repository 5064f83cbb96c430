# alsike-arrays

`sram16x8` is a 16-word by 8-bit SRAM macro for always-on retention memory in a sensor
microcontroller, built on the SKY130 1.8 V devices. Its bitcell is a single-ended 7T cell: one
access nfet to a single bitline, two inverters, and a transmission gate that the Write line opens
so that a write does not fight the feedback. Low standby current and safe retention at a reduced
supply matter more here than speed. The macro is drawn with `alsike`, our Python library of
layout primitives, which places devices from Magic's sky130 generators with klayout.db and
wires them. The specification states its figures at 27 C and its fast-corner standby at 85 C,
so the macro is specified from 27 C to 85 C, with VDD from 1.62 V to 1.8 V (1.0 V for
retention). It is not specified below 27 C, and at -40 C a write of 1 can fail
(`doc/periphery.rst`, section "Write path").

What exists today is the bitcell `bitcell7t`, with the threshold flavours that the DOE-ILP
study of `study/doe/` chose (`doc/doe.rst`), its schematic, layout and read SNM bench, its
replica and dummy variants, the 16x8 array `array16x8` with its replica column, strap
row and dummy row (`doc/array.rst`), the gate primitives of the library, the row decoder
`rowdec16` with its address registers, the control block `ctrl`, the precharge row
`precharge`, the write drivers `writedrv`, and the read side: the sense row `sense` with its
output registers, the replica inverter `replica` and the trim delay `trimdelay`, with the trim
calibration arithmetic (`doc/periphery.rst`). The assembled macro and the rest of its views and
benches are listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | installs the Python packages if one is missing, then builds every netlist and layout from source into `build/` |
| `make test` | runs pytest, then `signoff run signoff/sram16x8.toml`, then prints `signoff/pending` |
| `make column` | reruns the column bench of the array over the replica count, the corners and 40 mismatch samples (outside CI, about 75 core-minutes) and the choice of the replica count |
| `make periphery` | reruns the decode bench of `rowdec16` into the extracted array at the five corners (outside CI, about 40 core-minutes), the write-path bench of the extracted write side at the five corners, the standby leakage table of the periphery, and the trimdelay and trimstep benches at the five corners with their cost |
| `make readpath` | reads the checkerboard at every trim code on the extracted read side at the five corners and at ss with 1.62 V (outside CI), and calibrates from the pass tables |
| `make doe` | reruns the full flavour factorial of the bitcell (outside CI, about 42 core-minutes), then the flavour choice |

`.ci/run` installs the Python packages (and `make`, `patch` and `rsync` if they are missing),
gives the run an empty HOME and calls `make test`.

## Sign-off

Sign-off is the machine's `signoff` command. Only a last line of `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which the
test command prints. The limits files under `signoff/` are copies of the locked ones and are
renewed with `rsync -rl --exclude pending ../shared/lock/ .` from the project root.

## Tools

| Tool | Used for |
|---|---|
| xschem 3.4 | schematics, symbols and their netlists |
| Magic 8.3 | the sky130 device generators, and extraction inside `signoff` |
| KLayout 0.30 (klayout.db in Python) | placement and wiring, DRC inside `signoff` |
| netgen | LVS inside `signoff` |
| ngspice 45 | benches, on `libs.tech/combined/sky130.lib.spice` of the PDK |
| `signoff` | DRC, LVS, extraction, the specification table and the planted faults |
| Python 3.11 | klayout, numpy, scipy, pandas, jinja2, pytest |

The PDK is found through `PDK_ROOT`, which must hold `sky130A`. Every Python package that
the requirements name is served, so none is replaced.

## Layout

| Path | Contents |
|---|---|
| `alsike/layout/` | kit layers and rules, the Magic device cache, drawing helpers, via stack, port labels and the layout primitives, the gates among them |
| `alsike/measure/` | SNM and write margin from the bench's sweeps, the noise-source comparison, the decode check of `rowdec16`, the write-path check, the trim calibration and the read-side figures |
| `alsike/doe/` | the DOE-ILP method and the flavour study runner |
| `alsike/xschem.py` | xschem schematics and symbols typed out from a list of instances |
| `cells/bitcell7t/` | device table with the flavour choice (`cell.py`), schematics, symbols, netlist rule and layout script of the bitcell and its replica and dummy variants |
| `cells/array16x8/` | floorplan, netlist script with the netlist it types out, and layout script of the array |
| `cells/gates/` | the gate sizes of the periphery (`library.py`), the script that types out their schematics and symbols, and their layout script |
| `cells/rowdec16/` | the decoder's logic and nets (`decoder.py`), the script that types out its schematic and symbol, and its layout script |
| `cells/ctrl/`, `cells/precharge/`, `cells/writedrv/`, `cells/sense/`, `cells/replica/`, `cells/trimdelay/` | each block's gate list, the script that types out its schematic and symbol, and its layout script |
| `benches/` | ngspice decks |
| `study/doe/` | the flavour study: netlist variants, runner, the factorial table, and the choice with its report |
| `study/array/` | the column bench over the replica count, corners and mismatch, and its tables |
| `study/readpath/` | the read-path bench at the five corners and its pass tables |
| `study/periphery/` | the decode bench of `rowdec16` at the five corners, the array's row line loads, the write-path bench at the five corners, and the standby leakage table |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review table and bench reports |
| `tests/` | pytest; `tests/cases` holds our own inputs, `tests/faults` the planted faults |
