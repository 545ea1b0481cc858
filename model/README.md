# model

The sampled z-domain model of the loop, one step per reference cycle, and the plant that the logic's cocotb bench
closes its loops around. Its parameters are fitted at each corner from block runs by benches/model_runs.py and are
kept as JSON (model/params.py).

| file | contents |
|---|---|
| params.py | Parameters, with load and save |
| laws.py | tuning law, DAC transfer, phase response of the injection, DTC delay |
| fit.py | least-squares fits of those laws to block runs |
| loop.py | the phase equation, the step response, and TRACK as ilcm_ctrl runs it |
| plant.py | the analog blocks seen from the logic, one reference period a call |

tests/cases/plant_tt.json holds a first parameter set at tt, assembled from figures measured before the model bench
existed, and says so in its note. `make plants` replaces it with sets fitted at tt, slow and fast.
