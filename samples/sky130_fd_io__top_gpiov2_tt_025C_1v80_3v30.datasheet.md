# sky130_fd_io__top_gpiov2 at tt_025C_1v80_3v30

Pin capacitance from ngspice runs on the extracted netlist in state oe off, at 25 C.
Rise and fall values are the charge from the start of the edge to its 50% point over the voltage moved by then, at the reference slew and full swing. The full-swing value is the charge after settling over the swing. Ranges are taken over the grid below.

| Pin | Capacitance (fF) | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) | Kit (fF) | Difference (%) |
|---|---|---|---|---|---|---|---|
| PAD | 1849.80 | 1667.98 | 1721.18 | 1066.10 to 1760.23 | 1063.64 to 1789.33 | 1117.22 | +65.6 |
| AMUXBUS_A | 155.51 | 152.50 | 149.91 | 131.24 to 156.56 | 131.12 to 152.65 | 148.54 | +4.7 |
| AMUXBUS_B | 148.76 | 145.69 | 143.10 | 123.37 to 149.77 | 123.14 to 145.88 | 141.66 | +5.0 |
| ANALOG_EN | 43.33 | 43.17 | 41.66 | 41.41 to 43.42 | 41.15 to 45.02 | 32.78 | +32.2 |
| ANALOG_POL | 24.05 | 24.21 | 23.58 | 23.46 to 24.42 | 23.30 to 25.03 | 17.68 | +36.0 |
| ANALOG_SEL | 27.80 | 27.83 | 27.23 | 27.19 to 27.94 | 27.02 to 29.13 | 16.76 | +65.9 |
| DM[2] | 7.80 | 6.97 | 6.53 | 6.38 to 7.14 | 6.33 to 7.85 | 6.44 | +21.1 |
| DM[1] | 7.01 | 6.15 | 5.68 | 5.49 to 6.39 | 5.43 to 7.45 | 4.67 | +50.0 |
| DM[0] | 10.40 | 9.55 | 9.12 | 8.96 to 9.72 | 8.90 to 10.41 | 6.33 | +64.2 |
| ENABLE_H | 22.15 | 20.71 | 16.92 | 16.92 to 21.25 | 14.95 to 25.96 | 18.19 | +21.8 |
| ENABLE_INP_H | 12.00 | 13.01 | 10.78 | 11.02 to 13.05 | 9.56 to 13.14 | 12.30 | -2.5 |
| ENABLE_VDDA_H | 43.64 | 40.87 | 40.02 | 38.55 to 45.24 | 38.24 to 49.33 | 33.01 | +32.2 |
| ENABLE_VDDIO | 63.62 | 63.67 | 61.68 | 56.71 to 64.07 | 56.37 to 63.80 | 51.97 | +22.4 |
| ENABLE_VSWITCH_H | 36.03 | 33.98 | 33.32 | 30.75 to 36.65 | 31.13 to 41.90 | 28.24 | +27.6 |
| HLD_H_N | 7.55 | 6.82 | 5.81 | 5.37 to 9.48 | 4.75 to 7.98 | 5.35 | +41.1 |
| HLD_OVR | 8.34 | 7.56 | 7.10 | 6.95 to 7.70 | 6.89 to 8.29 | 6.88 | +21.2 |
| IB_MODE_SEL | 5.66 | 5.59 | 5.22 | 5.13 to 5.73 | 5.07 to 6.07 | 5.34 | +5.9 |
| INP_DIS | 7.84 | 6.92 | 6.48 | 6.32 to 7.09 | 6.27 to 7.81 | 6.64 | +18.0 |
| OE_N | 28.35 | 28.24 | 26.32 | 25.77 to 28.67 | 25.69 to 29.52 | 24.90 | +13.9 |
| OUT | 43.01 | 42.76 | 40.33 | 39.84 to 43.45 | 39.60 to 46.55 | 36.79 | +16.9 |
| SLOW | 18.38 | 17.56 | 17.13 | 16.88 to 17.81 | 16.83 to 18.36 | 14.12 | +30.2 |
| VTRIP_SEL | 8.11 | 7.27 | 6.84 | 6.68 to 7.45 | 6.63 to 8.15 | 6.73 | +20.6 |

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
