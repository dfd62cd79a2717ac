| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| analog supply current with the sensor disabled | at most 300 | 412.5 | nA | ss_hot | 412.5 | 412.5 | missed on the schematic |
