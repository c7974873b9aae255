| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pseudo-differential pair, 2 and 9 uA ambient, 1 and 0.5 uA pulses, worst output pulse error, drawn macro | at most 100 | 30.5 | nA | ss | 9.1 | 30.5 | met |
