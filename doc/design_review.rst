Design review
=============

The plan in Orcap architecture was reviewed before any design work by reviewers who had only the Orcap specification and the plan. Each hunted one kind of failure across the whole design (ordinary operation, limits and errors, budgets), worked concrete failing cases through it step by step, and recomputed its figures. Every finding was checked against the kit files or a probe before the plan was changed. Later work that changes the architecture gets the same review, and its findings are added below.

Severity is high where a wrong number would be shipped or a gate could never fail, medium where a check or budget would break, and low otherwise. A test marked as a later stage is not built yet and stands in ``signoff/pending`` until it is.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - O1
     - The example session trains on rising edges at two slews, while the Liberty values were to come from the training runs. There is no falling edge for fall_capacitance and no middle slew of two to use as the reference.
     - high
     - ``orcap::liberty`` runs its own grid in the same session, whatever the training set was. It covers both edges, three slews of the kit index with 0.76 ns as the reference, and three swings.
     - ``tests/capgrid.test`` (a session with rise-only training still writes both edges, and the grid is printed in the datasheet). Stage 1.
   * - O2
     - The kit's Verilog three-states the driver whenever DM is 000 or 001. With DM = 001 in the default state, OE_N changed nothing and the output-enable fault could not fail.
     - high
     - The ``oe off`` state is DM = 110 (strong drive), OE_N = 1 and INP_DIS = 0. On a clean copy, OE_N = 0 in that mode moves the PAD charge by more than the factor 1.35.
     - Fault ``oe_left_on`` in ``signoff/orcap.toml``. Stage 1. With the driver on, the PAD source fights it, the charge never settles and the grid refuses to write the pin, so the fault fails before ``tests/cap_unseen.tcl`` is reached.
   * - O3
     - Both edges run between the same two settled states, so the full-swing charge is equal on rise and fall, Miller part included. A swap of the two could not be caught and the sign check would skip every point.
     - high
     - rise_capacitance and fall_capacitance are the charge from the edge start to the 50% input threshold of the kit header, over the voltage moved by then. ``capacitance`` stays the full-swing value. The sign check fails when no point of a pin shows an asymmetry above 2%.
     - ``tests/capgrid.test`` (1 pF capacitor within 0.5% on both edges, diode with known C(V) gives the expected sign) and the sign check in ``tests/cap_unseen.tcl``. Stage 1.
   * - O4
     - OpenSTA's ``write_path_spice`` leaves the load pin of the path's last stage out of the deck. A pad with no arcs can only end the path, so ngspice would time the hd buffer with no pad on its output.
     - medium
     - The path ends at a second hd cell on the same net, with the pad as a side load. The pad controls get ``set_case_analysis`` values for the characterised state, the prepared netlist is passed as ``-lib_subckt_file``, and every pg_pin has a voltage.
     - ``tests/dcalc.tcl``. Later stage (Verilog, SDF and report_dcalc), not built yet, listed in ``signoff/pending``.
   * - O5
     - Doubling the length of one receiver input device adds at most about 71 fF on IN_H, below the 87 fF PAD bound (5% of 1.75 pF). signoff simulates the same patched netlist, so the fault could not fail.
     - high
     - A new check compares the Miller part and the C(V) curve near the trip point with direct runs, with the bound set at 5% of the Miller charge or 10 fF.
     - ``tests/miller.tcl`` and fault ``receiver_length_doubled``, which doubles L of the five extracted fingers of XI587. On a patched copy the PAD Miller rise row fails by 11.64 fF against its 10 fF limit, and the C(V) rows by 17.57 fF and 63.11 fF against 10 fF, while ``capacitance`` moves by 2.8%, inside its 5% bound, as this row predicted (``make ci-lib CI_PINS=PAD`` and ``tests/miller.tcl`` on the copy, 2026-12-21).
   * - L1
     - The reference runs of cap_unseen took their state from ``tcl/kit.tcl`` and their netlist from ``tcl/netlist.tcl``, the files that the faults patch. Both sides of every comparison moved together.
     - high
     - The direct reference decks are built from the raw Magic netlist with their own ESD mapping and their own state table, taken from the Liberty ``three_state`` attribute and the kit's Verilog.
     - ``tests/reference/`` decks, which share no code with ``tcl/netlist.tcl`` or ``tcl/kit.tcl``. The netlist fault ``receiver_length_doubled`` (netlist preparation) fails ``tests/miller.tcl`` against the unchanged reference, whose decks come from the raw extraction and find ``in_b`` on their own. The state fault ``oe_left_on`` (``tcl/kit.tcl``) fails in the PAD grid itself before a reference is compared.
   * - L2
     - With beta = 25 and distances (1, 2, 4) the correct weights are (1, 1e-11, 0) and those normalised by the largest distance are (0.998, 0.002, 0). Playback between neighbouring tuples can stay inside its bound with the fault in place.
     - high
     - A unit test of the weight function at hand-calculated near-ties, with the tuples in both orders. A pin check that the load model's small-signal capacitance at each tuple state equals that tuple's local capacitance within 1%, which correct weights give exactly.
     - ``tests/weights.tcl`` (near-ties (1, 2, 4) and (1.0, 1.1, 5.0) with beta 25 and a spread point, in both orders) and the tuple-state check in ``tests/playback.tcl`` (every PAD tuple within 1%). Fault ``weights_largest_distance`` fails both, as two ``[[fault]]`` entries.
   * - L3
     - When y equals a tuple state the smallest distance m is zero and the weight formula divides by zero.
     - medium
     - No change, because the plan already shares the weight equally among the nearest tuples when m is below 1e-12. The test places y on a tuple, midway between two tuples, and in a model with a single tuple.
     - ``tests/weights.tcl`` (y on a tuple, on two coinciding tuples, two tuples at equal distance, one tuple, the 1e-12 rule just inside and just outside). The subcircuit carries a floor of 1e-6 in quadrature on each distance, which gives the same limit with a finite derivative.
   * - L4
     - Dropping a pin whose model missed makes ``pad_ring.v`` fail to link in the SDF, Yosys and dcalc gates. signoff's leave-out rows name a cell or a corner, not a pin.
     - medium
     - A miss leaves the whole cell out at that corner, listed by name with its measured error. The pad-ring gates run on the cells present and report what was left out.
     - Pad-ring gates on the cells present. Later stage (SDF, Yosys). The rule that a missed model leaves the whole cell out at that corner is in place from stage 1 (``signoff/pending`` rows name cells).
   * - B1
     - At 40 s for a 12 ns transient of the plain netlist, gpiov2 at one corner needs about two hours on one core. The extracted netlist takes 6 min 49 s for the same transient, far past the 60 minutes of CI.
     - medium
     - One session for each pin and corner, run side by side with KLU, windows and step limits sized to each slew, and a 9-point C(V) in CI. The CI sample is cut to the step times measured on 2 cores, and the full set is built by ``make release``.
     - ``.ci/run`` prints its own wall time and each step's. Budget table in the README. Stage 1.
   * - B2
     - One stop of the extracted gpiov2 with every capacitor is 6.4 MB, so 400 stops give 2.5 GB for each trajectory and hundreds of GB in all. ngspice's ``show`` also cuts instance names to 21 characters.
     - medium
     - Capacitors are not dumped. Device quantities are fetched under full names from a flat netlist with short unique names, node voltages are binary, and dumps are deleted once used. A disk row of 2 GB for each pin and corner joins the budget. The fetch was planned with ``print @m.NAME[param]``, which took 106 s for one state of gpiov2, so it is ngspice's ``show`` under ``set altshow``, which prints full names (row L5 below).
     - ``tests/netlist.test`` (short unique device names with a map file). ``tests/linearise.test`` (the dump reader refuses a garbled, cut or incomplete dump). The trajectory benchmark in the README gives the disk of one 0.76 ns PAD trajectory.
   * - B3
     - A 60-state load subcircuit with 20 tuples took 39 ms for each Newton iteration, against about 2.6 ms for the 1,756 devices of the transistor netlist.
     - medium
     - Each tuple's products G_ri z and C_ri z are helper nodes, so each state source depends only on the weights and those products. ``playback.rpt`` gives the CPU time of both runs.
     - ``playback.rpt`` of every CI run. The products as behavioural sources were still far too slow in ngspice (row T12), so they are linear controlled sources. The model remains slower than the netlist, and the speed goal stands in ``signoff/pending`` with the measured ratio.
   * - B4
     - Nine tuples at order 6 already give 63 columns. Truncating the SVD to the 60-column cap drops tuple states from span(V), which the distance weights rely on.
     - medium
     - The tuple states are orthonormalised first and all kept, and the local bases fill the rest with the states projected out. The command stops with an error that names the tuple count when the states alone exceed the cap.
     - ``tests/tpwl.test`` (states in both orders give one span, a duplicate adds no column, more states than the cap fail with the tuple count, the cap is met exactly).
   * - B5
     - At the smallest kit slew the whole ramp lasts 17 ps, shorter than the 30 ps between 400 evenly spaced candidates, so no tuple can be placed on the edge.
     - medium
     - A candidate is placed at every 1% of the swing during the ramp and log-spaced through settling. When one interval jumps past delta the tuple goes on its far candidate, so the controller always advances.
     - ``tests/trajectory.test`` (101 candidates on each ramp, 167 fs apart at 0.01 ns, and the controller on a diode-RC toy). ``tests/tpwl.test`` (the far candidate when the first interval jumps past delta). On the gpiov2 PAD the 0.01 ns edges got their tuples in the settling after the ramp and none on the 17 ps ramp itself, because the state error stayed below delta there (row T16).
   * - B6
     - ngspice gives each sky130 MOSFET internal nodes for its body resistor network, and gbd, gbs, capbd and capbs refer to those nodes, which the planned state did not contain.
     - medium
     - The assembly adds the internal body nodes to the state and the body resistors to G.
     - ``tests/linearise.test`` (the body network of a hand-made MOSFET against hand-derived G and C). ``tests/linearise.tcl`` in CI, where PAD and OE_N agree with ngspice's AC solve within 0.016% at 3 biases and 3 frequencies, and every node voltage agrees as well.

