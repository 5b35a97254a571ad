Written by tools/soak_report.py from the runs of `make soak TABLES_FROM=build/signoff/porvex` on the model. The records
tt.csv, ss_cold.csv, ff_hot.csv are written by bench/soak.sv in the same command.

| table | runs | failed | error mean (%) | error max (%) | done max (us) | codes | codes below -30 C | codes above 75 C | temperature (C) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 0 | 2.44 | 4.87 | 2.280 | 11 to 15 | 13 to 15 | 11 to 12 | -40 to 85 |
| ss_cold | 1000 | 0 | 2.27 | 4.52 | 2.280 | 17 to 23 | 22 to 23 | 17 to 18 | -40 to 85 |
| ff_hot | 1000 | 0 | 2.67 | 5.20 | 2.280 | 5 to 8 | 7 to 8 | 5 to 6 | -40 to 85 |

No run failed: every calibrated error is at most 8% and every done at most 2.5 us.
