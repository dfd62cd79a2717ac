| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong decisions at +5 and -5 mV | at most 0 | 0 | count | ss_hot | 0 | 0 | met on the schematic |
