| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transfer error, 10 uA, 100 us hold, extracted core | at most 2 | 0.43897 | % | ss iin=1e-05 thold=0.0001 | 0.091094 | 0.43897 | met |
