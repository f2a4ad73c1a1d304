# sky130_fd_io__top_gpiov2 at tt_n40C_1v80_3v30

Pin capacitance from ngspice runs on the extracted netlist in state oe off, at -40 C. The kit ships no Liberty of this pad at tt, 1.80 V and 3.30 V and -40 C, so no kit value is compared here, and the library-level values come from its sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib.
Rise and fall values are the charge from the start of the edge to its 50% point over the voltage moved by then, at the reference slew and full swing. The full-swing value is the charge after settling over the swing. Ranges are taken over the grid below. The Miller part of an edge is the charge with the receiver free less the charge with the receiver's first internal node held at its level just before the edge, from the edge start until both have settled, over the swing, at the reference slew and full swing.

| Pin | Capacitance (fF) | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) | Miller rise (fF) | Miller fall (fF) | Kit (fF) | Difference (%) |
|---|---|---|---|---|---|---|---|---|---|
| PAD | 1839.36 | 1665.07 | 1721.21 | 1069.24 to 1759.05 | 1066.28 to 1784.13 | 37.05 | 32.93 | none |  |
| AMUXBUS_A | 155.11 | 152.94 | 150.38 | 131.40 to 156.47 | 131.25 to 152.77 | no receiver | no receiver | none |  |
| AMUXBUS_B | 148.36 | 146.15 | 143.59 | 123.53 to 149.70 | 123.29 to 146.00 | no receiver | no receiver | none |  |
| ANALOG_EN | 43.18 | 43.02 | 41.56 | 41.16 to 43.16 | 41.19 to 44.12 | no receiver | no receiver | none |  |
| ANALOG_POL | 23.99 | 24.22 | 23.51 | 23.34 to 24.32 | 23.32 to 24.59 | no receiver | no receiver | none |  |
| ANALOG_SEL | 27.74 | 27.67 | 27.17 | 27.07 to 27.85 | 27.04 to 28.72 | no receiver | no receiver | none |  |
| DM[2] | 7.72 | 6.82 | 6.49 | 6.27 to 6.97 | 6.32 to 7.39 | no receiver | no receiver | none |  |
| DM[1] | 6.93 | 6.00 | 5.65 | 5.37 to 6.20 | 5.42 to 6.76 | no receiver | no receiver | none |  |
| DM[0] | 10.31 | 9.41 | 9.08 | 8.85 to 9.56 | 8.89 to 9.97 | no receiver | no receiver | none |  |
| ENABLE_H | 21.94 | 20.72 | 16.67 | 16.83 to 21.24 | 14.95 to 27.04 | no receiver | no receiver | none |  |
| ENABLE_INP_H | 11.88 | 13.03 | 10.56 | 10.85 to 13.07 | 9.49 to 13.18 | no receiver | no receiver | none |  |
| ENABLE_VDDA_H | 43.54 | 40.82 | 39.89 | 38.42 to 43.06 | 38.24 to 51.44 | no receiver | no receiver | none |  |
| ENABLE_VDDIO | 63.35 | 63.41 | 61.57 | 56.67 to 64.08 | 56.73 to 63.02 | no receiver | no receiver | none |  |
| ENABLE_VSWITCH_H | 35.94 | 33.92 | 33.17 | 30.64 to 35.07 | 31.17 to 43.39 | no receiver | no receiver | none |  |
| HLD_H_N | 7.49 | 6.84 | 5.69 | 5.31 to 9.28 | 4.74 to 8.86 | no receiver | no receiver | none |  |
| HLD_OVR | 8.25 | 7.39 | 7.07 | 6.83 to 7.52 | 6.88 to 7.88 | no receiver | no receiver | none |  |
| IB_MODE_SEL | 5.57 | 5.45 | 5.18 | 5.02 to 5.57 | 5.07 to 5.73 | no receiver | no receiver | none |  |
| INP_DIS | 7.75 | 6.77 | 6.44 | 6.21 to 6.92 | 6.26 to 7.35 | no receiver | no receiver | none |  |
| OE_N | 28.12 | 27.87 | 26.24 | 25.48 to 28.24 | 25.65 to 29.16 | no receiver | no receiver | none |  |
| OUT | 42.74 | 42.57 | 40.18 | 39.44 to 42.96 | 39.58 to 44.86 | no receiver | no receiver | none |  |
| SLOW | 18.30 | 17.43 | 17.10 | 16.77 to 17.56 | 16.82 to 17.94 | no receiver | no receiver | none |  |
| VTRIP_SEL | 8.03 | 7.13 | 6.80 | 6.57 to 7.32 | 6.62 to 7.70 | no receiver | no receiver | none |  |

OpenSTA loads a pin with the ends of its ranges, the least in min and the greatest in max analysis, and not with rise_capacitance and fall_capacitance, because a range given after those values replaces both. Timing through PAD therefore sees 1069.24 to 1759.05 fF on a rising and 1066.28 to 1784.13 fF on a falling edge, against the 1665.07 and 1721.21 fF of rise_capacitance and fall_capacitance.

## C(V)

Capacitance dQ/dV of every pin at 34 bias points over its full swing (cv.csv holds every point, and scripts/plot_cv.py draws it). Each pin ramps slowly up and then down its swing at 10 mV/ns, and each point is the charge over the 20 mV around its bias, less the DC current, so that it is the low-frequency small-signal capacitance wherever nothing switches. The rising ramp follows the branch of a receiver's hysteresis that a rising pin follows, and the falling ramp the other. A point whose window holds the receiver's switching carries its switching charge as well.

