# flow

The OpenROAD flow configuration of ilcm_ctrl and its script belong here. The flow is not built yet and stands in signoff/pending (bench_flow).
