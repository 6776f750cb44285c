# Planted unmet list: the rows the planted table calls for when nothing of
# the cell's is built (frast_cellx's folder and views missing).

| key | target | measured | what |
|---|---|---|---|
| `build: frast_cellx` | built | not built | cell: a cell |
| `build: three views` | built | not built | view: three Liberty files |
| `build: fault: none such` | built | not built | fault: a damage not declared |
| `build: acceptance: none such` | built | not built | acceptance: a figure not committed |
