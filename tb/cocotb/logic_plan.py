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
    "cal_every_phase_resized",
    "supply_ramp_ss",
    "slew_k1",
    "slew_k4",
    "carry_borrow",
    "override_walks",
    "lol_restart",
    "freeze",
    "freeze_en_low",
]

KNOWN_MISSES = {
    "cal_every_phase": "at 750 MHz F_cal 23 against the table's 22.47 at coarse 19 and 20, at "
                       "every phase: within dll_cal's bound of 3/4, not within +-0.5. The "
                       "crossings are found to a quarter of the calibration banks' weights, and "
                       "the tt table's fine steps there differ (59 -> 60: 3.31 ps, 36 -> 37: "
                       "2.19 ps, against a half bank of 1.38 ps), so D / 4 = 22.75 rounds to 23. "
                       "That table is the line before its resize (design review D7, E2); on the "
                       "resized line's table the same checks pass (cal_every_phase_resized)",
}
