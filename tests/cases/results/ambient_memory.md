| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Track settling to 0.5 %, 1 uA | at most 20 | 8.0002 | us | ss | 8.0002 | 8.0002 | met |
| Sequencer self-checking bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Static supply current, zero input | at most 100 | 88.168 | nA | tt | 88.168 | 88.168 | met (stretch) |
