PAD against the kit
===================

The kit's Liberty of sky130_fd_io__top_gpiov2 at tt_025C_1v80_3v30 gives the PAD pin a single ``capacitance`` of 1.117215 pF. Our Liberty at the same corner gives 1850.13 fF for ``capacitance``, 1667.26 fF for ``rise_capacitance`` and 1721.07 fF for ``fall_capacitance``, in state ``oe off``. The kit file names its simulator (HSPICE H-2013.03) and options, but neither its netlist nor how it measured pin capacitance, so we cannot rerun its figure. This note measures four candidate causes on our side and says which part of the difference they account for.

Runs
----

Every run was made on 2026-12-21 on branch ``study`` at commit 5dc5b96, with the Magic extraction of the pad already in ``build/extract`` and on cores 6 and 7. The decks and the two small scripts of this study stay in ``build/study`` and are not committed, so they are described here.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Run
     - Command
     - What it gives
   * - G
     - ``taskset -c 6,7 make ci-lib CI_PINS=PAD`` (326 s)
     - The PAD grid (``grid.csv``). It reproduced the PAD row of the committed sample datasheet to the last digit.
   * - A1 to A4
     - ``taskset -c 7 ngspice -b ac.sp`` (or ``-c 6``) in ``build/study/extracted``, ``nocap``, ``nojunction`` and ``plain``
     - Small-signal PAD capacitance at three biases, on four netlists (below)
   * - K
     - ``tclsh coupling.tcl RAW PREPARED [-cluster]`` in ``build/study``
     - Capacitor lines between the pad and each other net
   * - M
     - Magic 8.3 rev 629 with the project's ``scripts/extract.tcl`` plus a listing of every feedback entry, then ``getnode`` at each error box
     - The extraction errors and the nets they lie on

Each AC deck copies the supplies, control pins and pad instance of the grid deck ``run/grid0/grid0.sp`` of run G, drives PAD with ``vpad pad 0 dc 0 ac 1`` and, for each bias of 0 V, 1.65 V and 3.3 V, alters the DC value, runs ``op`` and ``ac dec 1 1e6 1e9``, and prints C = -Im(I(vpad)) / (2 pi f). The decks use the default solver, as ``tests/linearise.tcl`` does, because its AC operating point of the extracted pad fails under KLU (not rerun here). A1 includes the prepared extracted netlist, A2 the same with every capacitor line removed, A3 the same as A2 with ad, as, pd and ps removed from every MOSFET, and A4 the prepared plain netlist (``orcap::pad sky130_fd_io__top_gpiov2 -pin PAD -netlist plain``). Removing capacitors leaves the DC operating point unchanged, and every run found IN at the same level at each bias.

Charge and small-signal capacitance
-----------------------------------

.. list-table:: Small-signal capacitance of PAD on the extracted netlist (run A1)
   :header-rows: 1

   * - PAD bias
     - IN at the operating point
     - 1 MHz (fF)
     - 100 MHz (fF)
     - 1 GHz (fF)
   * - 0 V
     - 0 V
     - 1807.97
     - 1797.66
     - 1643.50
   * - 1.65 V
     - 1.8 V
     - 1830.82
     - 1820.78
     - 1621.79
   * - 3.3 V
     - 1.8 V
     - 1900.04
     - 1889.47
     - 1706.77

The full-swing charge of run G over 0 V to 3.3 V at 0.76 ns is 1850.13 fF (1850.02 fF to 1850.29 fF on both edges at all three slews). This is the mean of C(V) over the swing, and Simpson's rule on the three values at 1 MHz gives 1838.6 fF, 0.6% below it. Charge and small-signal capacitance therefore agree at about 1.8 pF, and the choice between them does not explain the kit's 1.117 pF. Note that ngspice's operating point at 1.65 V has IN high, so it lies on the upper branch of the receiver's hysteresis, and the lower branch was not run.

What does move the figure is the speed of the edge. The capacitance at 1 GHz is 9% to 11% below the 1 MHz value, and the 50% values of run G at the kit's fastest slew (0.01 ns) are 1063.64 fF to 1091.16 fF over the three swings, against 1656.47 fF to 1735.39 fF at 0.76 ns. Part of the pad's capacitance is therefore reached through series resistance. Our fastest 50% values lie within 5% of the kit's figure, but without the kit's method this is no evidence that the kit measured that way.

Coupling to the pad-frame buses and supplies
--------------------------------------------

Run K sums the capacitor lines between the pad and every other net. The pad is taken once as PAD with PAD_A_NOESD_H, which metal resistors of a few milliohm join to it, and once as all 35 nets that a resistor joins to PAD without passing a supply (PAD_A_ESD_0_H, PAD_A_ESD_1_H, the input of the receiver behind its 250 ohm poly resistor, the amux 75 ohm resistors and the weak pull resistor). The prepared netlist merges every capacitor to a supply into VSSD, so the split by supply comes from the raw Magic netlist flattened with ``orcap::netlist::flatten``. Both netlists give the same totals.

