| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| divider periods that are not one-hot, drawn core extracted | at most 0 | 0 |  | tt | 0 | 0 | met |