| Pin | At 0 V (fF) | At full swing (fF) | Least rising (fF) | Greatest rising (fF) | Largest rising less falling (fF) |
|---|---|---|---|---|---|
| PAD | 1784.33 | 1881.27 | 1738.34 at 0.5 V | 2006.83 at 0.9 V | +222.62 at 0.9 V |
| AMUXBUS_A | 162.80 | 154.67 | 153.52 at 2.3 V | 162.80 at 0 V | +0.11 at 0.1 V |
| ANALOG_EN | 42.85 | 41.88 | 41.44 at 1.25 V | 59.56 at 0.764 V | +11.70 at 0.818 V |
| ANALOG_SEL | 27.54 | 27.23 | 27.11 at 1.31 V | 34.60 at 0.764 V | -5.83 at 0.709 V |
| DM[1] | 5.90 | 5.92 | 5.57 at 1.2 V | 23.94 at 0.818 V | -24.98 at 0.6 V |
| ENABLE_H | 19.44 | 16.27 | 15.10 at 2.7 V | 67.76 at 1.6 V | +19.78 at 1.6 V |
| ENABLE_VDDA_H | 39.08 | 39.55 | 38.96 at 0.2 V | 97.24 at 1.6 V | -16.34 at 1.5 V |
| ENABLE_VSWITCH_H | 32.11 | 32.85 | 32.01 at 0.2 V | 97.60 at 1.6 V | +12.45 at 1.6 V |
| HLD_OVR | 7.31 | 7.33 | 6.98 at 1.2 V | 20.35 at 0.818 V | -15.03 at 0.6 V |
| INP_DIS | 6.69 | 6.70 | 6.36 at 1.2 V | 24.55 at 0.818 V | -17.77 at 0.6 V |
| OUT | 42.25 | 40.92 | 39.91 at 1.2 V | 81.58 at 0.764 V | -38.68 at 0.6 V |
| VTRIP_SEL | 7.04 | 7.06 | 6.71 at 1.2 V | 19.15 at 0.818 V | -17.01 at 0.6 V |
| AMUXBUS_B | 156.06 | 147.93 | 146.77 at 2.3 V | 156.06 at 0 V | +0.09 at 0 V |
| ANALOG_POL | 23.89 | 23.58 | 23.46 at 1.31 V | 34.28 at 0.764 V | -9.68 at 0.709 V |
| DM[2] | 6.74 | 6.76 | 6.41 at 1.2 V | 19.15 at 0.818 V | -17.03 at 0.6 V |
| DM[0] | 9.32 | 9.34 | 9.00 at 1.2 V | 22.81 at 0.818 V | -16.73 at 0.6 V |
| ENABLE_INP_H | 12.97 | 9.85 | 9.11 at 2.7 V | 13.33 at 0.9 V | +0.20 at 1 V |
| ENABLE_VDDIO | 64.44 | 62.42 | 61.64 at 1.2 V | 73.39 at 1.09 V | +11.77 at 1.09 V |
| HLD_H_N | 6.46 | 5.39 | 5.00 at 2.7 V | 65.75 at 1.7 V | +50.59 at 1.7 V |
| IB_MODE_SEL | 5.42 | 5.44 | 5.09 at 1.2 V | 11.91 at 0.764 V | -10.16 at 0.6 V |
| OE_N | 32.91 | 27.74 | 26.83 at 1.15 V | 55.87 at 0.764 V | -36.76 at 0.6 V |
| SLOW | 17.37 | 17.38 | 17.04 at 1.2 V | 29.34 at 0.818 V | -15.11 at 0.6 V |

## Grid

Slews (ns, 20% to 80%): 0.01, 0.76, 1.5. Swings (V) of each pin:

| Pin | Full | Lower | Upper |
|---|---|---|---|
| PAD | 0 to 3.3 | 0 to 1.8 | 1.65 to 3.3 |
| AMUXBUS_A | 0 to 3.3 | 0 to 1.65 | 1.65 to 3.3 |
| AMUXBUS_B | 0 to 3.3 | 0 to 1.65 | 1.65 to 3.3 |
| ANALOG_EN | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| ANALOG_POL | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| ANALOG_SEL | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| DM[2] | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| DM[1] | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| DM[0] | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| ENABLE_H | 0 to 3.3 | 0 to 1.65 | 1.65 to 3.3 |
| ENABLE_INP_H | 0 to 3.3 | 0 to 1.65 | 1.65 to 3.3 |
| ENABLE_VDDA_H | 0 to 3.3 | 0 to 1.65 | 1.65 to 3.3 |
| ENABLE_VDDIO | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| ENABLE_VSWITCH_H | 0 to 3.3 | 0 to 1.65 | 1.65 to 3.3 |
| HLD_H_N | 0 to 3.3 | 0 to 1.65 | 1.65 to 3.3 |
| HLD_OVR | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| IB_MODE_SEL | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| INP_DIS | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| OE_N | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| OUT | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| SLOW | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |
| VTRIP_SEL | 0 to 1.8 | 0 to 0.9 | 0.9 to 1.8 |

## Caveats

- ESD NFETs below the model's smallest bin width were mapped to the bin edge with the multiplier scaled and their junction areas and perimeters scaled back (2 devices).
- Substrate nodes left floating by hierarchical extraction were tied to the substrate supply (6 nodes).
- After merging, 25 of 8928 capacitors are negative, as Magic's coupling corrections left them.
- Magic reported 79 extraction errors.
