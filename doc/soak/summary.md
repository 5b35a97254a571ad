Written by tools/soak_report.py from the runs of `make soak TABLES_FROM=build/signoff/porvex` on the model. The records
tt.csv, ss_cold.csv, ff_hot.csv are written by bench/soak.sv in the same command.

| table | runs | failed | error mean (%) | error max (%) | done max (us) | codes | temperature (C) |
|---|---|---|---|---|---|---|---|
| tt | 1000 | 0 | 2.45 | 4.31 | 2.280 | 12 to 13 | -40 to 85 |
| ss_cold | 1000 | 0 | 2.23 | 4.54 | 2.280 | 20 to 22 | -40 to 85 |
| ff_hot | 1000 | 0 | 2.69 | 5.27 | 2.280 | 4 to 6 | -40 to 85 |

No run failed: every calibrated error is at most 8% and every done at most 2.5 us.
