# sky130_fd_io__top_gpiov2 at tt_125C_1v80_3v30

Pin capacitance from ngspice runs on the extracted netlist in state oe off, at 125 C. This corner is extrapolated: the kit's Liberty spans -40 to 100 C. The kit ships no Liberty of this pad at tt, 1.80 V and 3.30 V and 125 C, so no kit value is compared here, and the library-level values come from its sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib.
Rise and fall values are the charge from the start of the edge to its 50% point over the voltage moved by then, at the reference slew and full swing. The full-swing value is the charge after settling over the swing. Ranges are taken over the grid below. The Miller part of an edge is the charge with the receiver free less the charge with the receiver's first internal node held at its level just before the edge, from the edge start until both have settled, over the swing, at the reference slew and full swing.

| Pin | Capacitance (fF) | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) | Miller rise (fF) | Miller fall (fF) | Kit (fF) | Difference (%) |
|---|---|---|---|---|---|---|---|---|---|
| PAD | 1864.13 | 1666.67 | 1715.28 | 1056.68 to 1756.83 | 1054.97 to 1793.05 | 40.16 | 33.27 | none |  |
| AMUXBUS_A | 156.08 | 151.63 | 148.97 | 130.90 to 156.69 | 130.87 to 152.17 | no receiver | no receiver | none |  |
| AMUXBUS_B | 149.33 | 144.79 | 142.15 | 123.04 to 149.91 | 122.88 to 145.38 | no receiver | no receiver | none |  |
| ANALOG_EN | 43.53 | 43.42 | 41.92 | 41.75 to 43.51 | 41.20 to 45.95 | no receiver | no receiver | none |  |
| ANALOG_POL | 24.14 | 24.34 | 23.74 | 23.58 to 24.45 | 23.34 to 25.08 | no receiver | no receiver | none |  |
| ANALOG_SEL | 27.90 | 27.81 | 27.38 | 27.31 to 27.96 | 27.07 to 29.21 | no receiver | no receiver | none |  |
| DM[2] | 7.93 | 7.13 | 6.64 | 6.49 to 7.33 | 6.32 to 8.14 | no receiver | no receiver | none |  |
| DM[1] | 7.14 | 6.32 | 5.80 | 5.60 to 6.60 | 5.43 to 8.14 | no receiver | no receiver | none |  |
| DM[0] | 10.53 | 9.72 | 9.23 | 9.07 to 9.91 | 8.90 to 10.69 | no receiver | no receiver | none |  |
| ENABLE_H | 22.48 | 20.70 | 17.37 | 17.00 to 23.63 | 15.28 to 23.62 | no receiver | no receiver | none |  |
| ENABLE_INP_H | 12.17 | 12.99 | 11.14 | 11.20 to 13.04 | 9.66 to 13.08 | no receiver | no receiver | none |  |
| ENABLE_VDDA_H | 43.79 | 40.88 | 40.24 | 38.74 to 48.40 | 38.38 to 45.68 | no receiver | no receiver | none |  |
| ENABLE_VDDIO | 64.07 | 63.90 | 62.07 | 57.08 to 64.11 | 56.10 to 64.20 | no receiver | no receiver | none |  |
| ENABLE_VSWITCH_H | 36.18 | 34.02 | 33.58 | 30.93 to 40.04 | 31.19 to 38.57 | no receiver | no receiver | none |  |
| HLD_H_N | 7.66 | 6.79 | 6.04 | 5.47 to 9.55 | 4.87 to 7.64 | no receiver | no receiver | none |  |
| HLD_OVR | 8.47 | 7.69 | 7.21 | 7.06 to 7.87 | 6.88 to 8.54 | no receiver | no receiver | none |  |
| IB_MODE_SEL | 5.79 | 5.74 | 5.33 | 5.25 to 5.84 | 5.07 to 6.31 | no receiver | no receiver | none |  |
| INP_DIS | 7.97 | 7.08 | 6.59 | 6.43 to 7.32 | 6.26 to 8.11 | no receiver | no receiver | none |  |
| OE_N | 28.72 | 28.58 | 26.61 | 26.31 to 28.81 | 25.63 to 30.12 | no receiver | no receiver | none |  |
| OUT | 43.45 | 43.49 | 40.79 | 40.55 to 43.98 | 39.59 to 46.51 | no receiver | no receiver | none |  |
| SLOW | 18.52 | 17.73 | 17.24 | 16.99 to 17.91 | 16.81 to 18.65 | no receiver | no receiver | none |  |
| VTRIP_SEL | 8.24 | 7.44 | 6.95 | 6.80 to 7.69 | 6.62 to 8.45 | no receiver | no receiver | none |  |

