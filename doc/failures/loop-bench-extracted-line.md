# Loop bench on the extracted fine line: the table's last edge lost at ss, the settling run's rx check at ff

**Seen.** The first `.ci/run` with the extracted fine line (clean clone of commit d8b2161) ended
SIGNOFF FAIL: bench loop gave no figure at ss and ff (rows lock, static_skew and
model_agreement), every other bench ran to its end.
- ss: "table800_1v71.dat: leaf3 has 16 rising edges, the run launched 17". The table run's last
  edge (coarse 63, fine 63) left the fine line as a pulse of about 0.23 ns (fine_out high from
  31.15 to 31.38 ns), which the spine did not pass to the far leaf.
- ff: "the behavioural line's rx error reaches 0.202 ps (limit 0.200)": in the settling run
  rx_out's edges lay 0.108 ps after R0 from the short calibration run from the first edge on
  (0.202 at the most after a 0.09 ps step of the time grid's phase mid-run).

**Cause.**
- ss: each edge of a line run carries its own bank gates, and its falling half those of the edge
  after it. The last edge has none after it, so every bank switched off behind its rising half:
  its falling half ran about 330 ps faster through the fine line than its rising half at fine 63.
  On the extracted line (span 345 ps at ss against 287 on the schematic, slower nodes) the high
  phase left at fine_out fell to 0.23 ns (rerun of the failing deck with the fine line's nodes
  saved).
- ff: the calibration run ran from first guesses of R0 and OUT, so the line's output edges fell
  elsewhere than in the settling run, and the time steps around them moved rx_out's simulated
  crossing: rerunning the calibration by hand from its own first figures read R0 1188.7742 ps,
  the settling run's rx_out edges to 0.001 ps, against 1188.6656 from the guesses.

**Fix.**
- The last token of a line run holds once set (benches/linebench.py, fine_token_lines), so the
  last edge's falling half keeps its own code; no rising edge that a run measures changes.
- The calibration runs twice (benches/settle.py, calibrate): from the guesses, then from the
  first run's R0 and OUT. The rx check keeps its 0.2 ps.
