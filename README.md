# Orcap

Orcap characterises the signal pins of sky130_fd_io pads from our own ngspice runs on the kit's extracted layout. For each pad, pin, state and corner it writes a pin-capacitance datasheet and a Liberty file with `capacitance`, `rise_capacitance`, `fall_capacitance` and their ranges, and for the pad pin a reduced nonlinear load model as an ngspice subcircuit. It is a Tcl package that is sourced in OpenSTA's `sta`, so the library it writes is read and timed where it is used.

```
sta> source orcap.tcl
sta> orcap::pad sky130_fd_io__top_gpiov2 -pin PAD -state {oe off} -temp 25
sta> orcap::liberty -out build/gpiov2_pin_cap.lib
```

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make          # every pin of sky130_fd_io__top_gpiov2 at tt_025C_1v80_3v30, and the PAD load model, into build/lib/
make test     # unit tests, the CI sample written afresh, the accuracy gates and signoff
```

`make` extracts the pad layout with Magic (C only, written under `build/extract/`), prepares the characterisation netlist, runs the capacitance grid and builds the load model of the PAD pin (`make model`). `make release` does the same, checks that two fresh extractions of the pad prepare to the same netlist, and runs both accuracy gates on every pin and the Miller gate on PAD before signoff's release bars. `ORCAP_CELL`, `ORCAP_CORNER` and `ORCAP_PINS` select another pad, corner or set of pins, and `ORCAP_JOBS` the number of ngspice sessions run side by side (default 2). `.ci/run` is what CI runs: it installs what is missing and calls `make test` with an empty `HOME`.

The project needs these tools on the PATH: `sta` (OpenSTA), `ngspice` (45), `magic`, `yosys`, `tclsh` (8.6), `g++`, `md5sum`, `setarch` (util-linux) and `signoff`, the Tcl 8.6 headers and stub library (tcl-dev) and Eigen 3 (libeigen3-dev), and the sky130A kit under `$PDK_ROOT`. `make`, `make test` and `make release` build the C++ extension `orcapla` into `build/orcapla/` first (`make orcapla`, about three and a half minutes on one core, 97 s with `make -j2 orcapla` on two). The capacitance grid does not use it. `signoff` is the project's sign-off command. It is installed and tested on the machine, `signoff run signoff/orcap.toml` runs it on what was just built, and only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Commands

| Command | What it does | What it writes |
|---|---|---|
| `orcap::pad CELL -pin P [-state S] [-temp T] [-corner C] [-netlist extracted\|plain] [-kit K]` | Selects pad, pin, state and corner, finds the kit Liberty whose process and voltages match and reads its header, and prepares the netlist. | `build/<corner>/<cell>/netlist.spice` and its `.map` |
| `orcap::liberty -out F [-pins L] [-jobs N] [-cv_points N]` | Runs the capacitance grid, the Miller runs and the C(V) points of every pin (or of `L`) and writes Liberty. | `F`, `build/<corner>/<cell>/grid.csv`, `cv.csv`, `datasheet.md` |
| `orcap::trajectory [-ramp rise\|fall\|both] [-slews L] [-delta D]` | Runs the training transient of the pin and places the linearisation tuples. | `build/<corner>/<cell>/<pin>/tuples.tcl` and `tuples/` |
| `orcap::tpwl [-beta B] [-reduce prima\|pmtbr] [-order Q] -out F [-jobs N]` | Reduces and blends the local models, writes the load subcircuit, checks it at every tuple and plays it back against the transistor netlist. | `F` when it passes, `playback.rpt` beside the tuples |

All are declared with OpenSTA's `define_cmd_args`, so `help orcap::pad` works in `sta`. An unknown pad, pin, state key or kit, or a corner for which the kit has no Liberty, stops the command before anything is written.

## Method

The netlist is the kit layout extracted by Magic with coupling capacitance and no resistance, flattened by `tcl/netlist.tcl`. ESD NFETs narrower than the model's single bin (W = 5.57 um against 17.5 um) are mapped to W = 17.5 um with the multiplier scaled by W/17.5 and the junction areas and perimeters scaled back by 17.5/W, so that the junctions keep their extracted size. Capacitors in parallel and capacitors to supply nets are merged (exact with ideal supplies), summed smallest first. Substrate nodes that hierarchical extraction leaves floating under the pad-frame overlay are tied to VSSD, which is the substrate net of every other subcell. Every deck sets `rshunt=1e12` because the extraction has floating metal nodes.

Magic names merged nets, orders ports and elements, and rounds the last printed digit of a few capacitances according to its memory layout, so two plain extractions of one layout differ. Two of gpiov2, 34,245 and 34,246 lines long, differed in 54,727 lines after sorting, and after preparation still in one capacitor (0.60049 fF against 0.60048 fF). Magic therefore runs with address randomisation off (`setarch -R`), with an environment of its own, from a copy of the extraction script in its folder and with its file locking disabled, because a Magic that found a cell locked by another one opened it read-only and named the nets differently. Two extractions side by side in two folders then gave the same netlist byte for byte.

The prepared netlist is also made independent of Magic's names and order, for extractions made elsewhere. Ports keep their names, and every other net is numbered by colour refinement. A net starts from its port name, ground or a plain net, and is refined by the sorted colours of its elements, each made of the element's kind, model and parameter values and the colours of its nets, together with the pin it connects through. Drain, gate, source and body are told apart, while the two ends of a resistor or capacitor are not. Refinement is repeated until no class splits. Nets that it cannot tell apart are split by setting one of them aside and refining again, which gives the same text whichever is chosen when the nets are truly symmetric (gpiov2 has 907 internal nets and needs 102 such splits). Elements are then sorted by their text and named in that order by the letter of their kind and their place (R1 to R212 and X213 to X2048 on gpiov2, and the capacitors C1 to C8928). The map file beside the netlist gives the hierarchical name of each device and Magic's name of each net in this extraction.

Each pin is driven by an ideal ramp at three slews of the kit's input transition index (0.01 ns, 0.76 ns as the reference and 1.5 ns, 20% to 80%) through three swings, once rising and once falling, while the other pins hold the state. Before the measured edges of a swing the pin goes once through that swing and settles for 10 ns, so that a pin with hysteresis starts in the state that a steady toggle keeps it in (the PAD receiver trips near 1.95 V rising and holds its level at 1.65 V). A current-controlled source copies the pin current into a 1 pF integrator, so that the charge is integrated by ngspice's own method (Gear, because the trapezoidal method rings between the ideal source and the pad) on its own time points. The DC current just before the edge is subtracted up to the middle of the ramp and the DC current at the new level after it, because a pin held at mid-rail can draw a DC current of its own (ENABLE_H draws 60 to 80 nA at 1.65 V). Both are charge slopes over a quarter of the hold, and the schedule puts a PWL corner at the end of every such window so that ngspice has a time point there. Every edge is followed by a 30 ns hold, because some pins held at mid-rail keep switching inside for several nanoseconds (ENABLE_H at 1.65 V moves charge up to about 9 ns after its edge). A DC current that still changes is weighed over the time it is subtracted for, and the run fails where that error exceeds a tenth of the specification's bound (0.5%, or 1 fF for each volt moved) in a value that is written: every 50% value, and the full-swing value at the reference point. grid.csv marks the other full values that did not settle (`full_settled`), which happens at mid-rail levels where some inputs keep drifting. The run also fails when the DC current moves more charge over the edge and hold than the edge stores (a driver left on). The PAD pin swings 0 V to VDDIO, 0 V to VCCD and VDDIO/2 to VDDIO. Other pins swing over their related power rail, its lower half and its upper half. The default state `oe off` is DM = 110, OE_N = 1, INP_DIS = 0 and VTRIP_SEL = 0, because the drive modes 000 and 001 turn the driver off by themselves and would hide OE_N.

| Liberty attribute | Value |
|---|---|
| `rise_capacitance` | charge from the start of a rising edge to its 50% point over the voltage moved by then, at 0.76 ns and full swing |
| `fall_capacitance` | the same on the falling edge |
| `capacitance` | charge after settling over the swing at 0.76 ns and full swing, mean of both edges |
| `rise_capacitance_range`, `fall_capacitance_range` | least and greatest 50% value over the nine grid points of that edge |
| `orcap_miller_rise`, `orcap_miller_fall` | Miller part of the edge at 0.76 ns and full swing, on a pin with an input receiver (declared with `define`) |

The Miller part of an edge is the charge with the receiver free to switch less the charge with the receiver's first internal node held by a stiff source at its level just before the edge, both from the edge start until the pin current and the receiver have settled (the ramp and the 30 ns hold), over the voltage moved. On gpiov2 that node is `in_b` of the input buffer, the output of the Schmitt stage whose gates are the receiver input `IN_H` (Magic net `a_36_n802#` of `sky130_fd_io__gpiov2_in_buf_0`, which the pad table names and the netlist map resolves). The PAD session runs the held edges after its grid transients, at the reference slew over the full swing with the schedule of the free run, one transient for each edge. The free reference transient measures the node just before each edge, and a 1 mOhm resistor then ties the node to a source at that level, while in the free runs it reaches the source through 1 TOhm, as `rshunt` does on every node. The PAD Miller part is 38.4 fF rising and 33.6 fF falling at 25 C, about 2% of the rise and fall capacitance.

