# A design document's budgets, for tests/test_rows.py

Each bench prints its own CPU seconds; the budgets, CPU-minutes a corner, with the whole `.ci/run`
at most 30 CPU-minutes and 75 minutes wall on 8 cores (faults after the benches), 20 CPU-minutes
the goal:

| bench | what | budget |
|---|---|---|
| line | the line | 3 |
| detector | samples | 1 (ss 2) |
| logic, flow | the logic | 15 in all |
| faults | each fault | about 25 in all |

Text after the table.
