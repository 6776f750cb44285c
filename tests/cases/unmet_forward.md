# A forward-bias row (a test case: its target is the spec's forward limit)

| key | target | measured | why |
|---|---|---|---|
| `c: forward M1 DB` | <= 0.3 V | 0.5 V | test |
