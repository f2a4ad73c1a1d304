# Samples

These files were copied here from `build/`. CI writes its own sample of pins afresh and does not read them.

| File | Contents | Written by |
|---|---|---|
| `sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib` | Liberty, every signal pin, with `orcap_miller_rise` and `orcap_miller_fall` on PAD, 25 C | `scripts/liberty.tcl` with `ORCAP_CORNER=tt_025C_1v80_3v30 ORCAP_JOBS=3` on commit 1ef35ac (2026-12-21), 34 C(V) points; `tests/cap_unseen.tcl` passed on every pin there (881 passed, 0 failed), `tests/miller.tcl` on PAD (5 passed) and `tests/kit_compare.tcl` (2 passed) |
| `sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.datasheet.md` | datasheet with the Miller part, the C(V) table and the caveats, 25 C | the same run |
| `kit_compare_tt_025C_1v80_3v30.md` | comparison with the kit's tt_025C Liberty, with histogram | `tclsh tests/kit_compare.tcl` with `-report` on that Liberty |
| `sky130_fd_io__top_gpiov2_tt_n40C_1v80_3v30.lib`, `..._tt_125C_1v80_3v30.lib` | Liberty, every signal pin, with `orcap_miller_rise` and `orcap_miller_fall` on PAD, -40 C and 125 C | `scripts/liberty.tcl` with `ORCAP_CORNER` set on commit 4cc56fe (2026-12-21), 34 C(V) points; the accuracy gates (`tests/cap_unseen.tcl`, `tests/miller.tcl`) passed on PAD there and were not run on the other pins |
| `sky130_fd_io__top_gpiov2_tt_n40C_1v80_3v30.datasheet.md`, `..._tt_125C_1v80_3v30.datasheet.md` | datasheets with the Miller part, the C(V) table and the caveats, 125 C marked extrapolated | the same runs |
| `sky130_fd_io__top_gpiov2_pad_cv.png` | C(V) of PAD at the three corners, both branches, 34 points each | `scripts/plot_cv.py` on the cv.csv of those runs |

The Liberty header names its generator, orcap::liberty.
