# Loop: the settling run is longer than planned (dither period 2 (2 L + 1) updates)

- Seen: the loop's settling run (benches/settle.py, development runs at tt, ss and ff on the
  tree of commit eebdbde, schematic, behavioural line): two dither periods after lock take 160
  reference cycles at L = 2, and the runs 230 to 300 cycles, 390 to 465 CPU s, against
  the first estimate's "about 190 cycles" and the settling run's budget of 4 CPU-minutes.
- Cause: the estimate took a dither period at K = 1 as 6 to 8 updates. A bang-bang loop with L updates
  of latency runs 2 L + 1 updates each way (the code goes on L updates past the crossing, then
  needs L + 1 to come back over it), so a period is 2 (2 L + 1) updates: 10 at L = 2, 14 at L = 3
  (the logic bench's tracking case shows the same runs of 2 L + 1 same-sign decisions).
- Effect: the settling run costs about twice its budget; the loop bench is over its 32
  CPU-minutes (signoff/pending, bench_cpu_budget).
- Fix to make: none in the run (two whole periods are what the lock figures ask for:
  design document, Benches and the loop in two runs); the estimate needs the measured period.
  Cheaper: the behavioural line's run has few MOSFETs (rx, spine, feeders, pd, divider,
  retimer); most of its cost is the spine (280 MOSFETs).
