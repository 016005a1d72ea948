# craftdrive

craftdrive sizes, draws and proves the unit cell of a class-G switched-capacitor power amplifier (SCPA) on SKY130. The cell drives the bottom plate of one array capacitor between ground, VDD (1.65 V) and VDD2 (3.3 V) at a 400 MHz carrier. From a short request, the tool writes the cell's sizing record, SPICE subcircuits, ngspice testbenches and the Magic Tcl that draws the layout, and the `signoff` tool judges the result.

The tool is a Tcl package (`craftdrive/`) that runs in tclsh and, for the layout, inside Magic. The data flows one way: request, sizing record, netlist and probed-net list, testbenches and layout, then the sign-off report. The sizing record, netlists, the probed-net list, testbenches and LEF are generated and committed, and CI checks that the netlists, testbenches and LEF equal a fresh build from the committed record. The record itself comes from `make size` (operating-point sweeps, a first cut and a bounded refinement, `doc/sizing.rst`), which is not part of CI. The committed record's finger counts were set again by `craftdrive fingers` after its last `make size`, when the compact floorplan changed the largest fingers, and the latches, their enables, the mode path and the Z chain's middle stage by `craftdrive resize` when their rules changed, so `make size` gives it back byte for byte only once it is run again with them. The margins file was written again from the sign-off run of commit 655229c, when the switching bench came to measure every cycle. GDS, Magic views and extraction results are always rebuilt under `build/`.

The unit cell `scpa_unit` (latches, non-overlap generator, level shifters, drivers and the bottom-plate switch `scpa_switch` as a subcell) and the three capacitor cells are drawn and pass DRC, LVS, extraction and LEF. The unit cell is a compact block, the switch in one row along the edge where PLATE leaves and four bands of gates above it, on a grid of supply rails and straps (`doc/floorplan.rst`). The switching testbench runs on the extracted unit cell at every corner and in the 30 mismatch samples, and the stress and static benches at every corner (`doc/stress_and_static.rst`). The widths come from `craftdrive size` (`doc/sizing.rst`), whose refinement finds no design that meets the edge, skew and gap rows in its prediction yet. The switching testbench measures the edges and delays of every cycle, the first after each mode change too, and holds each cycle's plate to its code (`doc/unit_cell.rst`). After extraction the VDD-mode edges (rise_vdd at most 191 ps), the VDD2-mode fall (at most 198.7 ps), both mode skews (rising at most 23 ps, 5.7 to 10.1 ps in mismatch), the code loading (also on a slow wafer at -40 and 27 °C), oxide stress and static current are met; the VDD2-mode rise at ss (241 ps, in the first VDD2-mode pulse after VDD mode), the gap, energy, backflow and forward bias are not yet (sign-off run of commit 655229c). Four planted faults are in place with six entries, and three of them are caught. What is still open stands in `signoff/pending`.

The figures hold at VDD = DVDD = 1.65 V and VDD2 = 3.3 V (3.63 V in the stress rows) only, and no tolerance on VDD or DVDD is verified. With all three supplies 10 % low the cell still takes its codes at ss 125 °C, but its edges miss the 200 ps rows and a mode change is still under way at the first pulse of the new mode; with all three 10 % high a 1.8 V device of the second EN latch sees 1.98 V (ss 125 °C) and 1.99 V (ff -40 °C) against the 1.95 V oxide limit (`doc/unit_cell.rst`). Every testbench drives CLK at a 50 % duty cycle with 50 ps edges at the pin; a CLK high time of 0.85 to 1.25 ns (34 to 50 %), and CLK through two of the kit's clock buffers, were run without a missed code or a late mode change, while a longer high time leaves the first pulse after a change to VDD2 mode slow.

## Running

| Command | Does |
|---|---|
| `make` | The main job for the unit cell from its committed sizing record: first cut for comparison, netlists, testbenches, layout and sign-off |
| `make size` | Sizes the unit cell again from its request and the committed margins file, and rewrites `sizing/scpa_unit.tcl` and its run log `sizing/scpa_unit.runs` (about 10 min on 8 cores; not in CI) |
| `make check` | What CI runs: the unit tests, a rebuild of every netlist and layout from the committed sources, `signoff run signoff/scpa_cells.toml` whole, and then a print of `signoff/pending` |
| `make views` | Rebuilds the committed views (`cells/`, `benches/`, `lef/`) after a change to a generator or a sizing record |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and the design is not finished yet.

CI runs `.ci/run`, which installs the Debian packages below, checks that every tool is on PATH, and then runs `make check`. Nothing in it depends on HOME.

## Tools

The PDK is sky130A under `$PDK_ROOT` (`/opt/pdk` when unset).

| Tool | Used for | Provided here by |
|---|---|---|
| tclsh 8.6 | The package, the command line and the unit tests | Debian `tcl` |
| tcllib | JSON, CSV and command-line parsing | Debian `tcllib` (2.0) |
| tcltest | The unit tests | Part of Tcl 8.6 itself, in Debian `libtcl8.6`, which `tcl` pulls in. Debian has no separate package for it |
| Magic | Layout, DRC, extraction and LEF | Installed with the machine |
| Netgen | LVS | Installed with the machine |
| ngspice (45) | Sweeps and testbenches, one thread per run | Installed with the machine |
| KLayout | GDS checks in sign-off | Installed with the machine |
| python3 with NumPy | The check of the array equations | `numpy` from PyPI for the `python3` on PATH. Debian `python3-numpy` serves the system Python (`/usr/bin/python3`) |
| `signoff` | The project's sign-off tool | Installed with the machine |

## The craftdrive command

