Written by tools/soak_report.py from the runs of `make soak TABLES_FROM=build/modelB` on the model. The records
tt.csv, ss_cold.csv, ff_hot.csv are written by bench/soak.sv in the same command.

| table | runs | failed | error mean (%) | error max (%) | done max (us) | codes | codes below -30 C | codes above 75 C | temperature (C) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 0 | 2.50 | 4.94 | 2.280 | 11 to 14 | 13 to 14 | 11 to 12 | -40 to 85 |
| ss_cold | 1000 | 0 | 2.28 | 4.56 | 2.280 | 17 to 22 | 20 to 22 | 17 to 18 | -40 to 85 |
| ff_hot | 1000 | 0 | 2.61 | 5.17 | 2.280 | 5 to 8 | 7 to 8 | 5 to 6 | -40 to 85 |

No run failed: every calibrated error is at most 8% and every done at most 2.5 us.
