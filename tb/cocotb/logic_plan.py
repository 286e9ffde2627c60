"""The logic bench's case list and its known misses (read by logic_cases.py and model/run.py).

A known miss is a case that fails on the logic as it stands, with the reason. It stays in the
bench, is printed as FAIL and counts in `failures`; the runner says when one passes, so that it
comes off this list.
"""

CASES = [
    "lock_reset_600",
    "lock_reset_800",
    "trim_fail_short_fine",
    "cal_every_phase",
    "supply_ramp_ss",
    "slew_k1",
    "slew_k4",
    "override_walks",
    "lol_restart",
    "freeze",
]

_FCAL = ("dll_cal finds each crossing to a whole fine step, so |F_cal - F| < 1; +-0.5 "
         "(architecture, section 4, design review S3) needs each crossing to half a step, which "
         "the fine line's codes do not give (dll_cal's header: a half-unit calibration bank)")
KNOWN_MISSES = {
    "lock_reset_600": "F_cal 17 against the table's 17.8 at coarse 4 and 5: " + _FCAL,
    "cal_every_phase": "at 750 MHz F_cal 23 against the table's 22.47 at coarse 19 and 20, at "
                       "every phase: " + _FCAL,
}