OpenSTA loads a pin with the ends of its ranges, the least in min and the greatest in max analysis, and not with rise_capacitance and fall_capacitance, because a range given after those values replaces both. Timing through PAD therefore sees 1056.68 to 1756.83 fF on a rising and 1054.97 to 1793.05 fF on a falling edge, against the 1666.67 and 1715.28 fF of rise_capacitance and fall_capacitance.

## C(V)

Capacitance dQ/dV of every pin at 34 bias points over its full swing (cv.csv holds every point, and scripts/plot_cv.py draws it). Each pin ramps slowly up and then down its swing at 10 mV/ns, and each point is the charge over the 20 mV around its bias, less the DC current, so that it is the low-frequency small-signal capacitance wherever nothing switches. The rising ramp follows the branch of a receiver's hysteresis that a rising pin follows, and the falling ramp the other. A point whose window holds the receiver's switching carries its switching charge as well.

| Pin | At 0 V (fF) | At full swing (fF) | Least rising (fF) | Greatest rising (fF) | Largest rising less falling (fF) |
|---|---|---|---|---|---|
| PAD | 1856.40 | 1951.72 | 1779.40 at 0.3 V | 6784.40 at 1.9 V | +4947.25 at 1.9 V |
| AMUXBUS_A | 170.87 | 158.79 | 155.55 at 2 V | 170.87 at 0 V | -2.60 at 0 V |
| ANALOG_EN | 42.81 | 41.60 | 41.57 at 1.69 V | 53.50 at 0.764 V | -7.65 at 0.709 V |
| ANALOG_SEL | 27.53 | 27.16 | 27.16 at 1.75 V | 32.69 at 0.818 V | +1.87 at 0.873 V |
| DM[1] | 5.87 | 5.70 | 5.65 at 1.58 V | 27.76 at 0.818 V | +19.97 at 0.818 V |
| ENABLE_H | 19.16 | 15.30 | 15.24 at 3.2 V | 45.39 at 1.7 V | -41.33 at 1.6 V |
| ENABLE_VDDA_H | 39.09 | 39.19 | 39.09 at 0 V | 83.69 at 1.7 V | -19.78 at 1.6 V |
| ENABLE_VSWITCH_H | 32.14 | 32.61 | 32.14 at 0 V | 76.83 at 1.7 V | +11.88 at 1.7 V |
| HLD_OVR | 7.28 | 7.11 | 7.06 at 1.58 V | 18.27 at 0.764 V | -52.08 at 0.709 V |
| INP_DIS | 6.66 | 6.48 | 6.44 at 1.58 V | 19.22 at 0.764 V | -52.99 at 0.709 V |
| OUT | 42.15 | 40.33 | 40.18 at 1.58 V | 84.14 at 0.818 V | +36.09 at 0.818 V |
| VTRIP_SEL | 7.01 | 6.84 | 6.79 at 1.58 V | 19.43 at 0.764 V | -51.51 at 0.709 V |
| AMUXBUS_B | 164.11 | 152.04 | 148.80 at 2 V | 164.11 at 0 V | -2.61 at 0 V |
| ANALOG_POL | 23.88 | 23.51 | 23.51 at 1.75 V | 31.73 at 0.873 V | +19.33 at 0.818 V |
| DM[2] | 6.71 | 6.54 | 6.49 at 1.58 V | 19.08 at 0.764 V | -52.06 at 0.709 V |
| DM[0] | 9.29 | 9.12 | 9.07 at 1.58 V | 21.49 at 0.764 V | -53.85 at 0.709 V |
| ENABLE_INP_H | 12.92 | 9.40 | 9.37 at 3.2 V | 13.17 at 0.7 V | -0.20 at 2.7 V |
| ENABLE_VDDIO | 64.38 | 62.12 | 61.19 at 0.982 V | 72.43 at 1.04 V | -16.62 at 0.764 V |
| HLD_H_N | 6.45 | 5.14 | 5.12 at 3.2 V | 21.89 at 1.8 V | -4.00 at 1.7 V |
| IB_MODE_SEL | 5.39 | 5.22 | 5.17 at 1.58 V | 14.95 at 0.818 V | +8.29 at 0.818 V |
| OE_N | 28.02 | 27.17 | 12.92 at 0.818 V | 50.28 at 0.764 V | -18.71 at 0.818 V |
| SLOW | 17.34 | 17.17 | 17.12 at 1.58 V | 28.44 at 0.764 V | -51.61 at 0.709 V |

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

- Extrapolated: the device models are used at 125 C, outside the -40 to 100 C that the kit's Liberty of this pad spans.
- ESD NFETs below the model's smallest bin width were mapped to the bin edge with the multiplier scaled and their junction areas and perimeters scaled back (2 devices).
- Substrate nodes left floating by hierarchical extraction were tied to the substrate supply (6 nodes).
- After merging, 25 of 8928 capacitors are negative, as Magic's coupling corrections left them.
- Magic reported 79 extraction errors.
