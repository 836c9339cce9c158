# model fault: signoff's fault check timed out in its clean run

`make model_fault` runs `signoff run benches/model/gyra_model.toml --only faults`. With --only, signoff
has no spec results of its own to compare with, so it first reruns the whole specification on a clean
copy: every levels, INL, settle, PSRR and power run and the 32 model runs. On six cores, beside a CI run
on the other two, that took more than the 60 minutes that patience 1 allows (165 CPU-minutes had gone
into it), and all three faults were reported as errors. The patched runs themselves had finished. The model's fault
(the SN pull-up at L = 1.5 um) failed sfdr in all 32 runs, 21.98 to 36.97 dBc, while `make model_rows`
of the clean design had met it at 50.90 dBc or more. benches/model/gyra_model.toml now holds only the
leaves, the model bench and its fault, so the clean rerun is the model's 32 runs, and it sets
patience = 3. `make model_fault` then passed in 13.9 minutes on eight cores (98 CPU-minutes): the
patched copy failed sfdr in all 32 runs and the clean one met it.
