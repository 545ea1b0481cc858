# model

The sampled z-domain model of the loop and its fitting to the block benches belong here. It is not built yet and stands in signoff/pending (bench_model).
