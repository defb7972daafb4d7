# Layout script painted over the previous run's cells

After a change to the bias row, Magic's DRC still reported metal2 spacing errors at the gate of every pull-up unit, although the script no longer drew a via there. Magic's `load` reads an existing `NAME.mag` from the working folder, so each run of `layout/dll_core.tcl` painted on top of the cells the previous run had saved in `build/gds`, and removed shapes stayed. The script now deletes its own `dll_core*.mag` files before it draws anything, and the make target removes the old GDS first, so a failed run cannot leave a stale one behind.