Second review of the plan
-------------------------

The cases below came from a second reading of the plan and the specification. Each was tried with the shortest simulation that shows it where the part exists, and otherwise its rule was written into the pending row of the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The ESD mapping to W = 17.5 um scales m by W/17.5, and ngspice applies m to the junction areas and perimeters as well. At the extracted W = 5.57 um (m = 0.318) about two thirds of the junction capacitance of the ESD NFET was lost.
     - high
     - Fixed. ad, as, pd and ps are multiplied by 17.5/W as well, so m times each keeps its extracted value. The case held: ngspice gave the mapped device 1.32 fF of zero-bias drain junction without the scaling and 4.05 fF with it, against 4.05 fF by hand from the model card.
     - ``tests/netlist.test`` (the same hand calculation) and the independent mapping in ``tests/reference/``.
   * - R2
     - On a rising PAD edge the 50% window closes at 1.65 V, before the receiver trips at about 1.95 V. The Miller charge would then be near zero in both the product and the reference, and the check could not fail.
     - high
     - The Miller runs integrate from the edge start until the pin current and the receiver have settled, in the product and in the reference. The 50% window is kept for rise_capacitance and fall_capacitance only.
     - ``tests/miller.tcl``. Not built yet, rule and case in the ``stage:miller_part`` row of ``signoff/pending``.
   * - R3
     - While the receiver snaps through its hysteresis, the true linearised circuit has a right-half-plane pole. A stability test that requires every reduced model to lie in the closed left half-plane rejects correct tuples there.
     - medium
     - The right-half-plane poles of each reduced model are compared with those of its full local model, and only poles added by the reduction are rejected. Stability is required at settled tuples.
     - ``orcap::tpwl::pole_check`` and its verdict for every tuple in ``tests/playback.tcl``: on the gpiov2 PAD the tuples where the receiver regenerates keep poles that the full model has as well (4.7e9 and 2.6e9 1/s with the example training set, 4.4e9 1/s at one tuple of the CI training set), and every settled tuple is stable. ``tests/tpwl.test`` (``rightpoles`` and ``nearpoles`` on a model with a known pole).

Changes found while building the first stage
---------------------------------------------

