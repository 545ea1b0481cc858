# flow

This folder holds the OpenROAD flow of ilcm_ctrl on ihp-sg13g2 and the script that runs and times it.

| file | content |
|---|---|
| config.mk | ORFS configuration: slang front end, slow and fast corners, floorplan, clock tree, tracks, fill and seed |
| ilcm_ctrl.sdc | clocks clk and cnt, port delays and output loads |
| make_tracks.tcl | routing tracks on the cells' grid |
| fastroute.tcl | global route layers and capacity adjustment |
| routed_timing.tcl | slack with the 5 % derate, or power, of the routed design at one corner |
| flow_bench.py | copies the files above and rtl/ into build/flow/, runs the flow through `finish` and prints the figures |

`make flow` runs the script, and the bench flow of signoff/ilcm.toml runs the same command. NUM_CORES (default 2) sets the cores that the flow uses. The settings and the figures of the last run are in doc/notes/flow.md.
