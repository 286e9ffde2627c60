# Flow bench: the constraints fault stopped the bench instead of failing its row (fixed)

- Seen: the `.ci/run` on commit edceaed ended in SIGNOFF FAIL on one item: the planted fault
  sdc_dec_without_input_delay (dec's input delay dropped from flow/dll_ctrl.sdc) made the flow
  bench's check of the constraints before the flow fail (an input without its delay), so the
  bench printed no figure; the sign-off counts that as an error of row logic_hold_slack, not as
  the row going from pass to fail.
- Cause: the benches timed the logic against flow/dll_ctrl.sdc alone, so the rule that steers
  the flow's hold repair was also the only statement of dec's real arrival. With the rule gone
  there was nothing to time dec against.
- Fix: dec's arrival, the retimer's measured clock to Q referred to the clock port, stands in
  its own file, flow/retimer_dec.sdc, which the flow bench's timing of the routed block and the
  synthesised-logic checks read after dll_ctrl.sdc. The flow still repairs by dll_ctrl.sdc's
  rule. With the rule dropped (bench flow on a copy with the patch, development run) the flow
  left dec unpadded and the routed block read dec_hold_slack -0.192 ns at slow and -0.024 ns at
  fast: row logic_hold_slack fails with a value. A test (tests/test_flow.py) also holds the rule
  no looser than the arrival.
