"""Kinds of code update of the deskew logic, as the logic bench checks them on every update
(design document, Code changes; dll_carry; design review D4, P2). Pure functions of the select
word, fine code and calibration banks (fsub) before and after one update. The select is one-hot at
every update (code_reg makes and breaks a select inside one window where both taps are high, so a
coarse move is one update):
  none     nothing changes
  coarse   the selected tap moves by one, fine unchanged
  fine     select unchanged, fine moves by at most F_MAX codes
  carry    tap + 1 with the fine code down, net +1 or +2 fine steps with the logic's F_cal
  borrow   tap - 1 with the fine code up, net -1 or -2 fine steps
  sub      the calibration banks change, select and fine code unchanged
Anything else is illegal: a select that is not one-hot, a tap jump, a larger fine move, or a mixed
update (a coarse move with a fine move that is not a carry or borrow, a change of the calibration
banks with anything else).
"""

F_MAX = 8            # largest fine move in one update (design document, Code changes)


def low_tap(m):
    """Lowest selected tap of a select word (the selected tap of a one-hot word); -1 for none."""
    return (m & -m).bit_length() - 1


def one_hot(m):
    """Exactly one tap selected."""
    return m != 0 and m == (m & -m)


def update_kind(before, after, fcals):
    """Kind of one update from (csel, fine, banks) before to after: (legal, name); banks (the
    calibration banks, fsub) may be left out and count as 0. fcals: the F_cal values that may
    stand (the polled one and the one before it)."""
    (m0, f0, s0), (m1, f1, s1) = (tuple(before) + (0,))[:3], (tuple(after) + (0,))[:3]
    for m in (m0, m1):
        if not one_hot(m):
            return False, f"select {m:#018x} not one-hot"
    if s0 != s1:
        if m0 == m1 and f0 == f1:
            return True, "sub"
        return False, f"mixed: calibration banks {s0} -> {s1} with a code change"
    c0, c1 = low_tap(m0), low_tap(m1)
    dc, df = c1 - c0, f1 - f0
    if dc == 0:
        if df == 0:
            return True, "none"
        if abs(df) <= F_MAX:
            return True, "fine"
        return False, f"fine move of {df:+d} codes (more than {F_MAX})"
    if abs(dc) > 1:
        return False, f"coarse jump {c0} -> {c1}"
    if df == 0:
        return True, "coarse"
    nets = [dc * fc + df for fc in fcals if fc is not None]
    if dc * df < 0 and any(1 <= n * dc <= 2 for n in nets):
        return True, "carry" if dc > 0 else "borrow"
    return False, (f"mixed: coarse {c0} -> {c1} with fine {f0} -> {f1} "
                   f"(net {', '.join(f'{n:+d}' for n in nets) or '?'} fine steps with F_cal "
                   f"{'/'.join(str(x) for x in fcals if x is not None) or '?'})")
