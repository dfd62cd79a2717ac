| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from enable until the reference current stays within 1% of final | at most 20 | 0.67633 | us | ss_hot | 0.67633 | 0.67633 | met on the schematic |
| time from enable until every front-end voltage stays within 1 mV of final | at most 20 | 3.6463 | us | ss_h
