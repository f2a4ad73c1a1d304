# sky130_fd_io__top_gpiov2 at tt_025C_1v80_3v30

Pin capacitance from ngspice runs on the extracted netlist in state oe off, at 25 C.
Rise and fall values are the charge from the start of the edge to its 50% point over the voltage moved by then, at the reference slew and full swing. The full-swing value is the charge after settling over the swing. Ranges are taken over the grid below.

| Pin | Capacitance (fF) | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) | Kit (fF) | Difference (%) |
|---|---|---|---|---|---|---|---|
| PAD | 1850.13 | 1667.26 | 1721.07 | 1066.09 to 1761.03 | 1063.64 to 1788.71 | 1117.22 | +65.6 |
| AMUXBUS_A | 155.51 | 152.49 | 149.91 | 131.24 to 156.55 | 131.12 to 152.65 | 148.54 | +4.7 |
| AMUXBUS_B | 148.76 | 145.69 | 143.09 | 123.37 to 149.78 | 123.14 to 145.88 | 141.66 | +5.0 |
| ANALOG_EN | 43.32 | 43.17 | 41.66 | 41.41 to 43.40 | 41.15 to 45.09 | 32.78 | +32.1 |
| ANALOG_POL | 24.05 | 24.32 | 23.58 | 23.46 to 24.48 | 23.30 to 25.03 | 17.68 | +36.0 |
| ANALOG_SEL | 27.80 | 27.75 | 27.23 | 27.19 to 27.88 | 27.02 to 29.13 | 16.76 | +65.9 |
| DM[2] | 7.80 | 6.97 | 6.53 | 6.38 to 7.16 | 6.33 to 7.85 | 6.44 | +21.1 |
| DM[1] | 7.01 | 6.15 | 5.68 | 5.49 to 6.39 | 5.43 to 7.45 | 4.67 | +50.0 |
| DM[0] | 10.40 | 9.55 | 9.12 | 8.96 to 9.73 | 8.90 to 10.41 | 6.33 | +64.2 |
| ENABLE_H | 22.15 | 20.71 | 16.93 | 16.92 to 21.26 | 14.95 to 25.98 | 18.19 | +21.8 |
| ENABLE_INP_H | 11.99 | 13.01 | 10.78 | 11.01 to 13.05 | 9.51 to 13.14 | 12.30 | -2.5 |
| ENABLE_VDDA_H | 43.64 | 40.85 | 40.02 | 38.55 to 45.32 | 38.24 to 49.39 | 33.01 | +32.2 |
| ENABLE_VDDIO | 63.62 | 63.67 | 61.68 | 56.71 to 64.07 | 56.37 to 63.48 | 51.97 | +22.4 |
| ENABLE_VSWITCH_H | 36.03 | 33.95 | 33.32 | 30.75 to 36.64 | 31.13 to 41.91 | 28.24 | +27.6 |
| HLD_H_N | 7.55 | 6.82 | 5.81 | 5.38 to 9.71 | 4.75 to 7.98 | 5.35 | +41.1 |
| HLD_OVR | 8.34 | 7.53 | 7.10 | 6.95 to 7.68 | 6.89 to 8.29 | 6.88 | +21.2 |
| IB_MODE_SEL | 5.66 | 5.59 | 5.22 | 5.13 to 5.68 | 5.07 to 6.08 | 5.34 | +5.9 |
| INP_DIS | 7.84 | 6.92 | 6.48 | 6.32 to 7.10 | 6.27 to 7.81 | 6.64 | +18.0 |
| OE_N | 28.33 | 28.24 | 26.32 | 25.77 to 28.52 | 25.69 to 29.52 | 24.90 | +13.8 |
| OUT | 43.01 | 43.04 | 40.33 | 39.84 to 43.28 | 39.60 to 46.55 | 36.79 | +16.9 |
| SLOW | 18.38 | 17.57 | 17.13 | 16.88 to 17.73 | 16.83 to 18.35 | 14.12 | +30.2 |
| VTRIP_SEL | 8.11 | 7.27 | 6.84 | 6.68 to 7.45 | 6.63 to 8.15 | 6.73 | +20.6 |

OpenSTA loads a pin with the ends of its ranges, the least in min and the greatest in max analysis, and not with rise_capacitance and fall_capacitance, because a range given after those values replaces both. Timing through PAD therefore sees 1066.09 to 1761.03 fF on a rising and 1063.64 to 1788.71 fF on a falling edge, against the 1667.26 and 1721.07 fF of rise_capacitance and fall_capacitance.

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
- After merging, 24 of 8927 capacitors are negative, as Magic's coupling corrections left them.
- Magic reported 79 extraction errors.
