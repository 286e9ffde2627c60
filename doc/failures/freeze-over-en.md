# Logic: FREEZE with EN clear dropped the state (fixed)

- Seen: design review E6, then the logic bench's case freeze_en_low and the Icarus bench's freeze
  section on the unfixed RTL: locked in track, CTRL written to FREEZE with EN = 0 read STATE idle;
  EN | FREEZE then read STATE search with LOCK 1; clearing FREEZE walked the fine code toward 32
  and calibrated again instead of tracking on (the Icarus bench: 6 failed checks; the cocotb
  case: no zero crossing within 600 updates after FREEZE cleared).
- Cause: dll_seq tested `!en` before `freeze` both in its present state and at each slot,
  against the documented priority OVR > FREEZE > EN (dll_regs). A second path: dll_ctrl cleared
  the calibration banks at the first update with no coarse move in progress even while frozen.
- Fix: dll_seq shows and keeps its stored state while FREEZE is set (OVR clear) whatever EN is;
  clearing FREEZE with EN set goes on from the held state, with EN clear goes idle; dll_ctrl holds
  the banks' clear while frozen. The logic bench's case freeze_en_low and the Icarus bench's
  freeze checks (228 pass) cover it.
