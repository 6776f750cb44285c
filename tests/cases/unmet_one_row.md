| key | a |
|---|---|
| `c: stress M1 DB` | x |