The C(V) curve of every pin is its capacitance dQ/dV at 34 bias points evenly over its full swing (9 in CI, `-cv_points`), run in the same session after the transients. One more transient ramps each pin in turn from just below its low level to just above its high level at 10 mV/ns, holds it for 10 ns and ramps it back down, and each point is the charge over the 20 mV around its bias, less the DC current before the ramp, over those 20 mV. Where nothing switches this is the low-frequency small-signal capacitance: on PAD at 25 C it lies within 0.4% of an AC solution at 1 MHz at eight of the nine CI points (the CI sample of commit 9ac20c9 against that of commit a51eb1f, which solved each point by AC, both on 2026-12-21). The rising ramp follows the branch of the receiver's hysteresis that a rising pad follows and the falling ramp the other, so `cv.csv` holds both branches. A point whose window holds a switching event carries its charge as well, so the falling PAD curve peaks at 5.8 pF at 1.24 V, where the receiver falls back, and the rising curve reads 1859 fF at 0.825 V against 1796 fF by AC. We first solved each point by AC, which needs the default solver instead of KLU, and gave up on it because a bias inside the hysteresis window has two operating points: ngspice's gmin stepping drops a `.nodeset`, and at -40 C the points from 1.3 V to 1.8 V landed on the falling branch while those below lay on the rising one. `cv.csv` holds every point with its corner, whether it is extrapolated and its branch, and `scripts/plot_cv.py` draws one plot for each pin with every corner given to it, the falling branch dashed:

```
/usr/bin/python3 scripts/plot_cv.py build/*/sky130_fd_io__top_gpiov2/cv.csv --cell sky130_fd_io__top_gpiov2 --out build/plots
```

Corners use the typical process with VCCD 1.80 V and VDDIO 3.30 V at -40 C, 25 C and 125 C (`ORCAP_CORNER`, or `-temp` and `-corner` of `orcap::pad`). The kit ships gpiov2 Liberty from -40 C to 100 C, and at the typical process and these voltages only at 25 C. A corner outside the kit's span, such as 125 C, is characterised and marked `extrapolated` in the Liberty header comment, the datasheet and `cv.csv`. At a corner where the kit ships no Liberty at the same process, voltages and temperature, the datasheet compares no kit value and says so, and the library-level values come from the kit's file at the nearest temperature, which the Liberty header comment names.

Note that OpenSTA loads a pin with the ends of these ranges, the least in min and the greatest in max analysis, and not with `rise_capacitance` and `fall_capacitance`, because its Liberty reader sets both min and max from a range given after them. The timing that users see therefore comes from the range ends. On the committed sample, `report_net` in `sta` gives a net with the PAD pin as its only load 1.0636 to 1.7887 pF, against `rise_capacitance` 1.667 pF and `fall_capacitance` 1.721 pF. The datasheet states the same for its pad pin.

