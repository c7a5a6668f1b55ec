# Test cases

The wrdata files are written by hand in the layout that ngspice `wrdata` produces with `wr_singlescale` and `wr_vecnames` set. `wrdata_clock.txt` (a transient) and `wrdata_sweep.txt` (a DC sweep) are good files, and each of the others carries one fault that the reader must reject.

The ladder files are hand-written RC subcircuits. `ladder_tree.sp` has known totals and Elmore delays, and each subcircuit in `ladder_faults.sp` carries one fault.
