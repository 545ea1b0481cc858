# ilcm_ctrl through the OpenROAD flow

## 1 Design

ilcm_ctrl (rtl/ilcm_ctrl.sv, rtl/ilcm_regs.sv, rtl/ilcm_watchdog.sv) goes through the stock OpenROAD flow scripts
(ORFS, $FLOW_HOME) on the platform ihp-sg13g2, from its RTL to a routed and filled layout. flow/flow_bench.py copies
the configuration, the SDC, the Tcl files and the three RTL files into build/flow/, runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=build/flow/config.mk finish` there, and then times the routed design in
its own OpenROAD sessions. Nothing is written into $FLOW_HOME.

The flow repairs the design at the slow and fast corners in one session, with no derate. The script then judges it
one corner at a time. Each session reads 6_final.odb, the corner's Liberty, flow/ilcm_ctrl.sdc and 6_final.spef (the
flow's own OpenRCX extraction of the routed design with the platform's rules), propagates the clocks and applies a
derate of 0.95 early and 1.05 late on cell and net delays (flow/routed_timing.tcl). The slack of a corner is the
lower of the worst setup slack and the worst hold slack. Setup includes recovery, clock gating and the crossings'
maximum delays, and hold includes removal and clock gating.

The figures that the script prints are listed below. A missing or unreadable report, a step that fails, or an error
or warning in a timing session stops the script with a one-line reason and a non-zero exit.

| figure | source |
|---|---|
| route_violations | route_drc plus route_antenna_nets |
| route_drc | DRC count left by the last detailed route (detailedroute__route__drc_errors in 5_2_route.json) |
| route_antenna_nets | nets that fail check_antennas after routing (detailedroute__antenna__violating__nets) |
| setup_CORNER_ns, hold_CORNER_ns | report_worst_slack -max and -min with the derate |
| slack_slow_ns, slack_fast_ns | the lower of the two above |
| power_mw | Total row of report_power at the typical corner |
| cells | standard cells of the routed design, fill cells aside (finish__design__instance__count__stdcell) |
| flow_wall_s | wall time of the make command |
| num_cores | NUM_CORES given to the flow |

Antenna diodes that the flow's own repair inserts are cells, not violations.

## 2 Flow settings

The settings of flow/config.mk are listed below. The rest are the platform's.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by read_slang as in `make synth` |
| SYNTH_ARGS | -noabc | the generic ABC pass is skipped, and the flow's own ABC step maps the logic |
| ABC_CLOCK_PERIOD_IN_PS | 8000 | the platform takes the period from the SDC by a text pattern, which finds a Tcl variable in this SDC |
| CORNERS | slow fast | repair at both corners, setup at slow and hold at fast |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.10 ns, 0.15 ns | the flow repairs past zero, so that the 5 % derate leaves positive slack |
| DIE_AREA, CORE_AREA | 340 um square, core from 20 to 320 um | the power ring needs a core of 100 um or more, 20 um inside the die |
| PLACE_DENSITY | 0.70 | |
| MAKE_TRACKS | x pitch 0.48 um, y pitch 0.42 um on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| CTS_CLUSTER_SIZE | 8 | the kit's Liberty limits fanout to 8, the tree's leaves too |
| CTS_BUF_DISTANCE | 100 um | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b of the kit's DRC deck |
| OR_SEED | 42 | fixed seed of the detailed router |
| NUM_CORES | from the environment, 2 if unset | the flow never takes more cores than the bench is given |

Synthesis gives 3841 cells and 52,600 um2 of cell area, 58 % of the 300 um core.

## 3 Constraints

clk is the 125 MHz reference (8 ns) and cnt the oscillator divided by 128 (32 ns), each a clock of its own. The
two are asynchronous, and every crossing is synchronised in the RTL: cnt enters the gated clk domain through cnt_sync
(three registers), the watchdog's Gray count of clk edges enters the cnt domain through gray_meta_q and gray_sync_q,
and ref_lost returns through ref_lost_sync. Each crossing keeps a maximum delay of one clk period with the clock
latency ignored, and has no hold check. The gated clock (gclk = clk and gate_q) is clk propagated through the gate,
and the gate gets the inferred clock gating check.

The port budgets are listed below, against clk's rising edge. Inputs without a clock are driven by sg13g2_buf_4.

| port | max, ns | min, ns | load | reason |
|---|---|---|---|---|
| early (in) | 3.0 | 1.0 | | refd follows ref by 1.01 ns (code 0, fast) to 2.48 ns (code 1023, slow), and the bbpd latch adds up to 0.5 ns |
| rst_n, reg_write, reg_address, reg_write_data (in) | 2.0 | 0.5 | | the host drives them from its own registers on ref, and rst_n's recovery and removal are timed |
| reg_read_data (out) | 2.0 | 0.0 | 10 fF | combinational read of reg_address |
| band, dac, wcode, inj_en, slip, div_rst, en, lock, cal_fail (out) | 2.0 | 0.0 | 10 fF | taken by the analog blocks at the next ref edge |
| dtc (out) | 1.0 | -2.5 | 0.5 fF a slice | launched on the falling edge, settled 1 ns before the next rising edge, and held until the rising edge has left the DTC (2.48 ns) |

A dtc line drives one slice inverter per unit load, so dtc[i] carries 2^i slices up to dtc[8] and dtc[9] carries 512
(256 fF). The clock uncertainty is 0.10 ns for setup and 0.05 ns for hold.

ref_lost is launched by cnt and reaches lock and bit 3 of reg_read_data through gates alone, so those two outputs are
not timed from it against clk. Their readers must take them as asynchronous.

## 4 Results

The figures of the final run are listed below. They come from `signoff sim signoff/ilcm.toml flow --corner tt` on
this machine with NUM_CORES=2 (run folder build/flow/), on the extracted layout of the routed design.

| figure | value | limit |
|---|---|---|
| route_violations (DRC and antenna) | 0 (0 and 0) | at most 0 |
| setup slack at slow | 0.9382 ns | |
| hold slack at slow | 0.1174 ns | |
| slack_slow_ns | 0.1174 ns | at least 0 |
| setup slack at fast | 1.8233 ns | |
| hold slack at fast | 0.1025 ns | |
| slack_fast_ns | 0.1025 ns | at least 0 |
| power_mw at typical (1.20 V, 25 C) | 7.956 mW | |
| cells | 4108 | |
| flow_wall_s | 566.2 s (570 s for the whole bench) | 30 minutes |

The worst paths of that run are listed below.

| check | corner | start | end | slack, ns |
|---|---|---|---|---|
| setup | slow | dtc[9] register (falling edge) | dtc[9] port | 0.9382 |
| hold | slow | reg_write_data[7] port | registers.lfsr_preset[7] | 0.1174 |
| recovery | fast | rst_n port | dtc[3] register (falling edge) | 1.8233 |
| hold | fast | registers.dtc_preset[7] | dtc_code[7] | 0.1025 |

The worst setup checks end at ports and reset pins. The registers of dtc take the falling edge, so rst_n
has half a period to reach them. The hold figures are what the flow's 0.15 ns
hold margin leaves after the derate. Detailed routing takes most of the wall time (439 of 538 s of steps in the
flow's own log). An earlier `signoff sim` run of the same configuration gave the same figures in 611 s of flow wall time, so
the bench takes 9.5 to 10.2 minutes on 2 cores of this machine. The flow's steps used 983 s of CPU time, so a bench
given one core should take about 17 minutes. That case was not run.

The power figure assumes an activity of 0.1 toggles a clock period on every input, propagated through the logic,
with both clocks switching every cycle and the clock gate open. The registers take 39.5 % of it and the clock tree
30.7 %. This is the logic alone at 125 MHz, to stand beside the loop's supply power, and it is judged by no row.

The figure misses the logic's allotment of 0.5 mW (Architecture, section 3) by a factor of 16, and with it the IP
draws 25.8 mW at tt against the 20 mW of the power row. The cause is the design, not the activity assumed: 392
flip-flops and their clock tree run on the 125 MHz reference in every state but STANDBY, and their clocking alone
takes about 5.6 mW. The fix is to stop the clock of the registers that do not change, the register block between
writes and the counters that TRACK does not use, through the same falling-edge gate that STANDBY uses. It has not
been made, and the item stands in signoff/pending (power_with_logic).

## 5 Limits of the timing

- The flow extracts one set of parasitics (the platform's OpenRCX rules), so the wires do not move between the slow
  and the fast corner. Only the cells' Liberty and the derate do.
- report_parasitic_annotation on the final run finds 23 drivers without parasitics: the six unused inputs
  reg_write_data[15:10] and the 17 dummy loads (clkload) that clock tree synthesis adds. Every other driver is
  annotated.
- rst_n is timed as a synchronous release from the host. A release that is asynchronous to ref is covered by the
  reset synchroniser and the hold signal of the RTL, and not by this check.

## 6 Runs by hand

Before the final run, the flow ran by hand (`make -f $FLOW_HOME/Makefile ... finish` in a folder under build/) at
three floorplans with NUM_CORES=2. No run failed, and every one routed without violation and met both slack rows.

| core, um | density | wall, s | detailed route, s | slack slow, ns | slack fast, ns |
|---|---|---|---|---|---|
| 340 | 0.60 | 698 | 564 | 0.0992 | 0.1091 |
| 300 | 0.70 | 568 | 448 | 0.1174 | 0.1025 |
| 280 | 0.75 | 628 | 504 | not timed | not timed |

In the first run, the flow's antenna repair found one violation after the first detailed route, inserted a diode and
routed again, which took about 80 s of its route. The last two ran at the same time on the machine. The 300 um core
was kept for its shorter route. The final run at that floorplan wrote the same routed database as the hand run (the
same checksum of 5_2_route.odb in the flow's log), as the fixed seed should give.