One ngspice process loads the models and the netlist once per session (84 s for the prepared extracted gpiov2 with one operating point, timed on one core on 2026-12-20) and runs one transient per slew, with the sources altered between them. The PAD pin has a session of its own and the core-side pins share the others, each pin switching in its own time slot. The specification asks for one model load per pad and corner, and with two sessions side by side a pad and corner costs two loads. One session would run the PAD and core-side transients one after the other, which CI on 2 cores cannot afford, so the trade stands in `signoff/pending`. A session whose deck is unchanged (the deck carries the netlist's checksum) is reused, like make. The prepared netlist in turn is rewritten only when its preparation key changes. The key is a checksum of the canonical content, the preparation procedures as loaded and the pad's table entry, so an edit of `tcl/netlist.tcl` or of the pad table prepares it again, while a new extraction of the same layout leaves the file and every session that uses it in place. The map file also holds a checksum of the raw netlist, the procedures and the entry, and the preparation (3 s on gpiov2) is skipped when that is unchanged. Any ngspice error, failed measurement, aborted analysis or missing output fails the command, and no value is ever defaulted.

The Liberty header values (thresholds, units, `voltage_map`, `nom_process`, `nom_voltage`) are the kit's, and only the temperature in `operating_conditions` and `nom_temperature` is ours. Pin directions, functions, `three_state`, related power pins, `pg_pin` groups and bus types are read from the kit Liberty. No table and no number is copied from it, and the cell area comes from the kit LEF.

## Local linear models

The later load model of a pin is built from local linear models of the whole pad network, C dx/dt + G (x - x_i) + j_i + B u = 0, taken at states x_i of the pad. The C++ extension `orcapla` (Tcl stubs and Eigen sparse matrices) assembles them from the operating points of the devices, because ngspice gives no usable matrix dump. x holds every node that no source holds, the internal nodes that ngspice gives each MOSFET and the branch current of the source that drives the pin. Supplies and held pins are small-signal ground, B and L select that branch, and the output is the pin current. On the extracted gpiov2 a model has 9,843 unknowns. The extension's sources in `src/` go by concern: `read.cpp` reads the circuit file, the dump and the raw file, `assemble.cpp` assembles a model and its state, `analysis.cpp` gives admittance, contributions, stability and poles, `modelfile.cpp` saves and loads a model, `reduce.cpp` integrates and reduces, and `commands.cpp` holds the Tcl commands. `orcapla.h` and the Eigen-free `input.h` hold what they share.

| Internal node | Element |
|---|---|
| `NAME#body`, `NAME#dbody`, `NAME#sbody` | body resistor network (rbodymod 1): junctions sit between the drain or source and its body node |
| `NAME#drain`, `NAME#source` | diffusion resistance rsh times nrd (and nrs), which the kit's wrappers always give: 75 ohm for an nfet_01v8 of W = 1 um |

A state is captured in an ngspice session that loads the pad once. ngspice writes the node voltages in binary (`write`), and `show` under `set altshow` dumps every MOSFET under its full name with the quantities of the table below, `show r` the value of every model resistor and `showmod` the sheet resistance of each instance's model. Capacitors come from the prepared netlist and never from a dump. Model resistors (metal and poly) are read from the dump of the same state, because the kit computes them from rsh, dw and the temperature. The plan was `print @m.NAME[param]`, but that took 106 s for the 1,799 MOSFETs of one state, while `show` takes well under a second and prints six significant digits. The dump starts with the session temperature and ends with an `end` line, and the assembly refuses a dump of another temperature, a value that is not a number, a device that is missing or unknown, and a multiplier other than the netlist's.

| Quantity | Use |
|---|---|
| gm, gds, gmbs, gbd, gbs | conductances (ngspice multiplies them by m) |
| cgg, cgd, cgs, cdg, cdd, cds, cbg, cbd, cbs | intrinsic charge derivatives |
| cgso, cgdo, cgbo, capbd, capbs | overlap and junction capacitance |
| rbdb, rbsb, rbpb, rbps, rbpd, m, nrd, nrs | body and diffusion resistances (per unit of m) |
| vds, vgs, vbs, id, ibd, ibs, isub, igidl, igisl | frame, internal drain and source, and j |
| rbodymod, rgatemod, trnqsmod, acnqsmod | a device other than rbodymod 0 or 1 and the other three 0 is refused |

The stamps are those of ngspice's own BSIM4 small-signal load in its quasi-static form, with gate resistance, gate tunnelling and rdsmod 1 left out, which no device of the pad uses. BSIM4 prints voltages in the frame of the device type and currents, conductances and charge derivatives in the frame of the effective drain, which is the source when vds is negative, so the stamps swap the roles of drain and source there. Impact-ionisation and GIDL conductances are not among the quantities that ngspice prints, and they are left out, as is gbmin (1 pS) beside each 50 ohm body resistor. ngspice leaves the internal drain and source out of its output files, so their voltages are rebuilt from KCL at those nodes. The source found through vgs must agree with the one found through vbs within 0.1 mV, or the dump and the node voltages belong to different states and the assembly fails. The extraction contains four metal resistors of 0.02 um width, which the kit model turns into -0.033 ohm after its width correction. ngspice simulates them as they are, in the grid too, so the assembly keeps them.

The check runs ngspice's own AC analysis at the same bias, in the same session (`tests/linearise.tcl`, in CI). At three DC biases of PAD and of OE_N (0 V, the trip point and the rail) the port admittance of (G, C) must equal ngspice's within 1% at 1 MHz, 100 MHz and 1 GHz, and so must every node voltage of the solution, within 1% of its own size or 0.1 mV for the 1 V drive, because the port is mostly capacitive and a wrong stamp on an internal node could hide behind it. A miss prints the contributions of each device class and subcell to the admittance, which add up to it. The PAD receiver has hysteresis, so its trip bias is the last crossing of IN through VCCD/2 on a rising DC sweep in 10 mV steps plus one step, where only the high branch is left and the operating point is unique. A core-side pin is checked at half its rail. The session runs without KLU, because ngspice's AC operating point of the extracted gpiov2 stops with "Too many iterations without convergence" under KLU and converges with the default solver.

| Pin | Bias | 1 MHz | 100 MHz | 1 GHz | Worst node |
|---|---|---|---|---|---|
| PAD | 0 V | 1807.97 fF, 0.0000% | 1797.63 fF, 0.0037% | 1643.38 fF, 0.0099% | 18% of its limit |
| PAD | trip, 1.865 V | 1827.39 fF, 0.0000% | 1817.52 fF, 0.0041% | 1627.78 fF, 0.0149% | 18% |
| PAD | 3.3 V | 1901.64 fF, 0.0000% | 1891.04 fF, 0.0042% | 1708.03 fF, 0.0151% | 18% |
| OE_N | 0 V | 27.91 fF, 0.0000% | 27.90 fF, 0.0000% | 27.74 fF, 0.0000% | 0.2% |
| OE_N | 0.9 V | 27.41 fF, 0.0000% | 27.41 fF, 0.0000% | 27.21 fF, 0.0000% | 1% |
| OE_N | 1.8 V | 26.69 fF, 0.0000% | 26.68 fF, 0.0000% | 26.59 fF, 0.0000% | 1% |

The capacitance is the imaginary part of the assembled admittance over 2 pi f, and the percentage is its distance from ngspice's complex admittance. The figures come from `tests/linearise.tcl` in the CI run of commit ee701f0 (2026-12-20), and every CI run writes them afresh into `linearise.rpt`. The internal drain and source voltages were first rebuilt from the six printed digits of vgs and vds, which left up to 1.5 uA of KCL residual across the few ohms of the ESD devices. They are now set from KCL at those nodes (the outer node less the device currents over the series conductance), so j vanishes there to rounding at a DC state.

A local model is stable when every finite generalised eigenvalue of C dx/dt = -G x has a real part of at most 1e-9 times the largest eigenvalue's magnitude (`orcapla::stability`). G and C are scaled to unit size first, and an eigenvalue whose beta is below 1e-12 of its alpha belongs to an unknown without capacitance and is left out as infinite. The solver is dense, so the test takes models of up to 2,000 unknowns, which covers the reduced models of the next stage. The full 9,843-unknown model is not checked this way, and its AC check stands in.

A trajectory is captured in one transient that stops at every candidate time (`stop when time > T`, the dump, `delete all`, the next `stop when`, then `resume`). ngspice puts a time point on each condition and stops just past it. A condition within femtoseconds of a PWL corner aborts the transient without a message, so a candidate within 20 fs of a corner stops 20 fs before it. The node voltages of every time point are written once, in binary, when the transient ends, and `stops.txt` gives the time point of each stop. `scripts/capture_benchmark.tcl` runs the capture deck of `orcap::trajectory` (below) with one trained edge of PAD and assembles the model at every stop. Batch control can do all of this, so libngspice is not needed.

| Capture and assembly | Time | Disk before deletion |
|---|---|---|
| PAD and OE_N at three biases each (the CI gate, two sessions side by side: load, DC sweep, three op points with dumps, three AC runs) | 146 s, and 0.42 to 0.48 s to assemble a state | 3.9 MB a state |
| PAD rising at 0.76 ns, full swing (131 candidates on 131 distinct time points: 101 on the ramp, 30 log-spaced through 99.9% of the 10 ns hold) | 163 s to capture, 49 s to assemble all 131 states (0.37 s each) | 416 MB |

The first row is from the CI run of commit ee701f0 on `taskset -c 0,1` (2 cores). The second is `taskset -c 2 tclsh scripts/capture_benchmark.tcl` on one core after `make extract` (2026-12-21), whose assembling process peaked at 151 MB, well within the 4 GiB allowed.

## Load model (TPWL)

The load model of the pad pin is a trajectory piecewise-linear model after Model reduction for nonlinear differential algebraic equations (sections 2.4, 3.1, 4.2.1, 5.4.4, 5.6 and 6.2), written as a plain ngspice subcircuit with two pins, the pad node and its ground.

```
sta> orcap::pad sky130_fd_io__top_gpiov2 -pin PAD
sta> orcap::trajectory -ramp both -slews {slow} -delta 0.01
sta> orcap::tpwl -beta 25 -reduce prima -order 6 -out build/lib/tt_025C_1v80_3v30/gpiov2_pad_load.sub
```

| Command | What it does | What it writes |
|---|---|---|
| `orcap::trajectory [-ramp rise\|fall\|both] [-slews L] [-delta D]` | One training transient with every trained edge of the pin, a stop and a device dump at every candidate, and the tuple controller | `build/<corner>/<cell>/<pin>/tuples.tcl`, and the dump and saved local model of each tuple under `tuples/` |
| `orcap::tpwl [-beta B] [-reduce prima\|pmtbr] [-order Q] -out F [-jobs N]` | Reduction, global basis, projection, pole check, the subcircuit, the check at every tuple state and the playback | `F` when every check passes, and `playback.rpt` beside the tuples |

`fast` and `slow` are the smallest and the largest slew of the kit's input transition index (0.01 ns and 1.5 ns for gpiov2), and a number is a slew in ns. Both commands refuse a wrong argument, and `orcap::tpwl` refuses to run before `orcap::trajectory`.

### Training and the tuple controller

All trained edges run in one transient, one after the other, each followed by a 10 ns hold, so the models are loaded once. With `-ramp rise` (or `fall`) an untrained edge takes the pin back between slews, so that every trained edge starts from a settled state at a rail, reached from its named side, and never from inside the receiver's hysteresis window. The candidates of an edge are every 1% of the swing on the ramp and 30 log-spaced times through 99.9% of the hold. The session stops at each candidate (`stop when time > T`, `resume`), dumps the devices and writes every node voltage once, in binary, at the end. A candidate within 20 fs of a PWL corner stops 20 fs before it, because a stop condition within femtoseconds of a corner aborts the transient, and the fastest ramp puts its candidates 167 fs apart. Each stop's time in the raw file must lie between its candidate and the next, and a log line saying that a stop "would set breakpoint in the past" voids the session.

The controller places a tuple at the first candidate of each edge. From a tuple it integrates that tuple's local model by backward Euler on the candidate grid, beside the stored solution, and places the next tuple on the last candidate before the relative error of the node voltages, ||x~ - x|| / ||x||, reaches delta. When the first interval already jumps past delta, the tuple goes on that interval's far candidate, so the controller always advances. Each tuple keeps its dump and its local model (`orcapla::save`), every other dump is deleted as soon as its edge is done, and `tuples.tcl` is reused by a later `orcap::trajectory` of the same deck and delta.

### Reduction and blending

Each local model is reduced by PRIMA (block Arnoldi on (G + s0 C)^-1 C from (G + s0 C)^-1 B, s0 = 2 pi 1 GHz, `-order` columns) or by PMTBR (32 samples from 1 MHz to 100 GHz, singular vectors above 1e-6 of the largest, at most `-order`). The global basis holds every tuple state first, orthonormalised and all kept, then the local bases with the states projected out, by SVD, up to 60 columns. When the states alone need more than 60 columns the command stops and names the tuple count. Every local model is projected on that basis. The projection negates the port source's row, because the assembler's symmetric source row made the projected RC ladders of the unit tests unstable.

A reduced model with a pole in the right half-plane passes only where the full local model has that pole too (a Ritz value of an Arnoldi run on the full model, shifted to the pole, within 10% of it) and the tuple is not settled (some node's KCL residual above 10 uA). The two tuples where the receiver regenerates on the training edges have such poles, and the full model has them as well.

The weights are those of section 4.2.1 with the time term left out: d_i = ||z - z_i||, m the least d_i, w_i = exp(-beta (d_i / m - 1)) normalised, and equal shares of the tuples within 1e-12 when m is below it. `orcap::tpwl::weights` computes them, and `tests/weights.tcl` holds it to hand-calculated values.

### The subcircuit

The model blends the projected local models as the thesis does, sum_i w_i (C_i dz/dt + G_i (z - z_i) + j_i) + B u = 0, with the pin current L' z. ngspice evaluates every derivative of a behavioural source over its whole expression tree, so a 60-term behavioural source costs about 60 times its size at every Newton iteration; a first version with behavioural products took 2.6 s of matrix load for each iteration of a 26-tuple model. So only the weights and the products with them are behavioural, and none of those has more than two variables apart from the least distance. The mean of the tuples' G and C is stamped on each state row by linear controlled sources, which gives every row a diagonal for Newton. Each tuple's part (G_i - mean G) z + (C_i - mean C) dz/dt + j_i - G_i z_i is a sum of linear controlled sources into 1 ohm, in mA, and t_ik = w_i p_ik is the only behavioural source of each tuple and row. dz/dt is the current of a 1 pF capacitor driven by a copy of each state, which ngspice's AC analysis sees as well, whereas `ddt()` in a behavioural source counts in transient analysis only. The squared distances are |z|^2 - 2 z.z_i + |z_i|^2 with behavioural squares z_l^2 and linear sums. The distance carries a floor of 1e-6 in quadrature, so that its derivative on a tuple stays finite, and the shares and the normalisation carry max() guards that change nothing at a solution but keep Newton's first iterations from 0/0 and overflow. The file names pad, pin, state, corner, beta, order, method, tuple count, its playback error and the run that made it, and uses no OSDI or XSPICE model.

The model decks use KLU. The playback starts with `tran ... uic` from `.ic` values of every node at the tuple nearest the first waveform's start voltage, computed in Tcl, because Newton from zero stalls between the weights. KLU refuses `.ic` and `.nodeset` on a node without a diagonal entry, so the outputs of the state copies are left out.

### Checks

| Check | Limit | Where |
|---|---|---|
| Load model at each tuple state: the states held at z_i by a DC current j_i + B u_i into each state node, AC at 100 MHz against that tuple's reduced local model | 1% in capacitance, states within 1e-6 | `tests/playback.tcl` |
| Reduced local models | stable, or right-half-plane poles that the full model has too, on an edge | `tests/playback.tcl` |
| Pin charge of the model against the transistor netlist, from the point where the pin has moved 1% of the swing, at every netlist time point | below 10% of the swing, charge over the voltage moved within 5% of the netlist's value or 10 fF, and from there 5% of the netlist's charge or 10 fF for each volt moved | `tests/playback.tcl` |
| Weights at hand-calculated near-ties (1, 2, 4) and (1.0, 1.1, 5.0) with beta 25, in both orders, on a tuple, at equal distance, one tuple, the 1e-12 rule just inside and outside, bad inputs, and the subcircuit's weights in ngspice against the function | 1e-9 | `tests/weights.tcl` |
| Controller, stops, tuples file, argument errors, window comparison, plan, subcircuit text and nodes in ngspice, AC of a hand model through the subcircuit, the tuple verdict, the rest of the held state and the training session's disk | exact or 1e-9, and each limit just past and just inside | `tests/trajectory.test`, `tests/blend.test` |
| PRIMA moments of an RC ladder by hand, PMTBR against the exact transfer function, basis cap, projection, backward Euler by hand, save and load, the pole match and the settled current | 1e-9, and each limit just past and just inside | `tests/tpwl.test` |

The playback drives the model and the prepared transistor netlist with the same PWL: rising and falling full-swing edges at 0.3 ns and 1.1 ns, 0 V to 2.5 V and 3.3 V to 0.8 V at 0.5 ns (with untrained moves between them), a ramp from 0.3 V to 3.0 V over 10 ns carrying a 100 MHz sine of 0.3 V, a move to the rail, and both full-swing edges at the kit's fastest slew (0.01 ns), each followed by 2 ns. None of these slews or swings is in the training set. The fastest edges come last, so that every gated window starts from a state that the netlist and the model reach alike.

The pin current of both runs is copied into a 1 pF integrator (1 V per pC), so that the charge is integrated by ngspice's own method on its own time points. A trapezoid sum over the written currents counts only half of the backward Euler step that ngspice takes after every breakpoint, and on the CI data of commit 528935b that alone put six of the nine windows past the bound at their first time points once they were judged from 1% of the swing (4.30 times the bound at worst). `tests/blend.test` holds the integrator to a 2 pF load in ngspice on a rising and a falling edge.

Each waveform is judged at every netlist time point from the point where the pin has moved 1% of its swing, with the model's charge interpolated onto the netlist's time points. Until the pin has moved 10% of its swing the charge is still small, so the bound is held in capacitance form there: the charge over the voltage moved must stay within 5% of the netlist's value or 10 fF. From 10% on it is held on the charge itself, within 5% of the netlist's charge or 10 fF for each volt moved. The two forms are the same inequality, and `playback.rpt` gives the part of the swing that holds the worst point of each waveform and the worst point below 10% on its own.

A model is stated for the range of its gated windows, slews of 0.3 ns to 6 ns and pad voltages of 0 V to 3.3 V, and its header says so beside the edges, slews, swing and delta it was trained on. The edges at 0.01 ns lie outside that range. They are played back and reported beside the gated windows, and while they miss they stand in `signoff/pending` as `model:gpiov2_pad_fastest_slew`.

### Results

The CI model trains on both edges at the kit's slowest slew (1.5 ns) with delta 0.01, which places 23 tuples (13 on the rise, 10 on the fall). The state error barely sees the pad's junction capacitance, which moves charge and hardly any node voltage, so the tuples gather where the receiver switches and its internal nodes settle.

| Waveform | Slew (ns) | Gated | Worst charge error over its bound | Worst from 1% to 10% of the swing | C_eff, netlist (fF) | C_eff, model (fF) |
|---|---|---|---|---|---|---|
| rise 0.3 ns | 0.3 | yes | 0.515 | 0.372 | 1681.1 | 1694.4 |
| fall 0.3 ns | 0.3 | yes | 0.581 | 0.235 | 1684.4 | 1684.3 |
| rise 1.1 ns | 1.1 | yes | 0.444 | 0.268 | 1802.0 | 1809.3 |
| fall 1.1 ns | 1.1 | yes | 0.527 | 0.239 | 1790.6 | 1809.7 |
| 0 V to 2.5 V | 0.5 | yes | 0.456 | 0.292 | 1708.6 | 1720.8 |
| 2.5 V to 3.3 V | 0.5 | yes | 0.407 | 0.407 | 1763.8 | 1778.5 |
| 3.3 V to 0.8 V | 0.5 | yes | 0.545 | 0.222 | 1736.7 | 1733.4 |
| 0.8 V to 0.3 V | 0.5 | yes | 0.530 | 0.472 | 1681.2 | 1715.7 |
| 0.3 V to 3.0 V with a 100 MHz sine | 6 | yes | 0.587 | 0.575 | 1839.3 | 1856.9 |
| 3.0 V to 3.3 V | 0.5 | yes | 0.461 | 0.461 | 1780.4 | 1797.9 |
| fall 0.01 ns | 0.01 | no | 15.955 | 15.955 | 1171.5 | 1208.2 |
| rise 0.01 ns | 0.01 | no | 18.285 | 18.285 | 1168.1 | 1183.8 |

C_eff is the charge over the voltage moved at the end of each ramp. At the kit's fastest slew the model misses in the first tenth of the swing, where it moves too little charge, although its C_eff at the end of the 17 ps ramp lies within 3.2% of the netlist's. At all 23 tuple states the model's capacitance at 100 MHz equals the reduced local model's within 0.0001%. Every reduced model passes the pole check. The figures come from `tests/playback.tcl` in the clean-clone CI run of commit 567862f (2 cores, 2026-12-21). A second clean clone in another folder, running `tests/playback.tcl release` on the same day, gave the same figures to the last printed digit, now that both prepare the same netlist. Every CI run writes them afresh into `playback.rpt`.

The model of the specification's example command (`orcap::trajectory -ramp rise -slews {fast slow} -delta 0.02`) places 14 tuples, 7 on each trained edge. It passes its tuple check but misses the playback bound in every gated window, by 4.33 times on the sine, 2.82 on the 0 V to 2.5 V edge and 2.72 on the rising 1.1 ns edge. With both ramps the same slews and delta place 26 tuples, and at tuple 0 ngspice reached the held operating point only through its transient-op fallback after gmin and source stepping failed, so its tuple check misses. A playback of that model's draft, run outside the product's flow, misses by 3.40 times on the sine and 2.09 times on the rising 1.1 ns edge, as the landing of the load model measured. Neither model is written, and both stand in `signoff/pending` with their figures. They come from `make model` with `ORCAP_RAMP`, `ORCAP_SLEWS` and `ORCAP_DELTA` set, each in a clone of its own (2026-12-21).

Design review case B5, a tuple on the kit's fastest ramp, fails. `tests/fast_ramp.tcl` trains the rising PAD edge at 0.01 ns with delta 0.02 in a build folder of its own. The controller places 7 tuples, and none lies on the 16.7 ps ramp, because the relative state error stays below delta until 0.2 ns. CI runs the case on every landing, and `tests/all.tcl` counts it as a listed miss as long as its row `model:gpiov2_pad_fast_ramp` stands in `signoff/pending`. A listed case that passes fails until its row is removed.

PMTBR, reported beside PRIMA by `make release`, misses its tuple check. At tuple 0 (0.1 ns) ngspice found no held operating point of the PMTBR model: gmin and source stepping failed, and its transient-op fallback had not ended after 45 minutes of CPU time, when the run was stopped (`tests/playback.tcl release` in a clone of this stage, 2026-12-21). The landing of the load model had the same failure at tuple 15, on the netlist of that time. The model is not written, and `model:gpiov2_pad_pmtbr` stands in `signoff/pending`. A deck that Newton cannot settle has no limit on its time, so `make release` waits on it until ngspice gives up.

The model is slower than the netlist it replaces. Its playback took 494.8 s of transient CPU time against 48.9 s for the transistor netlist in the same CI run (a ratio of 0.10, against the goal of 100), because 23 tuples of 60 states make about 166,000 linear controlled sources and 1,400 behavioural products that ngspice loads at every Newton iteration. The file is 8.4 MB. The goal stands in `signoff/pending` with these figures.

| Step of the load model, one core | Time |
|---|---|
| Training session (262 candidates on the two 1.5 ns edges, load, stops, dumps; 0.83 GB before deletion) | 207 s |
| Controller and saved local models (23 tuples) | about 40 s |
| PRIMA reduction, basis, projection and pole check | 9.3 s |
| The model at 23 tuple states (one ngspice deck each) | about 300 s |
| Playback, transistor netlist and model | about 160 s and 560 s |

## Tests and gates

`make test` prints every step with its wall time and ends with `N passed, N failed`, after the pending list and the listed misses. It builds the extension while Magic extracts the pad. The training session of the load model and the model at its 23 tuple states (`tests/playback.tcl tuples`), then case B5 (`tests/fast_ramp.tcl`), run as a third process beside the two reference sessions of `tests/cap_unseen.tcl`. The tuple decks are therefore done before signoff copies the project for its planted faults, and both the clean fault copy and the playback gate reuse them, because every deck names what it includes by a path relative to its run folder and a deck whose text is unchanged is reused. `tests/linearise.tcl` and then the rest of `tests/playback.tcl` run one session at a time while signoff runs, because signoff leaves one of the two CI cores idle for most of its time.

A case that is known to miss, such as B5 or the fastest-slew windows of the playback, prints `NAME: N passed, M failed, K missed`. It does not fail CI while its key stands in `signoff/pending`, it fails when it misses without a row, and it fails when it passes while its row is still there (`pending::case_verdict`). A case that could not run or failed is never counted as a miss.

| Check | Limit | Where |
|---|---|---|
| Charge measurement on a linear 1 pF capacitor and a junction diode of known C(V) against hand calculation, ranges, interpolation, schedule, settle limit | 0.5% (capacitor), 1% (diode), sign of rise minus fall | `tests/capgrid.test` |
| Netlist preparation, ESD mapping, junction capacitance of one mapped device by hand | 5% | `tests/netlist.test` |
| Canonical netlist: one small pad written twice with other net names, element order and port order, a symmetric pair in both orders, a moved connection, a garbled input | same text and key, or a different text, or an error | `tests/netlist.test` |
| Two extractions of the pad in two folders, and the first with the elements of every subckt reversed, prepare alike | byte for byte, and the same key | `tests/same_netlist.tcl` (`make release`) |
| Kit Liberty reader | fails on a missing file, a garbled header and a missing attribute | `tests/libread.test` |
| `orcap::pad` argument and kit errors (a temperature given as text, a corner where the kit ships no Liberty at those voltages), the kit value only where the kit ships the corner, the receiver node found in the netlist map and an unknown one | writes nothing | `tests/pad.test` |
| Miller part and C(V) on a hand case, an inverter driving 20 fF with overlap capacitance only: held output gives Cgs + Cgd (60 fF), free output Cgs + 2 Cgd (90 fF), so the Miller part is Cgd (30 fF) on both edges, and C(V) at both rails is 60 fF; swapped, unsettled or missing held edges, a garbled or short C(V) file | 0.5% (held, free and Miller), 0.5% (C(V)), each error case | `tests/capgrid.test` |
| Extrapolation marks: `-temp 150` and `-temp 125` marked, `-temp 100` not, and the Liberty header comment, datasheet and `cv.csv` of every written corner marked exactly when it lies outside the kit's span | exact | `tests/corners.tcl`, `tests/corners.test` |
| C(V) plot: one plot a pin with every corner, a garbled, missing or otherwise laid out `cv.csv` | fails on each error | `tests/plot_cv.test` |
| Liberty values and every grid.csv value at the nine grid points against independent direct runs, range ends against the direct extremes, and the sign of rise minus fall | 5% or 10 fF, same sign where the direct asymmetry exceeds 2% | `tests/cap_unseen.tcl`, first part |
| Direct 50% values at unseen slews (0.38 ns, 1.13 ns) and swings (0 V to 2.5 V, 0.8 V to 3.3 V and the same shares of other rails) inside the written range, and direct full values at the unseen slews against `capacitance` | range widened by 5% or 10 fF, and 5% or 10 fF | `tests/cap_unseen.tcl`, second part |
| Every measured pin carries `capacitance`, `rise_capacitance`, `fall_capacitance` and both ranges | none missing | `tests/cap_unseen.tcl`, `tests/kit_compare.tcl` |
| Local model assembly: a hand-made resistor, capacitor, diode and MOSFET against hand-derived G and C, reverse mode, series drain, PMOS frame, a resistor and capacitor against the hand formula of their admittance, contributions adding up to the admittance, their tables by class and subcell sorted and summed, dump, raw and circuit errors, stability of a planted unstable case, the comparison's limits, the trip bias, trajectory candidates (at most 400), stops moved off PWL corners and the stop list | exact to 1e-9, and the limits just past and just inside | `tests/linearise.test` |
| Port admittance and every node voltage of the assembled local model against ngspice AC, PAD and OE_N at three biases and three frequencies | 1%, and for a node 1% of its size or 0.1 mV | `tests/linearise.tcl` |
| Reduction, basis, projection, backward Euler, poles, save and load: PRIMA moments of an RC ladder by hand, PMTBR against the exact transfer function, the basis cap, KCL at the internal drain and source, a Ritz value within 10% of a pole with a residual of at most 1e-3, a tuple settled at 10 uA | 1e-9, each error case, and the limits just past and just inside | `tests/tpwl.test` |
| Candidates, stops on raw times, the training chain, the tuples file, the controller on a diode-RC toy, argument errors of both commands, the 2 GB disk limit of the training session | exact, the disk limit to the byte | `tests/trajectory.test` |
| Subcircuit text, node values and AC of hand models in ngspice, window comparison, playback plan, the tuple verdict and the rest of the held state | 1e-9, 1e-6 for AC, the 5% and 10 fF limits just past and just inside at 2% of the swing and beyond 10%, the 1% start, and the 1% and 1e-6 of the tuple check and its 1e-9 rest residual just past and just inside | `tests/blend.test` |
| Weights at hand-calculated points and the subcircuit's weights in ngspice | 1e-9 | `tests/weights.tcl` |
| PAD load model: pole check of every reduced model, the model at every tuple state against the tuple's reduced model, pin charge along unseen waveforms against the transistor netlist from 1% of the swing, the fastest-slew edges reported beside them | 1% at 100 MHz, and 5% or 10 fF in capacitance form below 10% of the swing and in charge form above | `tests/playback.tcl` |
| Playback charge: the integrator against a 2 pF load in ngspice on both edges, the decks naming the model by a relative path, a copy of the project rendering the same decks, the header's trained and checked range | 1e-16 C, exact | `tests/blend.test` |
| Design review case B5: a tuple on the rising PAD ramp at 0.01 ns with delta 0.02 | at least one, listed miss while none | `tests/fast_ramp.tcl` |
| `orcap_miller_rise` and `orcap_miller_fall` of PAD, the sign of rise less fall, and cv.csv at the PAD biases just below and just above the rising trip, against a direct session on the raw extraction | 5% of the direct value or 10 fF for each Miller part, 5% of the direct rising Miller part or 10 fF for C(V), same sign where the direct parts differ by more than 2% of the larger | `tests/miller.tcl` |
| Miller gate: every limit just inside and just past (the C(V) limit at a 40 fF and a 300 fF rising part), the bias bracket from lists in both orders, the sign with unequal parts in both orders, a swapped pair inside the 10 fF limit and a pair with no sign to check, the 50 mV sweep against a 10 mV sweep of a hand curve, the held runs' waves and windows, its settle, switch, hold and branch limits, log, Liberty, cv.csv and corner errors, finding in_b in a small hierarchy, and the reference on a level-1 inverter (held Cgs + Cgd = 60 fF, free Cgs + 2 Cgd = 90 fF, Miller part 30 fF on both edges, trip 0.9 V within one sweep step) | the limits exactly, and 1% of the hand values | `tests/miller.test` |
| Kit pad Liberty comparison at exactly the process, voltages and temperature of our Liberty, whose corner name must agree with its header | median of the absolute differences at most 25%. A corner where the kit ships no Liberty is reported with the kit's corners at that process and voltages and passes without a median | `tests/kit_compare.tcl`, `tests/kit_compare.test` |
| Pending list | no key names an accuracy gate, a part row says what is not built yet, and a model row gives its measured error, the run that measured it and the date; a listed miss is counted as such only with its row | `tests/pending.tcl`, `tests/pending.test` |
| signoff | last line PASS or OPEN with every open item listed | `signoff/orcap.toml` |

The direct reference decks in `tests/reference/` are built from the raw Magic netlist with their own ESD mapping, substrate tie and state table, and share no code with `tcl/netlist.tcl` or `tcl/kit.tcl`, so a fault planted there cannot move both sides of a comparison. They measure by a different route: each point starts from the DC operating point at the swing's low level, goes once through the swing, and integrates the source current with ngspice's `meas` on a 50 ps step limit. Its DC currents are averages over the 2 ns that end 0.5 ns before the next edge, because a current read at the edge start itself picks up the ramp through ngspice's interpolation. They run at all nine grid points of each checked pin, so that the range ends come from the direct values and not from where grid.csv put them, and at two slews and two swings that no grid point used, 13 point pairs for each pin, both edges each. `ORCAP_JOBS` sets the number of reference sessions run side by side. The process, temperature and rails of the decks come from the corner name, which `tests/cap_unseen.tcl` takes as `-corner` (tt_025C_1v80_3v30 when it is not given). A Liberty whose `nom_temperature` differs from the corner's fails, and the decks at the default corner are the same text as before, so their sessions are still reused.

`tests/miller.tcl LIB CV_CSV -corner CORNER` holds the Miller part, the sign of rise less fall and the C(V) curve near the trip point to one reference session of its own for each corner (`tests/reference/miller.tcl`), built like the other direct decks. It finds the receiver's first internal node (in_b) as the one net of `sky130_fd_io__gpiov2_in_buf` that joins the channels of the nfets and the pfets gated by IN_H, and names it through the instances above it. The session runs PAD from 0 V once through the full swing and then through a rising and a falling edge at 0.76 ns, each followed by 30 ns. It runs that waveform twice more with in_b tied through 1 mOhm to its level before the rising and before the falling edge, then a rising DC sweep in 50 mV steps for the trip (in_b through VDDIO/2), and then the operating point and AC at 1 MHz at the nearest cv.csv bias on each side of the trip, with a `.nodeset` of in_b at VDDIO. The Miller part of an edge is the free less the held charge from the edge start to the end of the hold, each less its own DC currents, over the swing.

The Miller rows are held to 5% of the direct part or 10 fF. The C(V) rows take the same limit of the direct rising Miller part and not 5% of the capacitance, which at about 90 fF would exceed half the span of the whole PAD curve (about 1750 fF to 1900 fF at 25 C). Because the two Miller parts of PAD lie only about 5 fF apart, a Liberty with the two swapped would pass both rows, so a sign row asks for the same sign of rise less fall as the direct parts wherever those differ by more than 2% of the larger. Where they do not, the row fails as having no sign to check, as the sign row of `tests/cap_unseen.tcl` does. Every compared row prints its error over its limit, so a failing row shows how far past the limit it lands.

A direct value is used only when in the free run in_b has moved at least half the rail over the edge and less than 1% of it over the last 10 ns, when the hold has kept in_b within 1 mV, when the Miller part has moved less than a tenth of its limit over the last 10 ns, and when in_b at each C(V) operating point lies within 5% of the rail of the rising sweep at that bias or of the other rail. The 50 mV sweep replaced one in 10 mV steps, and the two are taken to cross VDDIO/2 in the same 50 mV step, as they do at tt_025C_1v80_3v30 (between 1.85 V and 1.90 V, at 1.855 V in 10 mV steps in the run of commit f8c8f37 and at 1.875 V in 50 mV steps). The nearest bias on each side is then the same for both unless a bias lies within one step of the trip, and such a bias leaves the C(V) rows undecided. Otherwise the row fails as not decided. The gate also fails when the Liberty's `nom_temperature` or a row of cv.csv names another temperature or corner than `-corner`.

| Row | Ours (fF) | Direct (fF) | Error over limit |
|---|---|---|---|
| PAD Miller rise | 38.36 | 39.04 | 0.07 of 10 fF |
| PAD Miller fall | 33.58 | 34.14 | 0.06 of 10 fF |
| PAD Miller sign, rise less fall | +4.78 | +4.90 | same sign |
| PAD C(V) at 1.65 V, below the rising trip at 1.875 V, rising branch | 1806.23 | 1805.36 | 0.09 of 10 fF |
| PAD C(V) at 2.0625 V, above the trip | 1829.76 | 1829.21 | 0.05 of 10 fF |

These figures come from `taskset -c 2 tclsh tests/miller.tcl` of commit 4cc56fe on the CI sample that commit 9ac20c9 built at tt_025C_1v80_3v30, with C(V) from the slow ramps (2026-12-21), whose reference session took 525 s on one core beside other runs: 111 s to load, 117 s for the free run, 86 s and 157 s for the held runs, 24 s for the sweep and 29 s for the two C(V) points. The direct C(V) points are AC solutions, and each is compared with the branch of cv.csv on which its operating point lies, which `in_b` shows against the rising sweep (within 5% of the rail of the sweep for the rising branch, within 5% of the other rail for the falling one). At -40 C the operating points of the default solver fall on the falling branch inside the hysteresis window although the `.nodeset` asks for the rising one. The session of commit f8c8f37 took 658 s, of which 87 s for its 10 mV sweep, and the held runs, unchanged since, took 95 s and 189 s there.

Two ways to shorten the session further were tried on the same sample, in the session deck and in a deck built from its circuit, and dropped. Held runs that start from the DC operating point at the level before their edge, with in_b held from the start, gave held charges 9.45 fF (rise) and 5.12 fF (fall) above those of the full waveform, although in_b was held in both, so the pin's history and not only the hold sets the receiver's state, and the held runs keep the free run's waveform. A 10 mV sweep over the crossing step alone starts from a fresh operating point, and from 1.80 V it fell to the low branch at 1.81 V, where the sweeps from 0 V stay high up to 1.85 V, so it cannot settle the side of a bias near the trip.

With the fault `receiver_length_doubled` planted in a copy of commit 2e87e50 and `make ci-lib CI_PINS=PAD` run there (308 s, 2026-12-21), the grid wrote 50.68 fF for the rising and 35.41 fF for the falling Miller part, and cv.csv 1822.93 fF at 1.65 V and 1892.32 fF at 2.0625 V. Against the unchanged direct values the gate gives:

| Row | Ours (fF) | Direct (fF) | Error (fF) | Error over limit |
|---|---|---|---|---|
| PAD Miller rise | 50.68 | 39.04 | +11.64 | 1.16 of 10 fF, fails |
| PAD Miller fall | 35.41 | 34.14 | +1.27 | 0.13 of 10 fF |
| PAD Miller sign, rise less fall | +15.27 | +4.90 | | same sign |
| PAD C(V) at 1.65 V | 1822.93 | 1805.36 | +17.57 | 1.76 of 10 fF, fails |
| PAD C(V) at 2.0625 V | 1892.32 | 1829.21 | +63.11 | 6.31 of 10 fF, fails |

`capacitance` rose by 2.8% (1902.79 fF against 1850.13 fF in the run of commit f8c8f37), inside the 5% bound of `tests/cap_unseen.tcl`.

The planted faults are patches under `tests/faults/`, listed as `[[fault]]` entries in `signoff/orcap.toml`.

| Fault | Patched part | Fails |
|---|---|---|
| `oe_left_on` | `oe off` state in `tcl/kit.tcl` | the PAD grid, which refuses an edge that conducts more charge than it stores (signoff expects that message) |
| `ff_as_pf` | unit conversion of the Liberty writer | `tests/cap_unseen.tcl`, capacitance of every pin |
| `rise_fall_swapped` | Liberty writer | `tests/cap_unseen.tcl`, sign of rise minus fall on PAD |
| `weights_largest_distance` | weight function and subcircuit writer of `tcl/tpwl.tcl` | `tests/weights.tcl` (hand-calculated weights) and `tests/playback.tcl tuples` (the PAD load model at its tuple states), two entries |
| `receiver_length_doubled` | netlist preparation in `tcl/netlist.tcl`: L of the receiver input device XI587 (its five extracted fingers) doubled | `tests/miller.tcl`, the PAD Miller rise row and both PAD C(V) rows |

CI characterises a sample of pins, PAD and OE_N of gpiov2 at tt_025C_1v80_3v30, writes them afresh on every run, holds them to both accuracy gates and holds PAD to the Miller gate. PAD stays because it has the widest range and the largest values, and OE_N because it is the three-state control that the faults name and the input pin that signoff re-measures. The other 20 signal pins, OUT among them, are characterised by `make` and gated by `make release`, because 13 reference pairs for each pin with the fault runs do not fit a CI that must stay well within 60 minutes on 2 cores (see the budget below and `signoff/pending`). The sample Liberty of every pin is committed in `samples/`.

The corners -40 C and 125 C are written, every pin, and gated by `make release` only, and they are not yet `[[corner]]` entries of `signoff/orcap.toml`. signoff needs a written Liberty at every `[[corner]]` in every run and then runs its logic check there (332 s at -40 C and 295 s at 125 C on one core), and the PAD session of a corner took 264 s to 384 s with 9 C(V) points, a reference session of 13 point pairs about 1100 s and the Miller reference several minutes more, on a CI that already takes most of its 60 minutes (these figures come from `signoff run --only logic` and `make ci-lib` at each corner, run beside other work on the 8-core host on 2026-12-21). Both corners stand in `signoff/pending` until CI can carry the PAD pin there, which the plan asks for.

signoff re-measures the capacitance of the input pins in the sample (OE_N) as charge over swing within a factor of 1.35, which it calls a rough comparison. It does not simulate the inout PAD pin, so the 5% bound on every pin, PAD included, is held by `tests/cap_unseen.tcl`. When OUT was in the CI sample, signoff gave it 45.09 to 45.33 fF against our 43.01 fF and our direct 42.96 fF, while OE_N agreed to 0.01 fF. The difference comes from the state and not from the measurement. signoff measures OUT on edges after the vector OE_N = 0, so the driver is enabled and PAD follows OUT, while our grid holds OE_N = 1. The output-driver gate nets PU_H_N[3], PU_H_N[2] and PD_H[4] then fall by 2.2 V to 3.3 V while OUT rises, and their 1.65 fF of extracted coupling to OUT draws about 4.3 fC more from the OUT source. signoff's own deck rerun in ngspice with OE_N held at 1 gives 42.95 fF rising and 42.98 fF falling, and a 50 ns longer window, our DC subtraction or our 0.76 ns slew move its figure by less than 0.35 fF. Moving OUT once before OE_N = 0 in the vectors did not change the edges that signoff measures (45.09 to 45.33 fF again). These figures come from `signoff run --only arcs` on commit 026de0e (deck arcs1-0.sp), its reruns in ngspice, and a second arcs run with the reordered vectors, all on 2026-12-20.

Its logic check runs the vectors in `signoff/orcap.toml` (into the `oe off` state, then through the driver and the receiver) and leaves three items open with a `tool:` reason in `signoff/pending`. Two of them are the constant outputs TIE_HI_ESD and TIE_LO_ESD. The third is PAD after OE_N = 1, which signoff expects to float. It pulls PAD to each rail in turn and asks for at least 2.97 V after one pull and at most 0.33 V after the other. At the configured `step_ns = 20` the pull is 17.6 uS (56.8 kOhm) at full strength for 14.1 ns, and with the pad's 1.78 pF near 0 V that is a time constant of about 101 ns, so PAD moves from -0.14 V to 0.29 V and back to 0.28 V. signoff scales the pull with 1/step_ns, so a longer step does not help. At `step_ns = 100` the pull is 3.52 uS for 70.5 ns and PAD again reads 0.29 V and 0.28 V, while the logic run takes 335 s instead of 298 s. PAD would need about 17 times more pull, so the item stays open with the PAD grid as its stand-in. These figures come from `signoff run --only logic` on commit 026de0e (its deck at `step_ns` 20 and 100, 2026-12-20).

## Budget

Wall times of `taskset -c 0,1 bash .ci/run` on a clean clone with an empty `HOME`, on 2 cores of an 8-core host: commit fb731a9 with nothing else running (2026-12-21), commit 06b8f74 of the Miller stage, which added the Miller part, C(V), the Miller gate and its fault, with the corner runs and release gates of that stage running on the other 6 cores, commit f566466, whose C(V) ramps take a 0.25 ns step limit, with other runs on the host, and commit 5d91c04, the same code with the other cores mostly idle (2026-12-21). Steps in one row ran side by side. The runs ended with 844, 1050, 1053 and 1053 passed, 0 failed.

| Step | fb731a9 (s) | 06b8f74 (s) | f566466 (s) | 5d91c04 (s) |
|---|---|---|---|---|
| `orcapla` build, beside the Magic extraction | 205 | 145 | 164 | 176 |
| Magic extraction of gpiov2 | 208 | 156 | 180 | 177 |
| Unit tests (tcltest files) | 22 | 25 | 24 | 23 |
| CI sample grid (PAD and OE_N in two sessions), with the held Miller runs and the C(V) ramps from 06b8f74 | 240 | 275 | 313 | 290 |
| `tests/cap_unseen.tcl` (two reference sessions of 13 point pairs) | 1386 | 1206 | 1653 | 1390 |
| beside it: training and the model at its 23 tuple states | 932 | 1058 | 1200 | 1006 |
| beside it, after the tuples: case B5 (`tests/fast_ramp.tcl`), ended this long after the step began | 1132 | 1268 | 1393 | 1224 |
| beside it: the Miller gate (`tests/miller.tcl`), ended this long after the step began | | 1826 | 1224 | 976 |
| `signoff run` (logic, arcs, faults) | 857 (287, 660, 195) | 1242 (304, 743, 497) | 1241 (299, 684, 555) | 1083 (267, 657, 424) |
| beside it: `tests/linearise.tcl` | 244 | 249 | 231 | 198 |
| beside it, after linearise: `tests/playback.tcl`, counted from the start of linearise | 893 | 1095 | 1050 | 823 |
| whole CI | 2751 | 3526 | 3414 | 2966 |

In the run of 06b8f74 the Miller gate's reference session followed case B5 in the third process and ran alone for about 600 s after the reference sessions of `tests/cap_unseen.tcl` had ended, with one core idle. It now starts beside them as a fourth process. The fault `receiver_length_doubled` adds about 300 s to signoff's faults, because its copy runs the PAD grid session again. 3526 s, 3414 s and 2966 s are within the 60 minutes that the specification allows, but well above the 45 minutes that the plan holds CI to, so the CI sample cannot grow before the compiled load model takes the model's own playback (about 480 s of CPU time) and the 23 tuple decks out. That model was built and measured on the branch `compiled-load-model` (its playback took 5.48 s of transient CPU time against 169.30 s for the netlist, and its tuple check about 1 s in one session), and it is not on main, because it misses one gated playback window, the 0.5 V move from 0.8 V to 0.3 V, by 1.017 times its bound.

The corner sessions, each PAD session alone on its own core beside other runs on the host (2026-12-21), took:

| Corner | PAD session (s) | Every pin (s) | PAD reference, 13 point pairs (s) | Miller reference (s) |
|---|---|---|---|---|
| tt_n40C_1v80_3v30 | 309 | 1607 (3 sessions on 3 cores) | 1108 | 653 |
| tt_025C_1v80_3v30 | 311 | 2188 (3 sessions on 3 cores) | 1206 (in CI, beside OE_N's) | 525 |
| tt_125C_1v80_3v30 | 303 | 1680 (3 sessions on 2 cores) | 966 | 433 |

A PAD session holds the three grid transients, the two held Miller runs and the C(V) ramps, whose deck does not depend on the number of C(V) points. The figures come from `scripts/liberty.tcl` with `ORCAP_CORNER` set (every pin, `ORCAP_JOBS=3`), `tests/cap_unseen.tcl -pins PAD -corner` and `tests/miller.tcl -corner` on this stage's code. The 25 C run of every pin is that of commit 1ef35ac, whose C(V) ramps have a step limit of 0.25 ns: with 0.5 ns the core-side session that ramps ENABLE_VSWITCH_H, VTRIP_SEL and eight other pins stopped with "timestep too small" where ENABLE_VSWITCH_H ends its rising ramp at 3.32 V. `tests/cap_unseen.tcl` on every pin at 25 C then took about 6400 s in three reference sessions on three cores (881 passed, 0 failed), beside other runs on the host.

`make release` with `ORCAP_JOBS=8` on a clean clone of commit b150371, on all 8 cores (2026-12-20), took 217 s to extract, 592 s for the grid of all 22 signal pins in eight sessions at 25 C, 2688 s for `tests/cap_unseen.tcl` on every pin (286 point pairs in eight sessions, 881 passed, 0 failed) and 1 s for `tests/kit_compare.tcl`, 3498 s in all before signoff. `make release` now runs all three corners, so its gates take about three times as long. It was not run whole in this stage. At -40 C and 125 C the grid was run on every pin and the accuracy gates on PAD only. At 25 C the grid and `tests/cap_unseen.tcl` ran on every pin, and `tests/miller.tcl` on PAD, on commit 1ef35ac. signoff's release bars were started and stopped at once in the run of b150371. Its arcs check re-measures every input pin in one ngspice process (about 13 minutes for OE_N alone), which would take hours for 20 inputs, and the release bars fail anyway while `signoff/pending` holds rows. The comparison of two fresh extractions in `tests/same_netlist.tcl` adds about 210 s with both extractions side by side on two cores, and about 3 s for each preparation. The whole `build/` folder of the CI run of 601c7e7 holds 31 MB, well under the 2 GB allowed for one pin and corner.

## Open items

`signoff/pending` lists every figure not yet met and every pad, pin, corner, format, check and fault of the specification not built yet, each with its reason.
