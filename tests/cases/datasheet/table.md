| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read static noise margin | at least 60 | 105.68 | mV | fs temp=125 vdd=1.08 | 105.68 | 257.86 | met |