.. list-table:: Capacitance between the pad and other nets (run K, fF)
   :header-rows: 1

   * - Other net
     - PAD and PAD_A_NOESD_H
     - All 35 nets joined by resistors
   * - VDDIO
     - 161.0
     - 250.8
   * - VSSD (substrate)
     - 63.4
     - 110.3
   * - VDDIO_Q
     - 33.0
     - 96.3
   * - VSSIO
     - 59.4
     - 71.5
   * - VCCHIB
     - 32.4
     - 39.1
   * - VDDA, VSSA, VSSIO_Q, VCCD, VSWITCH
     - 23.3
     - 50.7
   * - All supplies
     - 372.5
     - 618.7
   * - Internal nets
     - 136.1
     - 265.3
   * - AMUXBUS_A and AMUXBUS_B
     - 2.6
     - 13.5
   * - Other signal pins (TIE_LO_ESD, ANALOG_EN, TIE_HI_ESD and smaller)
     - 4.0
     - 11.0
   * - Total
     - 515.2
     - 908.4

The wiring part of run A1, the difference between A1 and A2, is 907.07 fF at 0 V, 909.90 fF at 1.65 V and 904.91 fF at 3.3 V, which matches the 908.4 fF summed from the capacitor lines of the 35 nets. Two thirds of the wiring capacitance goes to supplies, VDDIO first, and 29% to internal nets, of which the largest are the gates of the output driver (PU_H_N[3] 12.9 fF, PU_H_N[2] 11.3 fF and PD_H[3] 10.2 fF on the pad node alone). The pad-frame buses AMUXBUS_A and AMUXBUS_B take 13.5 fF, 1.5% of it.

Extraction errors
-----------------

Magic reports 79 errors and 263 warnings for the pad. Run M placed every error and read the nets at its box.

.. list-table:: Magic extraction errors (run M)
   :header-rows: 1
   :widths: 22 8 35 35

   * - Cell
     - Errors
     - Kind and place
     - Nets
   * - sky130_fd_io__gpiov2_buf_localesd
     - 48
     - Metal1 over rmetal1, at two squares of 15 nm, one in each of its two local ESD cells (sky130_fd_io__signal_5_sym_hv_local_5term), where the rmetal1 marker of the cell's nwell-ring terminal meets the parent's metal1
     - The nwell ring (VDDIO_Q) and a metal1 piece left floating (n690 and n905 in the prepared netlist, 1 aF to 2 aF to VSSD and an internal net)
   * - sky130_fd_io__gpio_opathv2
     - 9
     - "Cannot find the name of this node", all at one box in the SLOW level shifter of the output control
     - SLOW_H, SLOW_H_N, VPWR and internal nodes of sky130_fd_io__com_ctl_ls_octl
   * - sky130_fd_io__top_gpiov2
     - 22
     - Pwell over nwell along the left edge of the cell (x from 0 to 4.6 um, y from 145.7 um to 175.0 um)
     - VDDIO on the nwell and on metal3 at every box (and on the tap and metal1 to metal3 at the first), and IN_H on metal3

None of the errors lies on PAD or on a net joined to it by a resistor. The local ESD cells with the 48 errors hang on the receiver input, 250 ohm behind PAD, but the errors sit on their nwell-ring terminal and not on that input. Among the warnings, nine say that the label PAD is attached to more than one unconnected node in the output-driver cells. Every such piece is joined to PAD higher up, because none of their names is left in the netlist and the full driver width (280 um of NMOS and 280 um of PMOS drain, as in the kit's schematic) sits on PAD.

The plain netlist
-----------------

.. list-table:: Small-signal capacitance of PAD at 1 MHz on four netlists (runs A1 to A4, fF)
   :header-rows: 1

   * - PAD bias
     - Extracted (A1)
     - No capacitors (A2)
     - No capacitors, no ad, as, pd, ps (A3)
     - Plain (A4)
     - Wiring, A1 - A2
     - Junction geometry, A2 - A3
     - Rest, A3 - A4
   * - 0 V
     - 1807.97
     - 900.90
     - 492.86
     - 496.03
     - 907.07
     - 408.04
     - -3.17
   * - 1.65 V
     - 1830.82
     - 920.92
     - 603.99
     - 606.21
     - 909.90
     - 316.93
     - -2.22
   * - 3.3 V
     - 1900.04
     - 995.13
     - 600.63
     - 609.38
     - 904.91
     - 394.50
     - -8.75

The plain netlist is 1.22 pF to 1.31 pF below the extracted one. The kit's model wrappers default ad, as, pd and ps to 0, so the plain netlist's MOSFETs have no drain or source junctions. On the extracted netlist the output driver alone gives PAD 213.4 um2 of drain area and 365.4 um of perimeter for each of its NMOS and PMOS halves. Of the difference, 69% to 74% is wiring capacitance and 26% to 31% is junction area and perimeter. The junction part is smallest at 1.65 V, where both halves of the driver are reverse-biased by 1.65 V. The rest, -2 fF to -9 fF, is the extracted devices without their junctions against the schematic's. The shares were taken in this order only, and the other order was not run. Area and perimeter were removed together and are not separated, and the junctions of the receiver and the ESD devices behind their resistors are counted with those of the driver.

What stays unexplained
----------------------

No run reproduces 1.117 pF. The plain netlist gives 0.50 pF to 0.61 pF, the extracted devices without wiring 0.90 pF to 1.00 pF, and the whole extracted netlist 1.81 pF to 1.90 pF small-signal and 1.85 pF in charge. The kit's value lies between our device-only and our full extracted values, and near our 50% values at the fastest slew, but which netlist, bias, edge and measurement the kit used stays unknown. The 0.73 pF between the kit and our ``capacitance`` is therefore not explained by this study. What it does show is that wiring (0.91 pF) and junction geometry (0.32 pF to 0.41 pF), both absent from a schematic netlist, make up the whole difference between our plain and extracted results, and that the extraction errors do not touch the pad.
