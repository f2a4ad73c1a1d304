# Samples

These files were written by `make release` on commit b150371 (every signal pin of sky130_fd_io__top_gpiov2 at tt_025C_1v80_3v30, run with `ORCAP_JOBS=8`, where both accuracy gates passed on every pin) and copied here from `build/`. The Liberty header names its generator, orcap::liberty. The kit comparison was written by `tclsh tests/kit_compare.tcl` on the sample Liberty with `-report`. CI writes its own sample of pins afresh and does not read these files.

| File | Contents |
|---|---|
| `sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.lib` | Liberty, every signal pin |
| `sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30.datasheet.md` | datasheet with the grid and the caveats |
| `kit_compare_tt_025C_1v80_3v30.md` | comparison with the kit's tt_025C Liberty, with histogram |
