"""Kinds of code update of the deskew logic, as the logic bench checks them on every update
(architecture, section 3, dll_carry; design review D4, P2). Pure functions of the select word,
fine code and calibration banks (fsub) before and after one update:
  none     nothing changes
  select   the selects change but not the tap the rising edge follows, fine unchanged (half of a
           coarse move: make or break of the two-hot state)
  coarse   the rising edge's tap moves by one, fine unchanged
  fine     selects unchanged, fine moves by at most F_MAX codes
  carry    tap + 1 with the fine code down, net +1 or +2 fine steps with the logic's F_cal
  borrow   tap - 1 with the fine code up, net -1 or -2 fine steps
  sub      the calibration banks change, selects and fine code unchanged
Anything else is illegal: a select that is neither one-hot nor adjacent two-hot, a tap jump, a
larger fine move, or a mixed update (a change of the calibration banks with anything else).
"""

F_MAX = 8            # largest fine move in one update (architecture, section 3)


def low_tap(m):
    """Lowest selected tap of a select word: the tap the rising edge follows."""
    return (m & -m).bit_length() - 1


def legal_select(m):
    """One-hot, or two adjacent taps."""
    if m == 0:
        return False
    lo = m & -m
    return m == lo or m == (lo | (lo << 1))


def update_kind(before, after, fcals):
    """Kind of one update from (csel, fine, banks) before to after: (legal, name); banks (the
    calibration banks, fsub) may be left out and count as 0. fcals: the F_cal values that may
    stand (the polled one and the one before it)."""
    (m0, f0, s0), (m1, f1, s1) = (tuple(before) + (0,))[:3], (tuple(after) + (0,))[:3]
    for m in (m0, m1):
        if not legal_select(m):
            return False, f"select {m:#018x} neither one-hot nor adjacent two-hot"
    if s0 != s1:
        if m0 == m1 and f0 == f1:
            return True, "sub"
        return False, f"mixed: calibration banks {s0} -> {s1} with a code change"
    c0, c1 = low_tap(m0), low_tap(m1)
    dc, df = c1 - c0, f1 - f0
    if m0 == m1:
        if df == 0:
            return True, "none"
        if abs(df) <= F_MAX:
            return True, "fine"
        return False, f"fine move of {df:+d} codes (more than {F_MAX})"
    if abs(dc) > 1:
        return False, f"coarse jump {c0} -> {c1}"
    if dc == 0:
        if df == 0:
            return True, "select"
        return False, f"mixed: select change at tap {c0} with a fine move of {df:+d}"
    if df == 0:
        return True, "coarse"
    nets = [dc * fc + df for fc in fcals if fc is not None]
    if dc * df < 0 and any(1 <= n * dc <= 2 for n in nets):
        return True, "carry" if dc > 0 else "borrow"
    return False, (f"mixed: coarse {c0} -> {c1} with fine {f0} -> {f1} "
                   f"(net {', '.join(f'{n:+d}' for n in nets) or '?'} fine steps with F_cal "
                   f"{'/'.join(str(x) for x in fcals if x is not None) or '?'})")
