# Grats

Grats sizes, generates and signs off a 4x4 analog crosspoint tile on SKY130
(sky130A) and IHP SG13G2 (ihp-sg13g2). Each crosspoint is a T-switch (series,
shunt, series) whose ON gate drive tracks a slow signal with a fixed positive
offset, so that Ron stays flat over the signal range. The drive comes
through a slew-limited follower, so a full-range signal at 1 MHz is not
tracked and Ron moves over its cycle. The tile holds a state
latch per cell, a 2+2 address decoder with write and read-back, and a guard
ring around every driver.

## 1. Status

The T-switch cell is built on both kits and passes DRC, LVS, extraction and
the LEF check, and the ron and ac benches run on its extracted netlist. On
SKY130 its series pair is body tied in an isolated p-well, and its driver
and the switch cell (T-switch and driver) are built and signed off, with the
benches run on the extracted switch cell. A Monte Carlo bench runs a pair of
extracted SKY130 switch cells; with the driver sized for matching, the pair's
Ron matching meets its rows at tt and still misses them at ss_hot. Both kits'
cells are drawn by one
circuit file through a kit-neutral drawing interface. On
SG13G2 the project's own LU.b and wide-metal spacing scripts run on every
build. Everything not yet built or not yet met is listed, with its reason,
in `signoff/pending`, which CI prints.

## 2. Set-up of a new machine

Two commands are needed. Both run from the repository's root.

| Command     | Result                                                          |
|-------------|-----------------------------------------------------------------|
| `make`      | installs the Python package in `.venv` and builds every kit     |
| `make test` | runs the tests (pytest), the fit and size comparisons, the own rule scripts and the sign-off of every configuration |

CI runs `.ci/run`, which installs its packages, calls `make` and `make test`
and prints `signoff/pending`.

## 3. Tools

Grats needs ngspice, Magic, Netgen and KLayout with the PDKs in `$PDK_ROOT`,
and the sign-off command `signoff`. The sign-off is `signoff run
signoff/NAME.toml`, and its last line decides: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## 4. Commands

The commands below are built. `verify` is not built yet, and `size` solves SKY130 only. Of the driver it solves the level-shift stack (two replicas, or one replica under an nfet_01v8_lvt element), I_LS, the follower's tails, its input stage for offset and its Miller capacitors for phase margin; the other devices are the kit's table.

| Command                                           | Result                            |
|---------------------------------------------------|-----------------------------------|
| `grats build --kit KIT --ports 4x4 --out DIR`     | SPICE, GDS and LEF of every built cell in DIR, and each cell's well junctions and footprint (`spice/CELL_wells.spice`) |
| `grats fit --kit KIT`                             | `fits/KIT.json`: device fits per corner, from batch ngspice sweeps |
| `grats fit --kit KIT --against FILE`              | a fresh fit compared with FILE by its fitted curves and data, in their units and within the kit's tolerances; exit 1 on a difference, exit 2 on a missing or unreadable file or key |
| `grats size --kit sky130A --ports 4x4 --ron 50 --flat 10% --iso 50dB@100MHz --bw 400MHz` | `sizes/sky130A.json`: series, shunt, level-shift stack and follower sizes from the fits, checked in ngspice; exit 1 where equations and ngspice differ by more than 10% |
| `grats size ... --against FILE`                   | a fresh solve compared with FILE, each figure in its own unit within the kit's tolerance; exit 1 on a difference, exit 2 on a missing or unreadable file or key |
| `.venv/bin/python benches/driver_run.py loop\|drive\|ron` | the driver's loop gain and phase margin, its supply current, and the switch cell's Ron on its own driver, at every point of `sizes/sky130A.json`; exit 1 on a miss |
| `.venv/bin/python benches/spread_run.py linear` | the follower offset and V_LS sigmas linearised over the driver's devices at tt, against the Monte Carlo record `tests/fixtures/spread_sky130A.json`; exit 1 where they lie over 35% apart |
| `.venv/bin/python benches/spread_run.py record build/signoff/sky130` | that record, written from a signoff run of the spread bench |
| `.venv/bin/python benches/spread_run.py current` | I_LS of the schematic switch cell in 30 fixed-seed samples of the kit's mismatch at tt; exit 1 where its sigma reaches 1.5% |
| `.venv/bin/python benches/mc_run.py linear build/signoff/sky130` | 3 sigma of the mc bench's pair difference at tt against the spread bench's sigmas times the Ron sensitivity to a 5 mV step of drive; exit 1 where they lie over 35% apart (run by `make test` after the sign-off) |
| `.venv/bin/python studies/driver_mismatch.py --only NAMES --check NAMES --record` | linearised sigmas and schematic checks (H1 to H6, loop, drive) of driver size candidates, merged into `studies/driver_mismatch.json`, outside CI |
| `signoff run studies/sky130_crossings.toml --only spec` | the ron and loop benches of the extracted SKY130 switch cell at the crossings, outside CI |
| `signoff run studies/sky130_offset_samples.toml --only spec` | the spread bench of the extracted SKY130 switch cell in 130 samples at tt, against the matched drive split, outside CI |

KIT is sky130A or ihp-sg13g2. Any other kit, or a malformed `--ports`, ends
with a one-line error, exit code 2 and no output folder.

## 5. Layout of the repository

| Path                 | Contents                                               |
|----------------------|--------------------------------------------------------|
| `grats/`             | the package: CLI, kits, circuits, layout, views        |
| `signoff/`           | sign-off configurations, locked limits, pending list   |
| `benches/`           | ngspice decks and their runner under signoff           |
| `rules/`             | own KLayout rule scripts for SG13G2                    |
| `studies/`           | configurations run outside CI, such as the crossings   |
| `netlists/`, `lef/`  | committed views, held equal to the built ones          |
| `fits/`              | fitted device data, written by `grats fit`             |
| `sizes/`             | solved sizes, written by `grats size`                  |
| `doc/`               | cell datasheets, figures, rule scripts, design reviews |
| `tests/`             | pytest, with own inputs in `cases/` and fault patches in `faults/` |
