| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| skew between the two edge paths | at most 30 | 23.5 | ps | ss sample 1 | 5.25 | 23.5 | met |
