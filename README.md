# arrtune

arrtune is a Tcl tool that sizes, lays out and signs off a fully differential second-order 1-bit switched-capacitor delta-sigma modulator on SKY130 (sky130A) at 1.2 V. The modulator digitises the rail and the current-sense node of a minimum-power-point tracker, so its trimmed offset is its most important figure. Every transistor is an nfet_01v8_lvt or a pfet_01v8_lvt with L of at least 0.35 um, and every capacitor is a cap_mim_m3_1.

The tool generates gm/ID tables with ngspice, sizes each block by code from those tables, fills hand-written SPICE templates with the sizes, and draws the layout with Magic Tcl. The result is judged by `signoff`.

## Commands

On a fresh machine of the project's kind you run two commands from the repository root:

| Command | What it does |
|---|---|
| `make` | Builds the gm/ID tables, the sizing, the netlists, the layouts and the RC netlists from source into build/. |
| `make check` | Runs the guard-ring rule and the device-stress check, then `signoff run signoff/dsm.toml` whole, then the project's tests. Its last line is `N passed, N failed`. |

The tests run with `tclsh tests/all.tcl`, or with `-file NAME.test` added for one file. A case known to fail is declared with `miss` (tests/setup.tcl) in place of `test`, and it runs in every run with its outcome printed but stays out of the counts. The summary above the last line counts the known misses and names every one that now passes, to be promoted to an ordinary test.

`.ci/run` installs what is missing, calls `make check` and prints signoff/pending.

The steps can also be run one at a time:

| Command | Output |
|---|---|
| `bin/arrtune tables` | build/tables/*.tab for both lvt devices at tt, ss and ff and at -40, 27 and 125 C |
| `bin/arrtune size` | build/size/dsm.tcl, the sizes and the predicted figures at the nine process and temperature points |
| `bin/arrtune netlist` | build/netlist/*.spice, filled from templates/*.spice.in, and build/benches/*.sp, filled from benches/*.sp.in |
| `bin/arrtune model ?point?` | the discrete-time model of the loop at a point of the sizing (tt_27 by default, `slowest` for the slowest), with SQNR, SNDR, SFDR and the integrator swings, build/model/bitstream.txt, and the swing of both integrators against their OTA's range at the nine points; it fails, naming the point and the integrator, where x1 or x2 uses more than 85 % of that range |
| `make layout` | build/layout/*.gds from layout/*.tcl |
| `make rc` | build/rc/CELL.spice for dsm_ota1, dsm_comparator and dsm_frontend, the reduced RC netlists that sign-off simulates: layout/extract_rc.tcl extracts each layout in Magic with and without resistance (build/rc/CELL/full.spice and cap.spice), and `bin/arrtune rc CELL` joins and reduces them, writing the unreduced network too (build/rc/CELL/unreduced.spice) |
| `bin/arrtune noise ?NETLIST?` (`make noise`) | build/noise/tt.tcl, ss.tcl and ff.tcl: the noise bench of dsm_frontend run on its RC netlist at the three corners, with the input-referred white noise per sample and the flicker coefficient that the modulator bench applies as trnoise sources |
| `bin/arrtune stress ?NETLIST?` (`make stress`) | the short window of the settling bench at the nine process and temperature points on the RC netlist of dsm_frontend, with the largest gate-source, gate-drain and drain-source voltage of every device; it fails when any device sees more than 1.32 V |

The number of parallel ngspice runs follows `nproc`, or ARRTUNE_JOBS when you set it. Each run uses one thread and its own folder.

Every transistor of N fingers is written, in the schematic netlists and in the RC netlists, as one instance of the kit's device at one finger's width with `m=N mult=N`, so that it takes the kit's corner shift of a drawn finger and the mismatch of N fingers. The netlist writer refuses a kit transistor with nf above 1 or with m and mult unequal, and it refuses m= on any cell of the project's own, which ngspice can leave unmultiplied. tests/fingers.test holds the form to N separate fingers in current and in mismatch. The project's own decks write the kit's corner section as its include lines, as sign-off does, because ngspice reads a section through `.lib` several seconds slower.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`). Its configuration is signoff/dsm.toml, which includes the specification signoff/dsm.limits.toml, an unchanged copy of the locked file. Only a last line of SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, where each row that is not built or not met yet stands with its reason.

While you work on a bench, `signoff sim signoff/dsm.toml ota1_ac --schematic --corner tt` runs one bench on the schematic netlist. Without `--schematic` it runs on the reduced RC netlist of `make rc`: every cell sets `parasitics = "rc"` and names its netlist under `extracted`, which signoff matches against the schematic and holds to at least half of Magic's wire capacitance. The notes on RC extraction give the reduction, the join that each cell takes, its agreement with Magic's unreduced network and with signoff's full RC netlist, and its cost.

Every bench under benches/ prints the cost of its run: `periods`, the 8 MHz periods that its transients simulated (0 for a bench without a transient), and `cpu_s`, the user and system CPU of the whole ngspice process. ngspice restarts its own analysis time at every `reset`, and its `rusage totalcputime` gives wall time, so the last line of each deck reads the CPU from /proc for the ngspice process above its `shell` call. That line needs python3 on the PATH, and a run in which it finds no ngspice prints no cpu_s, which fails the project's readers (`arrtune::check::cost`).

`make check` also runs the device-stress check of dsm_frontend (`bin/arrtune stress`), because signoff does not judge the voltage across a device. It runs the first, short window of the settling bench at the nine points on the RC netlist, writes every device terminal with ngspice's wrdata, and fails on any device that sees more than 1.32 V between gate and source, gate and drain or drain and source, naming the device, the terminals, the time and the voltage.

`make check` also runs the project's guard-ring rule, rules/guard_ring.py, on every drawn cell before the sign-off, because signoff does not judge guard rings. It reads the GDS and the cell's schematic netlist, and it fails when an NMOS group lacks a closed p+ ring, a PMOS group lacks a closed n+ ring, or a ring is not tied to the bulk net that the group's transistors have in the schematic. That net is VSS for every NMOS and VDD for most PMOS devices. A PMOS whose n-well sits on another node must have its ring on that node, as the bootstrapped input switches of dsm_frontend do: their charging and gate PMOS sit in wells on the boosted nodes TP and TN. The rule pairs each drawn transistor with its schematic transistor by model, W, L and its drain, gate and source nets, and any transistor left without a partner on either side fails the rule. A dummy (gate, source and drain on one net) takes the net of the ring that it shares with paired transistors, and MIM capacitors are skipped on both sides. To run it on one cell, you type `$PYTHON_EXE rules/guard_ring.py build/layout/dsm_ota1.gds --top dsm_ota1 --netlist build/netlist/dsm_ota1.spice`.

## Tools

arrtune uses tclsh 8.6 with tcltest, ngspice, Magic, netgen and KLayout with the sky130A PDK under PDK_ROOT, and GNU make. The guard-ring rule and the FFT comparison run on the Python of PYTHON_EXE with the klayout module, numpy and pytest. The EDA tools and the PDK come with the machine. `.ci/run` installs the Debian packages and the Python packages that it finds missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| bin/ | the command line `arrtune` |
| lib/arrtune/ | the Tcl package: gmid, size, frontend, comparator, netlist, check, fingers, fft, model, rc, noise, stress |
| rules/ | the guard-ring rule deck |
| tools/ | the numpy reading of a bitstream |
| templates/ | hand-written SPICE templates of the cells |
| benches/ | ngspice decks of the benches |
| layout/ | Magic Tcl layout generators |
| signoff/ | the sign-off configuration, the specification and the pending list |
| tests/ | tcltest files, tests/cases for the project's own inputs, tests/fixtures for files from elsewhere, tests/faults for planted faults |
| doc/ | the notes on the loop model, the OTA, the comparator, the first integrator, noise and RC extraction, and the design review table |
