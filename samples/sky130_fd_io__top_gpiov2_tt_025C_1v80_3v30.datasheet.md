# sky130_fd_io__top_gpiov2 at tt_025C_1v80_3v30

Pin capacitance from ngspice runs on the extracted netlist in state oe off, at 25 C.
Rise and fall values are the charge from the start of the edge to its 50% point over the voltage moved by then, at the reference slew and full swing. The full-swing value is the charge after settling over the swing. Ranges are taken over the grid below. The Miller part of an edge is the charge with the receiver free less the charge with the receiver's first internal node held at its level just before the edge, from the edge start until both have settled, over the swing, at the reference slew and full swing.

| Pin | Capacitance (fF) | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) | Miller rise (fF) | Miller fall (fF) | Kit (fF) | Difference (%) |
|---|---|---|---|---|---|---|---|---|---|
| PAD | 1850.13 | 1667.26 | 1721.07 | 1066.09 to 1761.03 | 1063.64 to 1788.71 | 38.36 | 33.58 | 1117.22 | +65.6 |
| AMUXBUS_A | 155.51 | 152.49 | 149.91 | 131.24 to 156.55 | 131.12 to 152.65 | no receiver | no receiver | 148.54 | +4.7 |
| AMUXBUS_B | 148.76 | 145.69 | 143.09 | 123.37 to 149.78 | 123.14 to 145.88 | no receiver | no receiver | 141.66 | +5.0 |
| ANALOG_EN | 43.32 | 43.18 | 41.66 | 41.41 to 43.40 | 41.15 to 45.09 | no receiver | no receiver | 32.78 | +32.1 |
| ANALOG_POL | 24.05 | 24.32 | 23.58 | 23.46 to 24.48 | 23.30 to 25.03 | no receiver | no receiver | 17.68 | +36.0 |
| ANALOG_SEL | 27.80 | 27.75 | 27.23 | 27.19 to 27.88 | 27.02 to 29.13 | no receiver | no receiver | 16.76 | +65.9 |
| DM[2] | 7.80 | 6.97 | 6.53 | 6.38 to 7.16 | 6.33 to 7.85 | no receiver | no receiver | 6.44 | +21.1 |
| DM[1] | 7.01 | 6.15 | 5.68 | 5.49 to 6.39 | 5.43 to 7.45 | no receiver | no receiver | 4.67 | +50.0 |
| DM[0] | 10.40 | 9.55 | 9.12 | 8.96 to 9.73 | 8.90 to 10.41 | no receiver | no receiver | 6.33 | +64.2 |
| ENABLE_H | 22.15 | 20.71 | 16.93 | 16.92 to 21.25 | 14.95 to 25.98 | no receiver | no receiver | 18.19 | +21.8 |
| ENABLE_INP_H | 11.99 | 13.01 | 10.78 | 11.01 to 13.05 | 9.51 to 13.14 | no receiver | no receiver | 12.30 | -2.5 |
| ENABLE_VDDA_H | 43.63 | 40.85 | 40.01 | 38.55 to 45.32 | 38.24 to 49.39 | no receiver | no receiver | 33.01 | +32.2 |
| ENABLE_VDDIO | 63.62 | 63.67 | 61.68 | 56.71 to 64.07 | 56.37 to 63.48 | no receiver | no receiver | 51.97 | +22.4 |
| ENABLE_VSWITCH_H | 36.03 | 33.95 | 33.32 | 30.75 to 36.64 | 31.13 to 41.91 | no receiver | no receiver | 28.24 | +27.6 |
| HLD_H_N | 7.55 | 6.82 | 5.81 | 5.38 to 9.71 | 4.75 to 7.98 | no receiver | no receiver | 5.35 | +41.1 |
| HLD_OVR | 8.34 | 7.53 | 7.10 | 6.95 to 7.68 | 6.89 to 8.29 | no receiver | no receiver | 6.88 | +21.2 |
| IB_MODE_SEL | 5.66 | 5.59 | 5.22 | 5.13 to 5.68 | 5.07 to 6.08 | no receiver | no receiver | 5.34 | +5.9 |
| INP_DIS | 7.84 | 6.92 | 6.48 | 6.32 to 7.10 | 6.27 to 7.81 | no receiver | no receiver | 6.64 | +18.0 |
| OE_N | 28.33 | 28.24 | 26.32 | 25.77 to 28.55 | 25.69 to 29.52 | no receiver | no receiver | 24.90 | +13.8 |
| OUT | 43.01 | 43.05 | 40.33 | 39.85 to 43.46 | 39.60 to 46.55 | no receiver | no receiver | 36.79 | +16.9 |
| SLOW | 18.38 | 17.57 | 17.13 | 16.88 to 17.73 | 16.83 to 18.35 | no receiver | no receiver | 14.12 | +30.2 |
| VTRIP_SEL | 8.11 | 7.27 | 6.84 | 6.68 to 7.45 | 6.63 to 8.15 | no receiver | no receiver | 6.73 | +20.6 |