These came up in the first runs on the extracted gpiov2 and changed the netlist or the measurement.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - Magic's hierarchical extraction leaves the substrate under the pad-frame overlay as a node of its own with only capacitors on it (66 fF from PAD, 11 fF from ANALOG_EN), so those capacitors were in series with a floating node.
     - medium
     - Nodes named VSUBS that no port reaches are tied to VSSD, the net that every other subcell's VSUBS port is connected to. The reference decks do the same with their own code.
     - ``tests/netlist.test`` (VSUBS tie) and ``tests/cap_unseen.tcl``.
   * - C2
     - With the trapezoidal method the pin current rang at about 2 mA between the ideal source and the pad capacitance, and a DC current read from one sample before the edge put up to 8 pC of error into a 4 ns hold.
     - high
     - The decks use Gear integration, and DC currents are charge slopes over a quarter of the hold (7.5 ns).
     - ``tests/capgrid.test`` (1 pF within 0.5% at every grid point).
   * - C3
     - A pin held at mid-rail by a half-swing grid point can draw a DC current of its own (ENABLE_H draws 60 to 80 nA at 1.65 V), so its charge less the DC current before the edge drifts through the hold (93% of the settle limit for ENABLE_H at 25 C).
     - medium
     - The DC current before the edge is taken out up to the middle of the ramp and the DC current at the new level after it. Any drift left over the last quarter of the hold still fails the run (see D2).
     - ``tests/capgrid.test`` (DC current that starts with the edge, and the settle limit on both sides).

Review of the first-stage changes
---------------------------------

The changes C1 to C3, the preconditioning cycle before each swing, the reference's way of measuring and the CI sample were reviewed as the plan was, by a reviewer who had only the specification and the changed plan. No simulation was run for the review; the figures below are its hand calculations and readings of the first runs' output.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - With the two-level DC subtraction, a PAD driven against an enabled driver draws a constant current at the new level, which is taken out as DC, so the ``oe_left_on`` fault could pass the settle check and write a Liberty.
     - high
     - An edge whose DC current moves more charge over the edge and hold than the edge stores is refused as conduction, with a message that names the pin and edge. The fault entry expects that message.
     - ``tests/capgrid.test`` (an edge that conducts fails) and fault ``oe_left_on``.
   * - D2
     - A slow tail (0.3 pF behind 16.7 kOhm, 5 ns) passes for DC current at the end of the hold and is taken out: the full value reads 1.186 pF against 1.300 pF while the charge drift stays at 0.84 of its limit. The reference subtracts the same end-of-hold current and would agree.
     - medium
     - The settle check compares the current of the last quarter of the hold with that of the quarter before, weighed over the time for which it is taken out. A first version compared 0.2 ns slopes and refused ANALOG_EN at 0.9 V, whose charge wanders by about 0.04 fC at mid-rail, so the slopes are taken over a quarter of the hold. ENABLE_H at 1.65 V then failed because it still switches inside about 9 ns after its edge, so the hold was raised from 10 ns to 30 ns. The allowed error is a tenth of the specification's bound (0.5%, or 1 fF for each volt moved) and applies to the values that are written: every 50% value (by the change of the current before the edge) and the full value at the reference point. ENABLE_VDDIO at 0.9 V keeps drifting by about 1.7 fC over the hold, which grid.csv marks on its half-swing full values. The reference still subtracts its end-of-hold current; the product now refuses such a tail before the comparison.
     - ``tests/capgrid.test`` (the RC tail case does not settle).
   * - D3
     - With a 2.5 ns step limit at the slowest slew the 0.2 ns DC windows and the quarter-hold check point fell between time points (the 0.2 ns slope was taken over 0.48 ns), so the settle check depended on where ngspice put its steps.
     - medium
     - The schedule puts a PWL corner at both ends of every measurement window (the quarters of the hold and the quarter-hold before the edge), and an edge without a time point at a window end fails.
     - ``tests/capgrid.test`` (missing time point fails; 1 pF and diode runs on real ngspice output).
   * - D4
     - The reference ran only where the product's ranges found their ends, so an error in a whole row of the grid that moved no range end, or moved it to a wrong point, could not fail (the rise range least 55% high in the reviewer's case).
     - high
     - The reference also runs a fixed diagonal, one point of every slew and swing (0.01 ns full, 0.76 ns lower half, 1.5 ns upper half), and compares grid.csv there within the same bound.
     - ``tests/cap_unseen.test`` (a row error at a diagonal point fails).
   * - D5
     - The check of the ranges at slews and swings between grid points is in the plan but was not run.
     - low
     - It comes with the C(V) and Miller stage and stands in ``signoff/pending`` until then.
     - ``stage:between_grid_points`` row of ``signoff/pending``.
   * - D6
     - The reason given for C3 (crowbar current through a gate pin) did not match the measured DC currents.
     - low
     - C3 names the pins that need it.
     - This table.


Review of the first landing
---------------------------

