# tests

The tests of the bench measurements, the model and the logic's checkers run under pytest (`make pytest`). Own test
inputs go in tests/cases/, files taken from elsewhere in tests/fixtures/, and deliberate-bug patches in tests/faults/.

Each patch in tests/faults/ is applied by signoff to a copy of the project, and the [[fault]] entry of
signoff/ilcm.toml or signoff/quaddiv.toml names the row or check that must fail under it. A patch of
layout/quaddiv.py is followed by `make layout`. The planted faults are listed below.

| patch | slip | caught by |
|---|---|---|
| align_edge_inverted.patch | ALIGN stops on a falling edge of the sampled div | logic.failures (row logic_bench) |
| quaddiv_short_load.patch | the latch cell's o_p load drawn at the first cell's 3.6 um (500 ohm against 640 ohm), in both latches | quad.quad_err_deg (row quad_error_corners) |
| quaddiv_missing_via.patch | the via from the slave latch's o_n load to the qn bus line left out | LVS of signoff/quaddiv.toml |
| pulsegen_wide_pulse.patch | the width replica XN4 drawn at 0.8 um for 8 um, a slipped decimal | inject.w0_turn_on_width_ps (row inject_width_tt) |
| dtc_retime_reset_lost.patch | the DTC's falling-edge register loses its reset | logic.reset_unknowns (row logic_reset) |
| injpair_narrow_switch.patch | both injection switches drawn 1.4 um wide in place of 14 um | inject.w0_ftl_beta (row inject_beta_tt) |
