# Orcap

Orcap characterises the signal pins of sky130_fd_io pads from our own ngspice runs on the kit's extracted layout. For each pad, pin, state and corner it writes a pin-capacitance datasheet and a Liberty file with `capacitance`, `rise_capacitance`, `fall_capacitance` and their ranges. It is a Tcl package that is sourced in OpenSTA's `sta`, so the library it writes is read and timed where it is used.

```
sta> source orcap.tcl
sta> orcap::pad sky130_fd_io__top_gpiov2 -pin PAD -state {oe off} -temp 25
sta> orcap::liberty -out build/gpiov2_pin_cap.lib
```

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make          # every pin of sky130_fd_io__top_gpiov2 at tt_025C_1v80_3v30 into build/lib/
make test     # unit tests, the CI sample written afresh, the accuracy gates and signoff
```

`make` extracts the pad layout with Magic (C only, written under `build/extract/`), prepares the characterisation netlist and runs the capacitance grid. `make release` does the same and then runs both accuracy gates on every pin before signoff's release bars. `ORCAP_CELL`, `ORCAP_CORNER` and `ORCAP_PINS` select another pad, corner or set of pins, and `ORCAP_JOBS` the number of ngspice sessions run side by side (default 2). `.ci/run` is what CI runs: it installs what is missing and calls `make test` with an empty `HOME`.

The project needs these tools on the PATH: `sta` (OpenSTA), `ngspice` (45), `magic`, `yosys`, `tclsh` (8.6), `g++`, `md5sum` and `signoff`, the Tcl 8.6 headers and stub library (tcl-dev) and Eigen 3 (libeigen3-dev), and the sky130A kit under `$PDK_ROOT`. `make test` and `make release` build the C++ extension `orcapla` into `build/orcapla/` first (`make orcapla`, about a minute). The capacitance grid does not use it. `signoff` is the project's sign-off command. It is installed and tested on the machine, `signoff run signoff/orcap.toml` runs it on what was just built, and only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Commands

| Command | What it does | What it writes |
|---|---|---|
| `orcap::pad CELL -pin P [-state S] [-temp T] [-corner C] [-netlist extracted\|plain] [-kit K]` | Selects pad, pin, state and corner, finds the kit Liberty whose process and voltages match and reads its header, and prepares the netlist. | `build/<corner>/<cell>/netlist.spice` and its `.map` |
| `orcap::liberty -out F [-pins L] [-jobs N]` | Runs the capacitance grid of every pin (or of `L`) and writes Liberty. | `F`, `build/<corner>/<cell>/grid.csv`, `datasheet.md` |

Both are declared with OpenSTA's `define_cmd_args`, so `help orcap::pad` works in `sta`. An unknown pad, pin, state key or kit, or a corner for which the kit has no Liberty, stops the command before anything is written.

## Method

The netlist is the kit layout extracted by Magic with coupling capacitance and no resistance, flattened by `tcl/netlist.tcl`. ESD NFETs narrower than the model's single bin (W = 5.57 um against 17.5 um) are mapped to W = 17.5 um with the multiplier scaled by W/17.5 and the junction areas and perimeters scaled back by 17.5/W, so that the junctions keep their extracted size. Capacitors in parallel and capacitors to supply nets are merged (exact with ideal supplies), and every device gets a short name with a map file. Substrate nodes that hierarchical extraction leaves floating under the pad-frame overlay are tied to VSSD, which is the substrate net of every other subcell. Every deck sets `rshunt=1e12` because the extraction has floating metal nodes.

Each pin is driven by an ideal ramp at three slews of the kit's input transition index (0.01 ns, 0.76 ns as the reference and 1.5 ns, 20% to 80%) through three swings, once rising and once falling, while the other pins hold the state. Before the measured edges of a swing the pin goes once through that swing and settles for 10 ns, so that a pin with hysteresis starts in the state that a steady toggle keeps it in (the PAD receiver trips near 1.95 V rising and holds its level at 1.65 V). A current-controlled source copies the pin current into a 1 pF integrator, so that the charge is integrated by ngspice's own method (Gear, because the trapezoidal method rings between the ideal source and the pad) on its own time points. The DC current just before the edge is subtracted up to the middle of the ramp and the DC current at the new level after it, because a pin held at mid-rail can draw a DC current of its own (ENABLE_H draws 60 to 80 nA at 1.65 V). Both are charge slopes over a quarter of the hold, and the schedule puts a PWL corner at the end of every such window so that ngspice has a time point there. Every edge is followed by a 30 ns hold, because some pins held at mid-rail keep switching inside for several nanoseconds (ENABLE_H at 1.65 V moves charge up to about 9 ns after its edge). A DC current that still changes is weighed over the time it is subtracted for, and the run fails where that error exceeds a tenth of the specification's bound (0.5%, or 1 fF for each volt moved) in a value that is written: every 50% value, and the full-swing value at the reference point. grid.csv marks the other full values that did not settle (`full_settled`), which happens at mid-rail levels where some inputs keep drifting. The run also fails when the DC current moves more charge over the edge and hold than the edge stores (a driver left on). The PAD pin swings 0 V to VDDIO, 0 V to VCCD and VDDIO/2 to VDDIO. Other pins swing over their related power rail, its lower half and its upper half. The default state `oe off` is DM = 110, OE_N = 1, INP_DIS = 0 and VTRIP_SEL = 0, because the drive modes 000 and 001 turn the driver off by themselves and would hide OE_N.

| Liberty attribute | Value |
|---|---|
| `rise_capacitance` | charge from the start of a rising edge to its 50% point over the voltage moved by then, at 0.76 ns and full swing |
| `fall_capacitance` | the same on the falling edge |
| `capacitance` | charge after settling over the swing at 0.76 ns and full swing, mean of both edges |
| `rise_capacitance_range`, `fall_capacitance_range` | least and greatest 50% value over the nine grid points of that edge |

Note that OpenSTA loads a pin with the ends of these ranges, the least in min and the greatest in max analysis, and not with `rise_capacitance` and `fall_capacitance`, because its Liberty reader sets both min and max from a range given after them. The timing that users see therefore comes from the range ends. On the committed sample, `report_net` in `sta` gives a net with the PAD pin as its only load 1.0636 to 1.7887 pF, against `rise_capacitance` 1.667 pF and `fall_capacitance` 1.721 pF. The datasheet states the same for its pad pin.

One ngspice process loads the models and the netlist once per session (84 s for the prepared extracted gpiov2 with one operating point, timed on one core on 2026-12-20) and runs one transient per slew, with the sources altered between them. The PAD pin has a session of its own and the core-side pins share the others, each pin switching in its own time slot. The specification asks for one model load per pad and corner, and with two sessions side by side a pad and corner costs two loads. One session would run the PAD and core-side transients one after the other, which CI on 2 cores cannot afford, so the trade stands in `signoff/pending`. A session whose deck is unchanged (the deck carries the netlist's checksum) is reused, like make. The prepared netlist in turn is reused only when its header carries the same preparation key, a checksum of the raw netlist, the preparation procedures as loaded and the pad's table entry, so an edit of `tcl/netlist.tcl` or of the pad table prepares it again. Any ngspice error, failed measurement, aborted analysis or missing output fails the command, and no value is ever defaulted.

The Liberty header values (thresholds, units, `voltage_map`, `nom_process`, `nom_voltage`) are the kit's, and only the temperature in `operating_conditions` and `nom_temperature` is ours. Pin directions, functions, `three_state`, related power pins, `pg_pin` groups and bus types are read from the kit Liberty. No table and no number is copied from it, and the cell area comes from the kit LEF.

## Local linear models

The later load model of a pin is built from local linear models of the whole pad network, C dx/dt + G (x - x_i) + j_i + B u = 0, taken at states x_i of the pad. The C++ extension `orcapla` (`src/orcapla.cpp`, Tcl stubs and Eigen sparse matrices) assembles them from the operating points of the devices, because ngspice gives no usable matrix dump. x holds every node that no source holds, the internal nodes that ngspice gives each MOSFET and the branch current of the source that drives the pin. Supplies and held pins are small-signal ground, B and L select that branch, and the output is the pin current. On the extracted gpiov2 a model has 9,843 unknowns.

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

The stamps are those of ngspice's own BSIM4 small-signal load in its quasi-static form, with gate resistance, gate tunnelling and rdsmod 1 left out, which no device of the pad uses. BSIM4 prints voltages in the frame of the device type and currents, conductances and charge derivatives in the frame of the effective drain, which is the source when vds is negative, so the stamps swap the roles of drain and source there. Impact-ionisation and GIDL conductances are not among the quantities that ngspice prints, and they are left out, as is gbmin (1 pS) beside each 50 ohm body resistor. ngspice leaves the internal drain and source out of its output files, so their voltages are rebuilt as v(g) - vgs and that plus vds in the device's frame. The source found through vgs must agree with the one found through vbs within 0.1 mV, or the dump and the node voltages belong to different states and the assembly fails. The extraction contains four metal resistors of 0.02 um width, which the kit model turns into -0.033 ohm after its width correction. ngspice simulates them as they are, in the grid too, so the assembly keeps them.

The check runs ngspice's own AC analysis at the same bias, in the same session (`tests/linearise.tcl`, in CI). At three DC biases of PAD and of OE_N (0 V, the trip point and the rail) the port admittance of (G, C) must equal ngspice's within 1% at 1 MHz, 100 MHz and 1 GHz, and so must every node voltage of the solution, within 1% of its own size or 0.1 mV for the 1 V drive, because the port is mostly capacitive and a wrong stamp on an internal node could hide behind it. A miss prints the contributions of each device class and subcell to the admittance, which add up to it. The PAD receiver has hysteresis, so its trip bias is the last crossing of IN through VCCD/2 on a rising DC sweep in 10 mV steps plus one step, where only the high branch is left and the operating point is unique. A core-side pin is checked at half its rail. The session runs without KLU, because ngspice's AC operating point of the extracted gpiov2 stops with "Too many iterations without convergence" under KLU and converges with the default solver.

| Pin | Bias | 1 MHz | 100 MHz | 1 GHz | Worst node |
|---|---|---|---|---|---|
| PAD | 0 V | 1807.97 fF, 0.0000% | 1797.63 fF, 0.0037% | 1643.38 fF, 0.0099% | 18% of its limit |
| PAD | trip, 1.865 V | 1827.39 fF, 0.0000% | 1817.52 fF, 0.0041% | 1627.78 fF, 0.0149% | 18% |
| PAD | 3.3 V | 1901.64 fF, 0.0000% | 1891.04 fF, 0.0042% | 1708.03 fF, 0.0151% | 18% |
| OE_N | 0 V | 27.91 fF, 0.0000% | 27.90 fF, 0.0000% | 27.74 fF, 0.0000% | 0.2% |
| OE_N | 0.9 V | 27.41 fF, 0.0000% | 27.41 fF, 0.0000% | 27.21 fF, 0.0000% | 1% |
| OE_N | 1.8 V | 26.69 fF, 0.0000% | 26.68 fF, 0.0000% | 26.59 fF, 0.0000% | 1% |

The capacitance is the imaginary part of the assembled admittance over 2 pi f, and the percentage is its distance from ngspice's complex admittance. The figures come from `tests/linearise.tcl` in the CI run of commit ee701f0 (2026-12-20), and every CI run writes them afresh into `linearise.rpt`. The KCL residual of j at each operating point (up to 1.5 uA) comes from the six printed digits of the internal drain and source across the few ohms of the ESD devices, and the trajectory stage has to restore KCL there (`signoff/pending`).

A local model is stable when every finite generalised eigenvalue of C dx/dt = -G x has a real part of at most 1e-9 times the largest eigenvalue's magnitude (`orcapla::stability`). G and C are scaled to unit size first, and an eigenvalue whose beta is below 1e-12 of its alpha belongs to an unknown without capacitance and is left out as infinite. The solver is dense, so the test takes models of up to 2,000 unknowns, which covers the reduced models of the next stage. The full 9,843-unknown model is not checked this way, and its AC check stands in.

A trajectory is captured in one transient that stops at every candidate time (`stop when time > T`, the dump, `delete all`, the next `stop when`, then `resume`). ngspice puts a time point on each condition and stops just past it. A condition within femtoseconds of a PWL corner aborts the transient without a message, so the candidates on the ramp's two corners stop 1 ps early. The node voltages of every time point are written once, in binary, when the transient ends, and `stops.txt` gives the time point of each stop. `scripts/capture_benchmark.tcl` runs one such trajectory of PAD and assembles the model at every stop. Batch control can do all of this, so libngspice is not needed.

| Capture and assembly, 2 cores | Time | Disk before deletion |
|---|---|---|
| PAD and OE_N at three biases each (the CI gate, two sessions side by side: load, DC sweep, three op points with dumps, three AC runs) | 146 s, and 0.42 to 0.48 s to assemble a state | 3.9 MB a state |
| PAD rising at 0.76 ns, full swing (201 candidates on 201 distinct time points: 101 on the ramp, 100 log-spaced over 30 ns of settling) | 252 s to capture, 101 s to assemble all 201 states (0.50 s each) | 651 MB |

The first row is from the CI run of commit ee701f0 on `taskset -c 0,1`. The second is `taskset -c 4,5 tclsh scripts/capture_benchmark.tcl` on the same tree (2026-12-20), whose assembling process peaked at 128 MB, well within the 4 GiB allowed.

## Tests and gates

`make test` prints every step with its wall time and ends with `N passed, N failed`, followed by the pending list. It builds the extension while Magic extracts the pad, and runs `tests/linearise.tcl` one session at a time while signoff runs, because both of those leave one of the two CI cores idle.

| Check | Limit | Where |
|---|---|---|
| Charge measurement on a linear 1 pF capacitor and a junction diode of known C(V) against hand calculation, ranges, interpolation, schedule, settle limit | 0.5% (capacitor), 1% (diode), sign of rise minus fall | `tests/capgrid.test` |
| Netlist preparation, ESD mapping, junction capacitance of one mapped device by hand | 5% | `tests/netlist.test` |
| Kit Liberty reader | fails on a missing file, a garbled header and a missing attribute | `tests/libread.test` |
| `orcap::pad` argument and kit errors | writes nothing | `tests/pad.test` |
| Liberty values and every grid.csv value at the nine grid points against independent direct runs, range ends against the direct extremes, and the sign of rise minus fall | 5% or 10 fF, same sign where the direct asymmetry exceeds 2% | `tests/cap_unseen.tcl`, first part |
| Direct 50% values at unseen slews (0.38 ns, 1.13 ns) and swings (0 V to 2.5 V, 0.8 V to 3.3 V and the same shares of other rails) inside the written range, and direct full values at the unseen slews against `capacitance` | range widened by 5% or 10 fF, and 5% or 10 fF | `tests/cap_unseen.tcl`, second part |
| Every measured pin carries `capacitance`, `rise_capacitance`, `fall_capacitance` and both ranges | none missing | `tests/cap_unseen.tcl`, `tests/kit_compare.tcl` |
| Local model assembly: a hand-made resistor, capacitor, diode and MOSFET against hand-derived G and C, reverse mode, series drain, PMOS frame, a resistor and capacitor against the hand formula of their admittance, contributions adding up to the admittance, dump, raw and circuit errors, stability of a planted unstable case, the comparison's limits, the trip bias, trajectory candidates (at most 400), stops moved off PWL corners and the stop list | exact to 1e-9, and the limits just past and just inside | `tests/linearise.test` |
| Port admittance and every node voltage of the assembled local model against ngspice AC, PAD and OE_N at three biases and three frequencies | 1%, and for a node 1% of its size or 0.1 mV | `tests/linearise.tcl` |
| Kit pad Liberty comparison | median of the absolute differences at most 25% | `tests/kit_compare.tcl` |
| Pending list | no key names an accuracy gate, and a part row says what is not built yet | `tests/pending.tcl` |
| signoff | last line PASS or OPEN with every open item listed | `signoff/orcap.toml` |

The direct reference decks in `tests/reference/` are built from the raw Magic netlist with their own ESD mapping, substrate tie and state table, and share no code with `tcl/netlist.tcl` or `tcl/kit.tcl`, so a fault planted there cannot move both sides of a comparison. They measure by a different route: each point starts from the DC operating point at the swing's low level, goes once through the swing, and integrates the source current with ngspice's `meas` on a 50 ps step limit. Its DC currents are averages over the 2 ns that end 0.5 ns before the next edge, because a current read at the edge start itself picks up the ramp through ngspice's interpolation. They run at all nine grid points of each checked pin, so that the range ends come from the direct values and not from where grid.csv put them, and at two slews and two swings that no grid point used, 13 point pairs for each pin, both edges each. `ORCAP_JOBS` sets the number of reference sessions run side by side.

The planted faults are patches under `tests/faults/`, listed as `[[fault]]` entries in `signoff/orcap.toml`.

| Fault | Patched part | Fails |
|---|---|---|
| `oe_left_on` | `oe off` state in `tcl/kit.tcl` | the PAD grid, which refuses an edge that conducts more charge than it stores (signoff expects that message) |
| `ff_as_pf` | unit conversion of the Liberty writer | `tests/cap_unseen.tcl`, capacitance of every pin |
| `rise_fall_swapped` | Liberty writer | `tests/cap_unseen.tcl`, sign of rise minus fall on PAD |

CI characterises a sample of pins, PAD and OE_N of gpiov2 at tt_025C_1v80_3v30, writes them afresh on every run and holds them to both accuracy gates. PAD stays because it has the widest range and the largest values, and OE_N because it is the three-state control that the faults name and the input pin that signoff re-measures. The other 20 signal pins, OUT among them, are characterised by `make` and gated by `make release`, because 13 reference pairs for each pin with the fault runs do not fit a CI that must stay well within 60 minutes on 2 cores (see the budget below and `signoff/pending`). The sample Liberty of every pin is committed in `samples/`.

signoff re-measures the capacitance of the input pins in the sample (OE_N) as charge over swing within a factor of 1.35, which it calls a rough comparison. It does not simulate the inout PAD pin, so the 5% bound on every pin, PAD included, is held by `tests/cap_unseen.tcl`. When OUT was in the CI sample, signoff gave it 45.09 to 45.33 fF against our 43.01 fF and our direct 42.96 fF, while OE_N agreed to 0.01 fF. The difference comes from the state and not from the measurement. signoff measures OUT on edges after the vector OE_N = 0, so the driver is enabled and PAD follows OUT, while our grid holds OE_N = 1. The output-driver gate nets PU_H_N[3], PU_H_N[2] and PD_H[4] then fall by 2.2 V to 3.3 V while OUT rises, and their 1.65 fF of extracted coupling to OUT draws about 4.3 fC more from the OUT source. signoff's own deck rerun in ngspice with OE_N held at 1 gives 42.95 fF rising and 42.98 fF falling, and a 50 ns longer window, our DC subtraction or our 0.76 ns slew move its figure by less than 0.35 fF. Moving OUT once before OE_N = 0 in the vectors did not change the edges that signoff measures (45.09 to 45.33 fF again). These figures come from `signoff run --only arcs` on commit 026de0e (deck arcs1-0.sp), its reruns in ngspice, and a second arcs run with the reordered vectors, all on 2026-12-20.

Its logic check runs the vectors in `signoff/orcap.toml` (into the `oe off` state, then through the driver and the receiver) and leaves three items open with a `tool:` reason in `signoff/pending`. Two of them are the constant outputs TIE_HI_ESD and TIE_LO_ESD. The third is PAD after OE_N = 1, which signoff expects to float. It pulls PAD to each rail in turn and asks for at least 2.97 V after one pull and at most 0.33 V after the other. At the configured `step_ns = 20` the pull is 17.6 uS (56.8 kOhm) at full strength for 14.1 ns, and with the pad's 1.78 pF near 0 V that is a time constant of about 101 ns, so PAD moves from -0.14 V to 0.29 V and back to 0.28 V. signoff scales the pull with 1/step_ns, so a longer step does not help. At `step_ns = 100` the pull is 3.52 uS for 70.5 ns and PAD again reads 0.29 V and 0.28 V, while the logic run takes 335 s instead of 298 s. PAD would need about 17 times more pull, so the item stays open with the PAD grid as its stand-in. These figures come from `signoff run --only logic` on commit 026de0e (its deck at `step_ns` 20 and 100, 2026-12-20).

## Budget

Wall times of `taskset -c 0,1 bash .ci/run` on a clean clone of commit afc84ea with an empty `HOME`, on 2 cores (2026-12-20). The extension build and the unit tests ran beside the extraction, and `tests/linearise.tcl` runs beside signoff with one session at a time. The unit tests now wait for the extraction (about 17 s more), because the CI run of dca6daf showed that `tests/pad.test`, which checks that `orcap::context` writes nothing under `build/`, saw the extraction's files appear.

| Step | Wall time (s) |
|---|---|
| `orcapla` build beside the extraction, and the unit tests (eight tcltest files) | 76 and 17 |
| Magic extraction of gpiov2 | 208 |
| CI sample grid (PAD and OE_N in two sessions) | 241 |
| `tests/cap_unseen.tcl` reference runs (two sessions of 13 point pairs) | 1121 |
| `tests/kit_compare.tcl` | 1 |
| `signoff run` (logic 346, arcs 798, faults 227) | 1026 |
| `tests/linearise.tcl` beside signoff (PAD, then OE_N) | 285 |
| whole CI | 2597 |

The CI run of the commit before it, ee701f0, ran every step one after the other and took 3155 s. There the extension took 65 s, the extraction 242 s, the grid 293 s, `tests/linearise.tcl` 160 s with both sessions side by side, `tests/cap_unseen.tcl` 1159 s and signoff 1200 s. The steps that both runs share took about 12% longer on that host. Commit 601c7e7, before the local models, took 2581 s. signoff runs one ngspice process at a time, so one of the two cores is idle for most of its 17 minutes, and `tests/linearise.tcl` now runs there. A busy machine that stretches every step by 1.6, as one did for the first landing, would take about 69 minutes, so the CI sample cannot grow without a faster reference.

`make release` with `ORCAP_JOBS=8` on a clean clone of commit b150371, on all 8 cores (2026-12-20), took 217 s to extract, 592 s for the grid of all 22 signal pins in eight sessions, 2688 s for `tests/cap_unseen.tcl` on every pin (286 point pairs in eight sessions, 881 passed, 0 failed) and 1 s for `tests/kit_compare.tcl`, 3498 s in all before signoff. signoff's release bars were started and stopped at once. Its arcs check re-measures every input pin in one ngspice process (about 13 minutes for OE_N alone), which would take hours for 20 inputs, and the release bars fail anyway while `signoff/pending` holds rows. The whole `build/` folder of the CI run of 601c7e7 holds 31 MB, well under the 2 GB allowed for one pin and corner.

## Open items

`signoff/pending` lists every figure not yet met and every pad, pin, corner, format, check and fault of the specification not built yet, each with its reason.
