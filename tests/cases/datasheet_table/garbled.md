| Row | Limit | Worst |
|---|---|---|
| Gain | 1 | 2 |
