| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from enable until the reference current stays within 1% of final | at most 20 | 0.67633 | us | ss_hot | 0.67633 | 0.67633 | met on the schematic |