What landed in the first stage was read again (a clean clone run on 2 cores, the committed samples, and the code in ``tcl/``, ``tests/`` and ``signoff/``). Each hole below has its fix and a test that fails on the hole.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - The written ranges were never compared with a direct run at a slew or swing between grid points, because ``stage:between_grid_points`` deferred that check. The pending guard matched rows by substrings of a few names, so it let that row through although the values it judges were already written.
     - high
     - The second part of ``tests/cap_unseen.tcl`` runs in CI. At 0.38 ns and 1.13 ns (full swing) and at the swings 0 V to 2.5 V and 0.8 V to 3.3 V (0.76 ns, other pins the same shares of their rail) each direct 50% value must lie inside the written range widened by the bound, and each full value at an unseen slew must match ``capacitance``. The row is gone. The guard in ``tests/pending.tcl`` compares every part of a key with an explicit list of gate keys (``cap_unseen``, ``kit_compare``, ``playback``, ``miller``, ``dcalc``), and a part row must say what is not built yet.
     - ``tests/cap_unseen.test`` (range just inside and just past both ends, at 5% and at the 10 fF floor) and ``tests/pending.test`` (a row keyed by a gate fails, ``stage:miller_part`` passes). CI run of ``tests/cap_unseen.tcl`` on PAD and OE_N.
   * - F2
     - The direct runs were placed where grid.csv said the range ends were. A grid point wrong by 30% could move a written range end while the direct run was made elsewhere and only the sign was compared there.
     - high
     - The direct reference runs at all nine grid points of both edges of every checked pin. The range ends are compared with the least and greatest direct values, and every grid.csv 50% value is compared with its direct value.
     - ``tests/cap_unseen.test`` (a direct least or greatest at another point than the grid's fails).
   * - F3
     - ``orcap::prepare_netlist`` kept ``netlist.spice`` whenever it was newer than the Magic output. An edit of ``tcl/netlist.tcl`` or of the pad table left the old netlist in place, the deck checksum then reused the ngspice sessions, and a fault patched into netlist preparation never reached a simulation.
     - high
     - The netlist header carries a preparation key, the checksum of the canonical netlist content, the preparation procedures as loaded and the pad-table entry. A netlist without the same key is written again.
     - ``tests/netlist.test`` (an edited preparation procedure, a changed pad entry and a changed value in the raw netlist each rebuild; an unchanged netlist, a comment added to the raw netlist and another writing of the same pad keep it).
   * - F4
     - Both gates took their pins from the Liberty, so a writer that dropped a pin's capacitance left them green.
     - high
     - Every pin of grid.csv and of ``-pins`` must carry ``capacitance``, ``rise_capacitance``, ``fall_capacitance`` and both ranges in ``tests/cap_unseen.tcl`` and ``tests/kit_compare.tcl`` (``-grid``). Each missing value is a failure of its own.
     - ``tests/cap_unseen.test`` and ``tests/kit_compare.test`` (a pin without values, a pin without one range).
   * - F5
     - ``make release`` wrote all 22 pins and ran neither accuracy gate on them.
     - high
     - ``make release`` runs both gates on every pin and stops when one fails, before signoff.
     - ``make release`` (wall time in the README budget).
   * - F6
     - The ``oe_left_on`` fault expected "PAD rise edge", which four different failures print, one of them crash-like.
     - medium
     - The entry expects the conduction message itself, and its command rebuilds the PAD session only.
     - Fault ``oe_left_on`` in ``signoff/orcap.toml``.
   * - F7
     - The conduction limit and the 2% asymmetry limit of the sign check had no case just past them.
     - low
     - Cases at 0.98 and 1.02 of the conduction limit and at 1.98% and 2.02% asymmetry.
     - ``tests/capgrid.test`` and ``tests/cap_unseen.test``.
   * - F8
     - OpenSTA sets both its min and its max pin capacitance from ``rise_capacitance_range`` and ``fall_capacitance_range`` when they follow ``rise_capacitance`` and ``fall_capacitance``, so timing sees the range ends and not the values at the reference point. Nothing said so.
     - medium
     - The README and every datasheet say so, with the PAD figures. ``report_net`` on the committed sample gives PAD as 1.0636 to 1.7887 pF.
     - ``report_net`` in ``sta`` on the sample Liberty (README, Method).
   * - F9
     - The specification asks for one model load per pad and corner, and the grid loads the models once in each of its sessions.
     - low
     - The trade is stated in the README with the measured load time and stands in ``signoff/pending`` as ``spec:one_model_load``.
     - ``signoff/pending``.
   * - F10
     - ``tests/capgrid.test`` and ``tests/netlist.test`` left their run folders under ``build/tests/``.
     - low
     - Both delete their folders when they end.
     - Unit test runs.
   * - F11
     - signoff's rough re-measure gave OUT 45.09 to 45.33 fF against our 43.01 fF and our direct 42.96 fF, while OE_N agreed to 0.01 fF, and no cause was known.
     - low
     - A run found it. signoff measures OUT on edges after OE_N = 0, with the driver enabled, and the driver's gate nets couple 1.65 fF to OUT. Its deck with OE_N held at 1 gives 42.95 and 42.98 fF. Moving OUT before OE_N = 0 in the vectors did not change the edges that signoff measures. The README states the cause with the runs. OUT is no longer in the CI sample, so signoff re-measures it only in ``make release``.
     - ``signoff run --only arcs`` on commit 026de0e and its deck rerun in ngspice (README).
   * - F12
     - The ``tool:`` row for PAD quoted a pull of 1.17 uS, which is signoff's figure at ``step_ns = 300``, not at the configured 20.
     - low
     - The row gives the figures of the configuration that CI runs (17.6 uS for 14.1 ns, a time constant of about 101 ns, PAD at 0.293 V) and the reason no step passes, because signoff scales the pull with 1/step_ns.
     - ``signoff run --only logic`` at ``step_ns`` 20 and 100 on commit 026de0e.
   * - F13
     - Found while building this review's fixes. The reference read the DC current before each edge at the edge start itself, and ngspice's interpolation there picked up the ramp: 5.1 mA on PAD before a 0.01 ns falling edge. That took about 26 fF off the direct falling 50% values at 0.01 ns, and grid.csv stood 31 fF above them at all three swings (61% of the limit), which the diagonal points of the first landing had not shown.
     - medium
     - The reference averages each DC current over the 2 ns that end 0.5 ns before the edge (and before the end of the run).
     - ``tests/cap_unseen.test`` (the deck's averaging windows) and the CI run of ``tests/cap_unseen.tcl``.

Review of the local linear models
---------------------------------

The capture and assembly changed the plan in five places, measured on the extracted gpiov2. ``print`` gave way to ``show`` for speed, the internal drain and source of each MOSFET are rebuilt because ngspice leaves them out of its output, impact-ionisation and GIDL conductances are not assembled because ngspice does not print them, the linearisation session runs without KLU because ngspice's AC operating point fails to converge with it, and the trip-point bias comes from a DC sweep. A fresh reviewer with the specification, the plan and these changes tried small sky130 decks in ngspice against them. L1 to L4, L6 and L8 are the reviewer's findings, L5 records the change itself and L7 was found by the new KCL report.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L1
     - BSIM4 prints voltages in the frame of the device type and currents, conductances and charge derivatives in the frame of the effective drain, which is the source when vds < 0. A reversed NMOS (drain 0 V, source 1.0 V) prints vds -0.99 V and id +26 uA. Rebuilding the internal drain from the currents without the type and mode put it at -5.7 mV instead of +5.7 mV, and the 0.1 mV consistency check could not see it. The current-based rebuild also misses the displacement current of a transient state (1.9 mV on an inverter edge).
     - high
     - The netlist gives the type (n or p) in the circuit file, the mode follows from the sign of the printed vds, and the stamps swap the drain and source roles as ngspice's own AC load does. The internal source is v(g) - type vgs, checked against v(body) - type vbs, and the internal drain is the source plus type vds. Channel and impact-ionisation currents take the mode.
     - ``tests/linearise.test`` (reverse mode, series drain, PMOS frame through the gpiov2 states). ``tests/linearise.tcl``: KCL residual at every operating point of PAD and OE_N in ``linearise.rpt``.
   * - L2
     - Overlap capacitance is kept out of cgg, cgd and cdd. An off nfet of W = 10 um shows 3.43 fF gate-drain capacitance in ngspice AC against 0.285 fF printed as cgd, so leaving it out would lose about 140 fF at PAD.
     - high
     - The dump carries cgso, cgdo and cgbo, which ngspice prints with their bias dependence, and the gate row and the drain, source and body columns take them as ngspice's AC load does.
     - ``tests/linearise.test`` (hand-made charge stamps with the overlap terms). ``tests/linearise.tcl`` (1,808 fF at PAD and 0 V against ngspice within 0.001%).
   * - L3
     - The PAD receiver is a Schmitt trigger. On the kit's plain ipath a rising DC sweep first takes IN across VCCD/2 at 1.315 V, near the falling fold, and then hops between the branches up to 1.92 V, so an operating point at the first crossing may land on either branch.
     - medium
     - The trip bias is the sweep's last crossing plus one 10 mV step, past the rising fold where only the high branch is left, so the operating point is unique. On the extracted gpiov2 the last crossing is at 1.855 V and the bias at 1.865 V.
     - ``tests/linearise.tcl`` (the trip bias in ``linearise.rpt``).
   * - L4
     - The port admittance is mostly capacitive below 1 GHz, so a 50% error in the port conductance moves it by less than 1%, and no device of gpiov2 conducts in reverse mode at the three DC biases. The port check alone can pass with wrong stamps on internal nodes or in reverse mode.
     - medium
     - Every node voltage of ngspice's AC solution is compared with the assembled model's at the same frequencies, each within 1% of its own size or 0.1 mV for the 1 V drive. Reverse-mode devices on an edge are covered by the playback of the load model, whose local models come from edges.
     - ``tests/linearise.test`` (a node 1.01% and 0.99% away). ``tests/linearise.tcl`` (6,244 nodes at each point, worst at 18% of its limit). Reverse mode on an edge is covered only through the playback of the load model, whose local models are taken on edges (``tests/playback.tcl``); no AC check exists at a transient state.
   * - L5
     - ``print @m.NAME[param]`` took 106 s for the 1,799 MOSFETs of one gpiov2 state, so 400 stops would take 12 hours.
     - medium
     - ``show`` under ``set altshow`` prints every device under its full name in well under a second, with six significant digits, and ``showmod`` cuts model names to 21 characters, which still holds the instance part of the kit's one model per instance.
     - ``tests/linearise.test`` (dump reader). ``tests/linearise.tcl`` (the 1% checks pass with six digits).
   * - L6
     - ``show`` prints ``?????????`` for a quantity it does not know and exits with status 0, and the kit's wrappers ignore ``mult``, so a multiplier given that way would show as m = 1.
     - medium
     - The dump reader refuses any value that is not a number, every circuit device must be in the dump and every dump device in the circuit, and each MOSFET's m must equal the netlist's.
     - ``tests/linearise.test`` (an unprinted quantity, a device missing, an unknown device and a wrong m each fail).
   * - L7
     - Found by the KCL residual of ``tests/linearise.tcl``. The internal drain and source follow from six printed digits, and across the few ohms of the ESD devices' series resistance this leaves up to 1.5 uA of KCL residual at DC. A local model built on such a j would drift at those nodes.
     - medium
     - The internal drain and source voltages are set from KCL at those nodes: the outer node less the device currents leaving it over the series conductance (and rshunt). j is then zero there to rounding at a DC state.
     - ``tests/tpwl.test`` (a hand device with nrd and nrs in both modes: residual below 1e-15 A at both internal nodes). ``linearise.rpt`` gives the residual at each state.
   * - L8
     - Inside the receiver's hysteresis window the operating point depends on the solver and on the path. On the kit's plain ipath, a rising DC sweep gives IN low at 1.65 V with the default solver and high with KLU, while a plain operating point at 1.65 V gives high with both. A trajectory that starts at VDDIO/2 from a plain operating point may therefore start on either branch, and the linearisation session (default solver) and the trajectory sessions (KLU) need not agree.
     - medium
     - Every trained edge starts from a settled state at a rail reached from its named side: the training transient starts from the operating point at 0 V, below the window, and with ``-ramp rise`` or ``fall`` an untrained edge takes the pin back between slews. The PAD biases of the linearisation lie outside the window (0 V, the rail, and one step past the rising fold).
     - ``tests/linearise.tcl`` for the three biases. ``tests/trajectory.test`` (every trained edge starts from the level that the edge before it left, for every ramp mode).


Review of the trajectories, reduction and load subcircuit
---------------------------------------------------------

Building the trajectory stage changed the plan in several places: one training transient for every edge, the stop guard of 20 fs, KCL at the internal drain and source, the projection with the port row negated, a pole check against the full model, a subcircuit built from linear controlled sources around a few behavioural products, and a playback that starts from initial conditions. A fresh reviewer with the specification, the plan and these changes worked cases through them with small ngspice decks and hand calculations (T1 to T11). T12 to T16 were found by the runs of this stage on the extracted gpiov2.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - A charge-conserving blend, Q = sum_i w_i (q_i + C_i (z - z_i)), needs each tuple's reduced charge q_i. Chained from tuple to tuple by the trapezoid rule, q_i is off by 30 to 45 fC between two tuples of the same settled state, because C steps at the receiver's trip between tuples, and Q then jumps wherever the weights hand over.
     - high
     - The charge-conserving form was tried and dropped: on the extracted gpiov2 its playback stopped at the first edge with "timestep too small". The subcircuit keeps the thesis's form sum_i w_i C_i dz/dt, whose charge depends on the path. With the training set below its playback stays within the bound.
     - ``tests/playback.tcl`` (pin charge along every window, the untrained moves included).
   * - T2
     - Under ``uic`` a capacitor on a node without an initial condition starts at 0 V, so a playback that starts away from the first tuple would start with a charge kick.
     - high
     - Every node of the subcircuit, the 1 pF state copies included, gets an ``.ic`` value at the tuple nearest the first waveform's start, computed in Tcl (``orcap::tpwl::node_values``). Only the VCVS outputs, which KLU cannot hold, are left out, and they follow the states.
     - ``tests/blend.test`` (every node that ``node_values`` names agrees with ngspice at a held state; the playback deck carries the ``.ic`` values and ``uic``).
   * - T3
     - Only the PRIMA model is gated in CI, so a PMTBR model that misses could be shipped by ``make release``.
     - high
     - ``orcap::tpwl`` writes its output only when every reduced model passes the pole check, the tuple-state check holds and the playback stays within its bound, whatever the method. ``make release`` reports the PMTBR figures beside PRIMA's.
     - ``tests/playback.tcl`` (the model is written only when it passes).
   * - T4
     - Fetching device values one at a time with ``print`` took 15.8 s for each dump of 1,800 devices.
     - medium
     - No change needed: the dumps use ``show`` (review row L5), 0.3 s for each stop of the training session.
     - The training time in the README budget.
   * - T5
     - The training session and the playback add ngspice time to a CI that must end within 60 minutes on 2 cores, and a third process on 2 cores slows each session.
     - medium
     - The training runs beside the two reference sessions of the capacitance gate, where the total work and not the process count decides the wall time, and the playback runs beside signoff. The playback waveforms hold 2 ns after each edge. Every CI run prints each step's time.
     - ``.ci/run`` step times; README budget.
   * - T6
     - The state error weighs a node voltage and the pin current alike, so a large error in the pin current alone never places a tuple.
     - medium
     - A pin-charge criterion was tried in the controller. On the 0.01 ns edges it placed a tuple on 114 of 131 candidates (245 tuples, far above the 60-column cap) and was dropped. Instead the training set follows the playback: both edges at the kit's slowest slew with delta 0.01 place 23 tuples whose playback stays within the bound.
     - ``tests/playback.tcl``.
   * - T7
     - The untrained moves between the judged waveforms were not compared.
     - medium
     - Every waveform of the chain is a judged window, the moves (2.5 V to 3.3 V, 0.8 V to 0.3 V) included, so the comparison covers the whole waveform after its first start.
     - ``tests/blend.test`` (the windows follow one another without gaps).
   * - T8
     - The disk of a training session depends on its time points and could pass 2 GB.
     - medium
     - The session's dumps and node voltages are measured when it ends and the training fails above 2 GB.
     - ``orcap::trajectory`` prints the figure; README budget.
   * - T9
     - A subcircuit of this structure costs more for each Newton iteration than the 1,756 devices of the netlist.
     - low
     - Measured: the playback CPU time of the model and of the netlist are both in ``playback.rpt``, and the goal of a hundredfold speed-up stands in ``signoff/pending`` with the measured ratio.
     - ``playback.rpt``.
   * - T10
     - A Ritz value of (G + sC)^-1 C is 1/(s - lambda), not a pole, so comparing it with a reduced pole directly never matches.
     - low
     - ``orcapla::nearpoles`` returns lambda = s - 1/mu for each Ritz value mu, and the check compares poles with poles.
     - ``tests/tpwl.test`` (a model with one pole at +1e9 1/s: the reduced pole and the full model's Ritz value next to it).
   * - T11
     - At a near-tie of ratio 1 : 1 + eps the planted largest-distance fault moves the weights by about beta eps^2 / 4, below the test's 1e-9.
     - low
     - A spread point (1, 1.5, 3) joins the hand-calculated cases, in both orders.
     - ``tests/weights.tcl``.
   * - T12
     - ngspice evaluates every derivative of a behavioural source over its whole expression tree. A subcircuit whose products G_i z were 60-term behavioural sources spent 2.6 s of matrix load in each Newton iteration (26 tuples).
     - high
     - The products are sums of linear controlled sources into 1 ohm, and only the weights and w_i times each tuple's part are behavioural, with two variables each. The squared distances use behavioural squares of the states and linear sums.
     - ``tests/blend.test`` (element counts of a hand model's subcircuit).
   * - T13
     - ``ddt()`` in a behavioural source counts in transient analysis only, so ngspice's AC analysis of the first subcircuit gave a capacitance of zero at every tuple.
     - high
     - dz/dt is the current of a 1 pF capacitor driven by a copy of each state, which AC and transient analysis both see.
     - ``tests/blend.test`` (AC of a hand model through the subcircuit against L'(G + sC)^-1(-B) in Tcl, to 1e-6).
   * - T14
     - The state rows had no diagonal entry of their own, and Newton stopped with "singular matrix" from the start. KLU answered ``.nodeset`` and ``.ic`` on a node without a diagonal entry with "out of memory".
     - medium
     - The mean local model is stamped on the state rows directly, each tuple's part carries only its difference from the mean, and the VCVS outputs get no ``.ic`` or ``.nodeset``.
     - ``tests/blend.test`` (a held state converges in ngspice with KLU and the node values).
   * - T15
     - The last settling candidate of an edge fell on the next edge's first, so two stop conditions coincided and ngspice ignored the second ("would set breakpoint in the past"), which shifted the stops after it.
     - medium
     - The settling candidates end at 99.9% of the hold, every stop's time from the raw file must lie between its candidate and the next, and the warning voids the session.
     - ``tests/trajectory.test`` (timeline, check_stops on raw times, the log check).
   * - T16
     - The example training set (both edges at 0.01 ns and 1.5 ns, delta 0.02) places its 26 tuples mostly where the pin stands at a rail and the receiver settles after the fast edges. Between 0 V and 2.2 V on the rising edges no tuple lies, and the playback missed its bound (rising 1.1 ns edge 2.07 times the bound, the sine 3.4 times).
     - high
     - The CI model trains on both edges at the slowest kit slew with delta 0.01 (23 tuples). Denser training sets (0.01 ns and 1.5 ns at delta 0.005, 48 tuples, or 0.76 ns and 1.5 ns at delta 0.01, 43 tuples) also kept the first four windows within 0.8 of the bound, at twice the CPU time.
     - ``tests/playback.tcl``.

Review of the load-model landing
--------------------------------

The landing of the trajectory, reduction and load-model stage was read again with its closing note, a clean-clone CI run and runs of the written model on waveforms and training sets that CI does not use. The findings were then fixed in one repair stage, except M1 and M2, which need the compiled load model and are built in the two stages after it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - M1
     - The load subcircuit is slower than the pad it replaces. Its playback took 468.7 s of transient CPU time against 56.7 s for the transistor netlist, because ngspice loads each of about 166,000 linear controlled sources and differentiates each behavioural product at every Newton iteration.
     - high
     - Not fixed in this stage. The next stage makes the load model a compiled OSDI device with the blend and its exact Jacobian in C++.
     - ``playback.rpt`` gives both CPU times from one run, and ``spec:tpwl_speed`` in ``signoff/pending`` holds the measured ratio until the model is at least twenty times faster than the netlist.
   * - M2
     - A user's deck cannot start the model. The playback gives every internal node an initial condition computed in Tcl at the nearest tuple and runs ``tran ... uic``, which a user who includes the subcircuit does not have.
     - high
     - Not fixed in this stage. The stage after the compiled device adds DC tuples at both rails and a deck written as a user would write it, run with ``op``, ``ac`` and ``tran`` and without ``uic``.
     - The user deck in ``tests/cases/`` of that stage, run in CI.
   * - M3
     - CI took 3,472 s of the 3,600 allowed on 2 cores. The 23 tuple decks ran twice, in signoff's clean fault copy and in the playback gate, because they named the model by its absolute path.
     - high
     - The load-model decks name the model by a path relative to their run folder, as the grid decks name the netlist, so a copy of the project renders the same deck text and reuses the runs. CI runs the training and the tuple check as one step before signoff copies the project, and both signoff's clean copy and the playback gate reuse the 23 tuple decks.
     - ``tests/blend.test`` (the decks include the model by a relative path, and a copy of the project in another folder renders the same deck text). The step table of the clean-clone CI run in the README budget.
   * - M4
     - Models that miss were not listed. The example training set gave a model 2.07 times the bound on the rising 1.1 ns edge and 3.4 times on the sine, the PMTBR model missed its tuple check at one tuple, and design review case B5 failed, yet the pending guard had no kind for a model left out.
     - high
     - ``tests/pending.tcl`` has a ``model`` kind whose reason must give the measured error (a share of the bound, a percentage or the failure after ``failed:``), the run and its date. The PMTBR model, both example models and case B5 stand in ``signoff/pending`` with their figures. The playback adds both edges at the kit's fastest slew (0.01 ns), reported beside the gated windows, and the model header and the README state the slews and swings over which the model was trained and checked.
     - ``tests/pending.test`` (a row without a figure, a run or a date fails, rows with each kind of figure pass). ``tests/fast_ramp.tcl`` runs case B5 in CI and stands as a listed miss while it fails (``pending::case_verdict`` and its tests). The fastest-slew windows in ``playback.rpt``.
   * - M5
     - The playback comparison started where the pin had moved 10% of its swing, so the first tenth of every waveform was not compared.
     - medium
     - The bound is held from 1% of the swing on, in capacitance form below 10% (charge over the voltage moved, against 5% of the netlist's value or 10 fF) and in charge form above. The first runs under this rule missed by up to 4.3 times the bound at the first time point of a window, because the comparison summed the written currents by the trapezoid rule and so counted half of the backward Euler step that ngspice takes after a breakpoint. The pin current is now copied into a 1 pF integrator in both decks, so the charge is ngspice's own.
     - ``tests/blend.test`` (a point at 2% of the swing just inside and just past the bound in both regimes, the 1% start, a window that never moves 1%, and the integrator against a 2 pF load in ngspice). The CI run of ``tests/playback.tcl``.
   * - M11
     - Four Magic extractions of the same gpiov2 layout gave four different netlists, with other names for merged nets and another port order of subcircuits. The PAD capacitance agreed to 7 digits, but the playback worst of the load model was 74.9% of the bound in one clean clone and 83.8% in another.
     - high
     - The prepared netlist numbers its nets by colour refinement seeded with the ports and orders its elements by their text, and its key is the checksum of that content. Magic's raw capacitances still changed in their last printed digit with its memory layout and when two Magic processes locked the same cells, so the extraction runs with address randomisation off, in an environment of its own and with file locking off.
     - ``tests/netlist.test`` (a small netlist written twice with other net names, element order and port order prepares to the same text and key, a symmetric pair in both orders, a changed connection gives other text). ``tests/same_netlist.tcl`` in ``make release`` extracts gpiov2 twice in two folders and compares the prepared netlists byte for byte.

Review of the repair changes
----------------------------

The changes above (relative model paths and one run of the tuple decks, the playback judged from 1% of the swing with an integrator in ngspice, the fastest-slew windows reported beside the gated ones, the ``model`` rows and listed misses, and the canonical netlist with a repeatable extraction) were reviewed by a fresh reviewer with only the specification and the changed plan, by hand calculation and without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - With reuse, a planted fault in the blend would leave the deck text unchanged, so the patched copy would reuse the clean tuple runs and the fault could never fail.
     - high
     - Holds only for a model whose data lie outside the deck's checksums. In this stage the weights fault patches the subcircuit writer, so the patched draft's text and md5 change and every tuple deck of the patched copy runs anew, while the clean copy reuses them. The compiled device of the next stage keeps its data in a file of its own, and its subcircuit must then carry that file's md5 and the deck the device library's, or the case holds. Decks carry the md5 of the files they include directly, not of the kit's model library, which the machine keeps fixed.
     - Fault ``weights_largest_distance_pad`` in signoff (caught, 5 of 5 faults, in the clean-clone CI runs of this stage).
   * - P2
     - signoff might start while the training runs in the background, and a crash of that step could pass unseen.
     - none
     - Does not hold. ``tests/all.tcl`` waits for the training and tuple step, judges its summary and exit status, and starts signoff only then.
     - ``tests/all.tcl`` (step ``tuples`` in every CI run).
   * - P3
     - The 0.01 ns windows miss by 16 and 18 times the bound in the first tenth of the swing, yet they are not gated and the model is written. A user who drives the pad at the kit's fastest slew gets no warning, and a range defined by the gated windows could be narrowed whenever a window misses.
     - high
     - The model is stated, in its header and the README, for slews of 0.3 ns to 6 ns and 0 V to 3.3 V, the fixed list of gated windows in ``orcap::tpwl::playback_waves``, and the fastest edges are reported beside them. The miss is a listed case, ``model:gpiov2_pad_fastest_slew``, which CI judges on every run: it fails if the windows miss without the row or pass while the row stands. The remedies named for a later stage are a second PRIMA expansion point near 20 GHz, PMTBR up to 100 GHz or training at 0.01 ns. None was tried here. The CI model is not trained at 0.01 ns, so the window is not its own training trajectory.
     - ``tests/playback.tcl`` (summary ``fastest_slew``) with ``pending::case_verdict`` in ``tests/all.tcl``. ``tests/blend.test`` (a miss at the fastest slew leaves the gated worst alone).
   * - P4
     - A ``model`` row keeps its figure when a later run measures another one, a listed model that passes keeps its row, and any ``failed:`` text counts as the failure.
     - medium
     - In part. The two rows that CI measures (B5 and the fastest slew) are judged as listed cases on every run, so a case that passes with its row fails. Their figures are not compared with the row's, and rows of runs outside CI (PMTBR, the example models) are kept by hand with their run and date. Dates are checked for a valid month and day.
     - ``tests/pending.test`` (listed, unlisted, passing and garbled cases, and the date).
   * - P5
     - Colour refinement cannot tell twelve equal floating nets in one ring of six from the same nets in two rings of three, so the tie-break on the first member of the class would follow Magic's order and two orders would prepare to different text.
     - low
     - Not fixed. On gpiov2 the 102 tie-breaks give the same text when every subcircuit's elements are reversed, and the extraction itself is now repeatable. A complete fix would try every member of a tied class and keep the least text. The ring case is not yet a test.
     - ``tests/same_netlist.tcl`` (``make release``) on gpiov2.
   * - P6
     - The netlist deck's integrator rests at its DC current times 0.5 TOhm, hundreds of volts, which could round the charge away in the written vectors.
     - low
     - Does not hold. The vectors are written with 15 digits, and in the CI run the node rests at -150 V (0.30 nA of pin current), where a leak change of 12 pA over a 4 ns window moves the charge by about 0.05 fC against bounds of 2 fC and more.
     - ``playback.txt`` of the CI run; ``tests/blend.test`` (the integrator against a 2 pF load).

Review of the Miller, C(V) and corners stage
--------------------------------------------

The Miller part, the small-signal C(V) curve and the three temperatures changed the plan in six places: the held node and how it is held, the AC solve with a nodeset on the receiver branch, the library-level values of a corner that the kit does not ship, the CI sample, the Miller gate's reference and the receiver-length fault. A fresh reviewer with only the specification, the plan and these changes worked cases through them, with small decks of the kit's schematic input buffer in ngspice (R1 to R10).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The input devices drive a second node, the Schmitt feedback node ``fbk``. With ``in_b`` held, ``fbk`` still moves from 2.18 V to 0.76 V on a rising edge. Holding both gives a Miller part of 60.6 fF on the reviewer's deck against 35.8 fF with ``in_b`` alone.
     - high
     - No change. The specification and the plan define the Miller part by the receiver's first internal node, and ``fbk`` moves with the edge also when nothing switches, because the input pair itself pulls it, so holding it would take out charge that is not the Miller coupling of the switching stage. The datasheet and README name the held node, and both sides of the gate find it on their own.
     - ``tests/miller.tcl`` (the reference finds ``in_b`` in the raw extraction where the IN_H-gated nfets and pfets meet, and checks that the hold keeps it within 1 mV).
   * - R2
     - The two Miller parts differ by 4.8 fF, under the 10 fF bound, so a Liberty writer that swaps ``orcap_miller_rise`` and ``orcap_miller_fall`` passes both rows.
     - high
     - A sign row in the Miller gate: where the direct rise and fall parts differ by more than 2% of the larger, ours must differ in the same sense.
     - ``tests/miller.tcl`` and ``tests/miller.test`` (swapped pair fails, both orders).
   * - R3
     - The receiver-length fault moved the Miller rise part by 11.6 fF against a 10 fF bound, a margin that an ordinary error of the gate could eat.
     - medium
     - The C(V) rows take the plan's bound (R4), which the fault passes by far more, and the gate prints each row's error over its limit.
     - Fault ``receiver_length_doubled`` in ``signoff/orcap.toml``.
   * - R4
     - The C(V) rows were held to 5% of the capacitance, about 90 fF, more than the whole curve spans, so a flat curve, a reversed bias axis or the wrong branch would pass.
     - high
     - The plan's bound: 5% of the Miller charge or 10 fF, that is 10 fF on gpiov2.
     - ``tests/miller.tcl`` (C(V) rows), ``tests/miller.test`` (just inside and just past).
   * - R5
     - Inside the hysteresis window ``cv.csv`` holds one branch, and a reference without a nodeset lands on the other (30 fF to 47 fF apart at 1.5 V to 1.65 V on the reviewer's deck).
     - medium
     - Holds, and worse than stated: at -40 C ngspice's AC operating points from 1.3 V to 1.8 V fell on the falling branch although the nodeset asked for the rising one, because gmin stepping drops it. C(V) now comes from slow ramps (10 mV/ns) up and down each pin's swing, read over 20 mV around each bias, so each branch is the one a rising or falling pin follows, and ``cv.csv`` holds both with a ``branch`` column. The reference still solves AC, finds which branch its operating point lies on from ``in_b`` against its own rising DC sweep, and compares with that branch of ``cv.csv``. Where nothing switches the ramp value lies within 0.4% of AC at 1 MHz (eight of nine CI points of PAD at 25 C).
     - ``tests/miller.tcl`` (a point on either branch, and on neither), ``tests/capgrid.test`` (inverter on both ramps, a 1 pF pin with DC current on made-up ramps, a ramp off its schedule).
   * - R6
     - Next to the fold of the receiver the rising-branch C(V) changes by about 2.6 fF/mV, so a grid point a few mV below the fold gives a spike that moves between corners.
     - low
     - No change in the curve. The gate compares the two grid points that bracket its own trip, so a point in the steep part is compared on the same bias on both sides.
     - ``tests/miller.tcl``.
   * - R7
     - The Miller part is taken over the full window (edge start until settled), while ``rise_capacitance`` and ``fall_capacitance`` end at 50%. A user who adds the Miller part to ``rise_capacitance`` counts about 30 fF that lies after the threshold.
     - medium
     - No change, by the second review of the plan (case 2): the full window holds the whole switching of the receiver. The datasheet and README state both windows.
     - Datasheet text; ``tests/capgrid.test`` (inverter hand case over the full window).
   * - R8
     - CI already takes about 2850 s on 2 cores against the 2700 s that the plan holds, and the two extra corners would add 700 s to 2000 s.
     - medium
     - The corners -40 C and 125 C stay out of CI and out of ``signoff/orcap.toml``, each with its row and figures in ``signoff/pending``. The README budget names the host and gives every step.
     - README budget from the clean-clone CI run of this stage.
   * - R9
     - No CI run writes a corner other than 25 C, so a writer that drops the extrapolated mark or writes ``nom_temperature`` 25 at every corner would pass CI, and ``tests/corners.tcl`` would only see a corner inside the span.
     - medium
     - The Liberty, datasheet and ``cv.csv`` writers run in a unit test at 125 C and 25 C with made-up values, and ``tests/corners.tcl`` checks their marks. ``tests/corners.tcl`` also checks ``-temp 150``, ``-temp 125`` and ``-temp 100`` through ``orcap::context``. The corners are not yet read by signoff (R8).
     - ``tests/corners.test`` (writers at 125 C and 25 C), ``tests/corners.tcl`` in CI.
   * - R10
     - The extrapolated mark was a comment, which tools drop.
     - low
     - A library attribute ``orcap_extrapolated`` (declared with ``define``), true exactly outside the kit's span.
     - ``tests/corners.tcl`` and ``tests/corners.test`` (comment and attribute must agree).
