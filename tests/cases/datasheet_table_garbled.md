| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT after power-up, mid code | at least 2.45 | 2.47 | V | slow | 2.47 | 2.53 |