OpenSTA loads a pin with the ends of its ranges, the least in min and the greatest in max analysis, and not with rise_capacitance and fall_capacitance, because a range given after those values replaces both. Timing through PAD therefore sees 1066.09 to 1761.03 fF on a rising and 1063.64 to 1788.71 fF on a falling edge, against the 1667.26 and 1721.07 fF of rise_capacitance and fall_capacitance.

## C(V)

Capacitance dQ/dV of every pin at 34 bias points over its full swing (cv.csv holds every point, and scripts/plot_cv.py draws it). Each pin ramps slowly up and then down its swing at 10 mV/ns, and each point is the charge over the 20 mV around its bias, less the DC current, so that it is the low-frequency small-signal capacitance wherever nothing switches. The rising ramp follows the branch of a receiver's hysteresis that a rising pin follows, and the falling ramp the other. A point whose window holds the receiver's switching carries its switching charge as well.

| Pin | At 0 V (fF) | At full swing (fF) | Least rising (fF) | Greatest rising (fF) | Largest rising less falling (fF) |
|---|---|---|---|---|---|
| PAD | 1801.51 | 1897.24 | 1752.05 at 0.5 V | 2040.46 at 0.8 V | +248.95 at 0.8 V |
| AMUXBUS_A | 164.49 | 155.27 | 153.84 at 2.3 V | 164.49 at 0 V | +0.06 at 0.1 V |
| ANALOG_EN | 42.83 | 41.72 | 41.49 at 1.42 V | 56.55 at 0.764 V | -9.80 at 0.655 V |
| ANALOG_SEL | 27.53 | 27.18 | 27.13 at 1.47 V | 34.12 at 0.818 V | -2.80 at 0.764 V |
| DM[1] | 5.88 | 5.80 | 5.60 at 1.36 V | 27.66 at 0.764 V | -30.48 at 0.655 V |
| ENABLE_H | 19.34 | 15.77 | 15.19 at 2.9 V | 56.35 at 1.6 V | +26.44 at 1.7 V |
| ENABLE_VDDA_H | 39.02 | 39.34 | 39.01 at 0.1 V | 82.40 at 1.7 V | +24.64 at 1.7 V |
| ENABLE_VSWITCH_H | 32.06 | 32.68 | 32.05 at 0.1 V | 74.95 at 1.6 V | -13.48 at 1.6 V |
| HLD_OVR | 7.29 | 7.21 | 7.02 at 1.36 V | 20.87 at 0.764 V | -19.57 at 0.655 V |
| INP_DIS | 6.67 | 6.58 | 6.39 at 1.36 V | 22.23 at 0.764 V | -21.96 at 0.655 V |
| OUT | 42.19 | 40.61 | 40.02 at 1.36 V | 87.81 at 0.764 V | +31.52 at 0.764 V |
| VTRIP_SEL | 7.02 | 6.94 | 6.75 at 1.36 V | 22.41 at 0.764 V | -21.58 at 0.655 V |
| AMUXBUS_B | 157.74 | 148.53 | 147.09 at 2.3 V | 157.74 at 0 V | -0.06 at 0 V |
| ANALOG_POL | 23.89 | 23.53 | 16.95 at 0.818 V | 31.24 at 0.764 V | -13.66 at 0.818 V |
| DM[2] | 6.72 | 6.64 | 6.45 at 1.36 V | 22.04 at 0.764 V | -21.48 at 0.655 V |
| DM[0] | 9.30 | 9.22 | 9.03 at 1.36 V | 24.40 at 0.764 V | -20.90 at 0.655 V |
| ENABLE_INP_H | 12.93 | 9.56 | 9.21 at 2.9 V | 13.28 at 0.8 V | +0.18 at 0.8 V |
| ENABLE_VDDIO | 64.41 | 62.22 | 61.86 at 1.42 V | 73.72 at 1.04 V | -14.34 at 0.655 V |
| HLD_H_N | 6.45 | 5.24 | 5.05 at 2.9 V | 23.19 at 1.7 V | +0.54 at 1.8 V |
| IB_MODE_SEL | 5.40 | 5.32 | 5.12 at 1.36 V | 14.13 at 0.764 V | -12.07 at 0.655 V |
| OE_N | 28.25 | 27.52 | 26.96 at 1.31 V | 64.27 at 0.764 V | +31.78 at 0.764 V |
| SLOW | 17.35 | 17.27 | 17.07 at 1.36 V | 31.07 at 0.764 V | -19.13 at 0.655 V |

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
