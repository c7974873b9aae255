| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel, 5 uA ambient and 1 uA pulse, output pulse error, drawn macro | at most 100 | 21.83 | nA | ss | 3.35 | 21.83 | met |