`bin/craftdrive` is the command line. Every command exits 1 with the reason on stderr when it cannot do its job.

| Command | Does |
|---|---|
| `craftdrive request requests/scpa_unit.tcl` | Reads and checks a request |
| `craftdrive size requests/scpa_unit.tcl` | Runs the operating-point sweeps, the first cut and the refinement on the schematic, and writes `sizing/scpa_unit.tcl` and `sizing/scpa_unit.runs`; `-first-cut` stops after the first cut, `-margins`, `-work`, `-jobs` and `-runs` change its inputs, folders, parallel runs and run limit. It fails, naming each row, when no design meets, after writing the best one |
| `craftdrive fingers sizing/scpa_unit.tcl` | Sets the finger counts of a record again from the largest fingers that gate resistance allows, the widths kept to the 10 nm finger grid, and says so in the record's header |
| `craftdrive resize sizing/scpa_unit.tcl GATE...` | Sets the named gates again from the sizing rules at the record's knobs (every gate but the tapered stages, which come from the sweeps), drops the sizes of gates that the drive path no longer has, and says so in the record's header |
| `craftdrive margins SIGNOFF_DIR -record RECORD -run NAME` | Writes `sizing/scpa_unit.margins` from a sign-off folder (extracted figures, switching logs and the extracted netlist) and schematic runs of the record it was made of |
| `craftdrive netlist sizing/scpa_unit.tcl` | Writes the subcircuits of the record's cells (`scpa_unit`, `scpa_switch` and the three capacitor cells) and `scpa_unit.nets`, the nets that testbenches probe |
| `craftdrive benches sizing/scpa_unit.tcl` | Writes the testbenches: `switching_unit`, `static_unit`, the energy deck `energy_unit`, and the bare-switch and capacitor benches |
| `craftdrive stress sizing/scpa_unit.tcl` | The stress bench's command: reads the netlist that signoff hands it (`$SIGNOFF_NETLIST`, or `-netlist`), classifies every device by model, runs the switching stimulus on three copies with `$SIGNOFF_HEADER` (or `-header`) in `$SIGNOFF_DIR` (or `-out`), and prints stress_lv, stress_mv and forward_bias |
| `craftdrive layout sizing/scpa_unit.tcl -nets cells/scpa_unit.nets` | Runs Magic, draws the cells with the probed nets labelled, writes their GDS and LEF under `build/`, and prints the unit cell's size beside its device-footprint floor |
| `craftdrive rails NETLIST` | Resistance from each supply port to the supply side of every last-stage and switch device in an extracted netlist, the fingers of a device tied, from one ngspice operating point; prints each device and the worst per supply (`-cell`, `-work`) |
| `craftdrive wiring NETLIST` | Extracted wiring of PLATE, X, W, GN1, GP1 and GP3, of all signal nets together, and the transistor count (`-cell`) |
| `craftdrive floorplan sizing/scpa_unit.tcl` | The floorplan bench's command: wiring, rails and the record's footprint floor for the netlist that signoff hands it (`$SIGNOFF_NETLIST`, or `-netlist`) |
| `craftdrive energy sizing/scpa_unit.tcl -corner tt` | Runs the energy deck on the schematic at one corner and prints each block's share |
| `craftdrive sweep sizing/scpa_unit.tcl -netlist CELLS -corner ss -header HEADER` | The MODE and EN timing sweep on an extracted netlist (CELLS) with a corner's model lines (HEADER), one run a placement; `-placements` picks some (`doc/unit_cell.rst`) |

The size, netlist, benches, layout and energy commands take `-out` to write somewhere else.

A request is a Tcl list of field and value pairs, with whole-line `#` comments. Every field is required and no other field is accepted.

| Field | Allowed |
|---|---|
| `cell` | A name matching `^[a-z][a-z0-9_]*$` |
| `kit` | `sky130A`, installed under `$PDK_ROOT` |
| `load_fF` | 10 to 400 |
| `wiring_fF` | 0 to 50 |
| `carrier_MHz` | 100 to 1000 |
| `vdd` | 1.2 to 1.95 |
| `vdd2` | 2.5 to 3.63, and above `vdd` |
| `corners` | Distinct names from tt, ss, ff, sf and fs |

Limits are inclusive, and numbers must be plain decimals (`1.65`, not `1.65e0`). A bad request is refused with one line per problem naming the file, the field and the allowed range, for example `requests/x.tcl: field load_fF: 0.5 is outside 10 to 400 fF`.

## Unit tests

`tclsh tests/all.tcl` runs every `tests/*.test` file in its own tclsh and ends with `unit: N passed, N failed`. Known failures go in `tests/misses`, one test name a line followed by the reason. A listed test that fails is reported as a listed miss and does not fail the run, but a listed test that passes or no longer exists does, so the list has to be kept current.

## Folders

| Folder | Holds |
|---|---|
| `craftdrive/` | The Tcl package |
| `bin/` | The `craftdrive` command line |
| `requests/` | One request per cell |
| `sizing/` | Sizing records, generated and committed; `variants/` holds study records, which are not generated |
| `cells/` | SPICE subcircuits, generated and committed |
| `benches/` | ngspice testbenches (the stress and floorplan benches are the `craftdrive stress` and `craftdrive floorplan` commands) |
| `signoff/` | `scpa_cells.toml`, the locked limits copy and `pending` |
| `lef/` | Hand-over views |
| `doc/` | Design notes, sizing studies and datasheets |
| `tests/` | Unit tests, with `cases/` for inputs we write, `fixtures/` for files taken from elsewhere and `faults/` for planted fault patches |
| `build/` | Everything built, never committed |
