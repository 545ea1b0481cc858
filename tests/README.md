# tests

The tests of the bench measurements, the model and the logic's checkers run under pytest (`make pytest`). Own test
inputs go in tests/cases/, files taken from elsewhere in tests/fixtures/, and deliberate-bug patches in tests/faults/.

Each patch in tests/faults/ is applied by signoff to a copy of the project, and the [[fault]] entry of
signoff/ilcm.toml names the row that must fail under it. The planted faults are listed below.

| patch | slip | caught by |
|---|---|---|
| align_edge_inverted.patch | ALIGN stops on a falling edge of the sampled div | logic.failures (row logic_bench) |
| quaddiv_qp_load.patch | one quaddiv output loaded with an extra capacitor | quad.quad_err_deg (row quad_error_corners) |
| pulsegen_wide_pulse.patch | pulsegen's width resistor drawn ten times too long | spur.spur_dbc (row ref_spur) |
