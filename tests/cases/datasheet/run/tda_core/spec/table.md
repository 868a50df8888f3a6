| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at the largest load code, inputs within +-2 ps, on the extracted core | at least 36 | 38.1 |  | fast | 38.1 | 52.3 | met |
