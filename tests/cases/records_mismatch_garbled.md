# Mismatch and drift records

## Mismatch at codes 2 and 61

The run was `signoff sim records/runrc_records.toml mismatch --corner ss_cold,ff_hot -j 4 --out build/records/mismatch/run`, from commit 0a1b2c3 on a clean tree (2026-01-01 00:00 UTC),
and took 10 s of wall time on 4 cores.

| Corner | Samples | Failed | Code 2 mean | Code 2 sigma/mean | Code 61 mean | Code 61 sigma/mean | Worst cover | Worst sample |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 40 | 0 | 118.00 kHz | 2.500 % | 51.00 kHz | 1.500 % | 6.00 kHz | 3 |
| ff_hot | 40 | 1 | 200.00 kHz | n/a | 83.00 kHz | 1.250 % (own, 39 samples) | 15.00 kHz | 7 |

## Drift with the code frozen

| Corner | Samples | Failed | Code 2 mean | Code 2 sigma/mean | Code 61 mean | Code 61 sigma/mean | Worst cover | Worst sample |
|---|---|---|---|---|---|---|---|---|
| tt | 40 | 0 | 1.00 kHz | 9.999 % | 1.00 kHz | 9.999 % | 1.00 kHz | 1 |
