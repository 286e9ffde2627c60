"""The loop's transistor run (run 2 of the loop's two; design review E4, F1, F2).

The whole core on transistors (dll_core: every analog block, code_reg and the code-line buffers)
with the logic's RTL in Icarus under ngspice's d_cosim (tb/dll_cosim.sv), 800 MHz through 50 ohm
with 60 ps edges. The coarse code stays at the preset's in this run (a fine move only; the loop
bench fails if a code jumps as a carry would), so at ss and ff the core's idle part is tied off
(benches/tieoff.py: code_reg's 31 other pair captures and their select cells, the tap tree's
nodes that only the idle leaves feed, the idle select lines' buffers; every leaf gate stays on
its tap): 1,976 MOSFETs in place of 4,150. At tt, where row power stands, the run is whole. The
tie-off's check, the same run both ways at tt, is `make trun-check` (datasheet).
The logic comes out of reset at the preset (its reset codes C0/F0 are the preset, CTRL's reset value starts fine tracking at K = 1 from them: tb/dll_cosim.sv), and code_reg
takes the same code under the logic's reset (design review D9, E5: code_reg's header), so the line
carries the preset from the first reference edge, and the logic's first slot (the third clk_log
edge after the reset's release, its two-flop synchroniser) already decides on the preset's skew.

The logic's timing (design review G1). d_cosim samples clk_log at its raw edge (div8's output),
and its outputs reach the code-line buffers the logic's own delay later: the routed logic's clock
tree (its clock gates included) and clock-to-output delay at the corner, as the flow bench's
OpenSTA finds it (benches/logic_timing.py, LOGIC_DELAY, upd's path: the latest output, launched half a logic cycle
after the codes). Every output gets that one delay (d_cosim has one); the codes, which change half
a logic cycle before upd, only arrive later than they would.

Start: the transient starts from zero (uic). rst_n is high for the first RESET_BLIP, so that Icarus
sees an input event at once (d_cosim holds the logic's outputs at 0 until the first one) and the
logic's asynchronous reset puts its reset code on the code lines the logic's delay plus about
0.2 ns later; code_reg follows them while rst_n is low. The reference clock starts at
CLOCK_START (its first rising edge a quarter period later) and reaches a core held in reset:
rst_n is released RESET_PERIODS periods later, before the divider's first clk_log edge (4 to 5.5
periods after the clock's start), so the logic's timeline from the release is the one it would
have with the clock starting there.
Under the reset code_reg writes each fine node's cells and refreshes the fine line's plates in
every period (code_reg's header): the banks that a start from zero leaves off with their plates
where a bank opened while its node was high sits (the failure note "Fine line: an off bank's
bottom plate keeps the charge it had when its switch opened") reach the level that the line's
tables measure before the release. The line settles from zero within its first few periods,
long before the first slot (the third clk_log edge after the release).
From the first far-leaf edge that a reference edge launched, the run counts far-leaf phases (high
and low) shorter than 0.40 T (design review D9: a row of the project's own, 0).

The run lasts until a code that a decision of this run chose has reached the far leaf and the
decisions have shown both signs: from the preset two fine steps short, the first decision 0 comes
at slot m + L, m (at most MAX_FLIP_ERA) the first code written at or past the detector's flip
(eras counted from the preset's, 0), so the run covers the first slot, m + L updates, and the way
of the code that decision writes to the far leaf (run_cycles); the measurement fails if the run
does not hold what it needs.

What the run prints (analyse):
  slots          per logic slot k (k = 0 the first slot): the decision d_k taken there, the fine
                 code f_k written there, and the sign of the correction f_k - f_(k-1)
  eras           the far-leaf skew while each code stood at the leaf: era -1 the preset, era k the
                 code written at slot k (median over its edges, the first edge after each change
                 left out)
  latency L      the L for which every decision d_k is the detector's answer on era k - L - 1
                 (d = 1 where the skew plus delta lies below the turn of the detector's state,
                 -hyst/2 after a 0 and +hyst/2 after a 1: benches/delta.py), eras within FLIP_BAND
                 of either turn not counted; a decision that answers a far-leaf edge
                 disturbed by a code change (design review E1) fits as disturbed, and is printed
  odd edges      far-leaf edges at a code change more than a fine step outside the settled skews
                 on both sides of it
  N              the far-leaf edge's count: the leaf's k-th rising edge follows the reference's
                 k-th by N*T + skew
  skew_ps        static skew where the decision flips: the mean of the skews of the two adjacent
                 codes, the last one answered 1 and the first one answered 0; none without
                 both decisions
  power          the core's supply current over the run (whole periods after START_SKIP), times
                 the supply
"""
import os

import numpy as np

import measure
import spicerun

RISE = 60e-12            # source edge, as the line benches
RESET_BLIP = 10e-12      # rst_n high at the start: the logic's first input event
CLOCK_START = 4.0e-9     # the reference clock's start: the logic's reset code stands on
                         # code_reg's inputs the logic's delay after the start (3.17 ns at ss:
                         # benches/logic_timing.py) plus about 0.2 ns, and code_reg's reset
                         # devices write it before the first edge reaches the taps. At 1.0 ns the
                         # first edge at ss passed the selected tap before its select stood and
                         # the far leaf lost it (loop bench at ss, development run: N counted 3
                         # against the table's 2). deck() fails on a delay that leaves less than
                         # CODE_SETUP before the start
CODE_SETUP = 0.4e-9      # the reset code's time on code_reg's inputs before the clock's start
RESET_PERIODS = 3.5      # reference periods from the clock's start to rst_n's rise: the
                         # plates are refreshed on the edges that reach the fine line under the
                         # reset (a 0.5 um refresh device takes 60-75 % of a start-up offset a
                         # pulse: fine line's header); with 2.5 periods (two pulses) the first
                         # update's refresh still moved the preset's skew by 0.17 ps at tt. The
                         # first clk_log edge comes 4.1 / 5.2 / 5.4 periods after the clock's
                         # start at ff / tt / ss (development runs), after the release
DAC_EDGE = 50e-12         # the dac_bridge's edge onto the code-line buffers (a kit flop's or
                         # gate's output edge into a buf_2 input)
SHORT_PHASE = 0.40       # a far-leaf phase shorter than this share of T counts as short
START_SKIP = 8           # periods left out of the power average (the line settling from zero)
FIRST_SLOT = 22         # reference cycles from the clock's start to the logic's first slot: the
                        # first clk_log edge after the divider starts from zero (about 5 cycles at
                        # tt in the development run on the tree of commit 481b264), then two clk_log
                        # cycles of the reset synchroniser
MAX_FLIP_ERA = 3        # the first code at or past the detector's flip is at most the preset + 3
                        # (the preset is two steps short of the table's lock code, rounded)
FLIP_BAND = 0.3e-12      # eras this close to the detector's flip point may be answered either way


def release_time(period):
    """rst_n's rise: RESET_PERIODS reference periods after the clock's start."""
    return CLOCK_START + RESET_PERIODS * period


def run_cycles(n, lat):
    """Reference cycles the run needs at latency `lat`: the first slot, then the first decision 0,
    at slot MAX_FLIP_ERA + lat at the latest, half an update for the code it writes to stand on
    code_reg's inputs, and that code's way to the far leaf (a period for code_reg, N periods
    through the line, one edge of it)."""
    return int(FIRST_SLOT + (MAX_FLIP_ERA + lat) * 8 + 4 + 2 + n)


def cosim_delay(logic_delay):
    """d_cosim's output delay (s) that puts the logic's outputs at their 50 % crossing
    `logic_delay` after the clk_log edge that d_cosim sees: the dac_bridge's ramp (DAC_EDGE) adds
    half of itself. Fails on a delay that leaves d_cosim less than a picosecond."""
    d = logic_delay - DAC_EDGE / 2
    if not d >= 1e-12:
        raise ValueError(f"a logic delay of {logic_delay * 1e12:.1f} ps is shorter than half the "
                         f"dac_bridge's {DAC_EDGE * 1e12:.0f} ps edge")
    return d


def deck(vvp, vdd, period, cycles, c, f0, logic_delay, vcd=False, idle_file=None):
    """The transistor run's deck text: dll_core with the RTL (vvp: dll_cosim built with C0 = c,
    F0 = f0, KSEL = 0), from reset at (c, f0), `cycles` reference periods; the logic's outputs
    reach the code-line buffers `logic_delay` (s) after the clk_log edge, its clock tree and
    clock-to-output delay at the corner (benches/logic_timing.py). vcd: the logic writes
    dll_logic.vcd in the run folder (its activity, for its power: dll_cosim's +vcd). idle_file:
    the core as dll_core_idle from that file (benches/tieoff.py: coarse code c's pair alone can
    select), else dll_core whole."""
    if cosim_delay(logic_delay) + CODE_SETUP > CLOCK_START:
        raise ValueError(f"a logic delay of {logic_delay * 1e12:.0f} ps leaves the reset code less "
                         f"than {CODE_SETUP * 1e12:.0f} ps on code_reg's inputs before the clock's "
                         f"start at {CLOCK_START * 1e9:.1f} ns")
    csel_in = [f"csel{i}_in" for i in range(64)]
    dig = " ".join(["dupd", "dfh", "dfq"] + [f"df{i}" for i in range(5, -1, -1)] +
                   [f"dc{i}" for i in range(63, -1, -1)])
    ana = " ".join(["upd_in", "fch_in", "fcq_in"] + [f"fc{i}_in" for i in range(5, -1, -1)] +
                   [f"csel{i}_in" for i in range(63, -1, -1)])
    t_end = CLOCK_START + (cycles + 0.5) * period
    t_rel = release_time(period)
    step = period / 200
    sim_args = f'"{vvp}"' + (' "+vcd"' if vcd else "")
    lines = [spicerun.preamble("deskew loop, transistor run: the core with the RTL in d_cosim",
                               ["spice/dll_core.spice"])]
    if idle_file:
        lines.append(f".include {idle_file}")
    lines.append(".option method=trap klu bypass=1")
    lines.append("Vdd vpwr 0 {vdd}\nVss vss 0 0")
    # the reference from the clock's start: first rising edge T/4 after it, 50 ohm, 60 ps edges
    lines.append(f"Vclk src 0 PULSE(0 {{vdd}} {CLOCK_START + period / 4:.6e} {RISE:.3e} {RISE:.3e} "
                 f"{period / 2 - RISE:.6e} {period:.6e})")
    lines.append("Rsrc src pad 50")
    lines.append(f"Vrst rstn 0 PWL(0 {{vdd}} {RESET_BLIP:.3e} {{vdd}} {2 * RESET_BLIP:.3e} 0 "
                 f"{t_rel:.6e} 0 {t_rel + 50e-12:.6e} {{vdd}})")
    # bridges at vdd/2 with no unknown band (tb/dll_cosim.sv's header)
    lines.append("aadc [clk_log rstn dec] [dclk drst ddec] adcb")
    lines.append(f".model adcb adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
                 "rise_delay=1e-12 fall_delay=1e-12)")
    lines.append(f"alogic [dclk drst ddec] [{dig}] rtl")
    lines.append(f".model rtl d_cosim simulation=\"ivlng\" sim_args=[{sim_args}] "
                 f"delay={cosim_delay(logic_delay):.4e}")
    lines.append(f"adac [{dig}] [{ana}] dacb")
    lines.append(f".model dacb dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
                 f"t_rise={DAC_EDGE:.3e} t_fall={DAC_EDGE:.3e})")
    lines.append(f"Xcore pad {' '.join(csel_in)} " + " ".join(f"fc{i}_in" for i in range(6)) +
                 " fch_in fcq_in upd_in rstn dec clk_log rx_out leaf0 leaf1 leaf2 leaf3 vpwr vss " +
                 ("dll_core_idle" if idle_file else "dll_core"))
    lines.append(".control\nset num_threads=1\noption noinit")
    fc = " ".join(f"v(fc{i}_in)" for i in range(6))
    probes = f"v(rx_out) v(leaf3) v(upd_in) {fc} v(dec) v(clk_log) i(vdd)"
    lines.append(f"save {probes.replace('i(vdd)', 'vdd#branch')}")
    lines.append(f"tran {step:.4e} {t_end:.6e} 0 {step:.4e} uic")
    lines.append(f"wrdata trun.dat {probes}")
    lines.append("rusage all")
    lines.append("echo trun_done = 1\n.endc\n.end\n")
    return "\n".join(lines), t_end


PROBES = ["rx", "leaf", "upd"] + [f"fc{i}" for i in range(6)] + ["dec", "clk_log", "ivdd"]


def read(path, vdd):
    """The run's signals: edges and the per-slot record (slot_record)."""
    d = measure.read_wrdata(path, PROBES)
    t = d["time"]
    codes = sum(((d[f"fc{i}"] > vdd / 2).astype(int) << i) for i in range(6))
    return {
        "t": t,
        "rx": measure.crossings(t, d["rx"], vdd / 2),
        "leaf": measure.crossings(t, d["leaf"], vdd / 2),
        "leaf_fall": measure.crossings(t, d["leaf"], vdd / 2, "fall"),
        "clk": measure.crossings(t, d["clk_log"], vdd / 2),
        "upd": measure.crossings(t, d["upd"], vdd / 2),
        "dec": d["dec"] > vdd / 2,
        "codes": codes,
        "ivdd": d["ivdd"],
    }


def slot_record(t, clk_edges, upd_rises, dec, codes, first_slot):
    """Per slot k >= 0 (clk_log rising edges from index `first_slot` on): (time, decision taken
    there, fine code written there). The decision is dec just before the edge (the RTL samples it
    there); the code written is the fine code standing when upd next rises (codes change at the
    slot and hold while upd is high). Slots with no upd rise after them are dropped."""
    out = []
    for tk in clk_edges[first_slot:]:
        i = np.searchsorted(t, tk) - 1
        if i < 0:
            raise measure.MeasureError("slot_record: a slot before the first sample")
        nxt = upd_rises[upd_rises > tk]
        if nxt.size == 0:
            break
        j = min(np.searchsorted(t, nxt[0]), t.size - 1)
        out.append((float(tk), int(bool(dec[i])), int(codes[j])))
    if not out:
        raise measure.MeasureError("slot_record: no slot with its code update")
    return out


def era_skews(leaf_t, skews, arrivals):
    """Median skew of each era: era -1 from the start to arrivals[0], era k from arrivals[k]
    to arrivals[k + 1] (the last to the end), leaving out each era's first edge (the one that may
    carry the change itself). An era with no edge left is NaN. Also returns, per era, every
    edge's skew, the first one included (the detector judges each edge, a disturbed one too)."""
    leaf_t = np.asarray(leaf_t, dtype=float)
    skews = np.asarray(skews, dtype=float)
    bounds = [leaf_t[0] - 1.0] + list(arrivals) + [leaf_t[-1] + 1.0]
    med, every = [], []
    for a, b in zip(bounds[:-1], bounds[1:]):
        sel = np.nonzero((leaf_t >= a) & (leaf_t < b))[0]
        every.append(skews[sel])
        sel = sel[1:] if a > leaf_t[0] - 1.0 else sel
        med.append(float(np.median(skews[sel])) if sel.size else float("nan"))
    return np.array(med), every


def latency(decisions, eras, delta, l_range=(1, 4), band=FLIP_BAND, edges=None, outlier=None,
            hyst=0.0):
    """The loop latency L in updates: the L for which each decision d_k (k = 0 ...) equals the
    detector's answer to eras[k - L] + delta on era k - L - 1 (eras[0] is era -1, the preset):
    measure.detector_answer with the detector's hysteresis `hyst`, the state between its turns
    being d_(k-1), over every k whose era exists and lies outside `band` of either turn. Fails
    unless exactly one L in l_range fits with at least three decisions judged and with both
    answers among them.

    edges, outlier: per era every edge's skew (era_skews) and a distance from the era's median;
    a decision that answers an edge of its era lying farther than `outlier` from the median (a
    far-leaf edge disturbed by a code change) where it does not answer the median fits as
    disturbed. Returns (L, [slots whose decisions fit only as disturbed])."""
    d = np.asarray(decisions, dtype=int)
    e = np.asarray(eras, dtype=float)
    fits = []
    for lat in range(l_range[0], l_range[1] + 1):
        judged, bad, seen, disturbed = 0, 0, set(), []
        for k in range(d.size):
            idx = k - lat          # eras[0] is era -1: era k - L - 1 sits at index k - L
            if idx < 0 or idx >= e.size or not np.isfinite(e[idx]):
                continue
            state = int(d[k - 1]) if k >= 1 else None
            want = measure.detector_answer(e[idx] + delta, hyst, band, state)
            if want is None:
                continue
            judged += 1
            seen.add(want)
            if d[k] == want:
                continue
            odd = [] if edges is None else [y for y in edges[idx] if abs(y - e[idx]) > outlier]
            if any(measure.detector_answer(y + delta, hyst, 0.0, state) == d[k] for y in odd):
                disturbed.append(k)
            else:
                bad += 1
        if judged >= 3 and bad == 0 and seen == {0, 1}:
            fits.append((lat, disturbed))
    if len(fits) != 1:
        raise measure.MeasureError(f"latency: {'no' if not fits else 'more than one'} L in "
                                   f"{l_range[0]}..{l_range[1]} fits the decisions {d.tolist()} "
                                   f"(eras {np.round(e * 1e12, 1).tolist()} ps, delta "
                                   f"{delta * 1e12:.1f} ps)")
    return fits[0]


def flip_skew(decisions, codes, eras, lat):
    """Static skew where the decision flips (design document, Benches and the loop in two runs):
    the first decision 0 after decisions of 1 answers era m = k - L - 1; with the era before it
    answered 1 and its code one below, skew_ps is the mean of the two eras' skews. Returns (skew,
    code below, code above) or None when the run never shows both decisions in that order. codes[k]
    is the fine code written at slot k, codes[-1] the preset (passed as codes with the preset
    first)."""
    d = np.asarray(decisions, dtype=int)
    e = np.asarray(eras, dtype=float)
    f = np.asarray(codes, dtype=int)      # f[0] preset (era -1), f[k + 1] written at slot k
    ones = np.nonzero(d == 1)[0]
    if ones.size == 0:
        return None
    zeros = np.nonzero((d == 0) & (np.arange(d.size) > ones[0]))[0]
    if zeros.size == 0:
        return None
    k = int(zeros[0])
    m = k - lat                           # index of era k - L - 1 in eras/codes
    if m < 1 or m >= e.size:
        raise measure.MeasureError(f"flip_skew: the first 0 (slot {k}) answers an era outside the run")
    if d[k - 1] != 1:
        raise measure.MeasureError("flip_skew: the decision before the first 0 is not 1")
    if f[m] - f[m - 1] != 1:
        raise measure.MeasureError(f"flip_skew: the codes about the flip are {f[m - 1]} and {f[m]}, "
                                   "not adjacent steps up")
    if not (np.isfinite(e[m]) and np.isfinite(e[m - 1])):
        raise measure.MeasureError("flip_skew: an era about the flip has no edge")
    return float((e[m - 1] + e[m]) / 2), int(f[m - 1]), int(f[m])


def count_n(rx, leaf, period):
    """N: the leaf's k-th rising edge follows the reference's k-th by about N*T (pairing by index:
    the line passes every edge from the first). Fails if N is not the same for every pair."""
    m = min(rx.size, leaf.size)
    if m < 4:
        raise measure.MeasureError("count_n: too few edges")
    n = np.round((leaf[:m] - rx[:m]) / period).astype(int)
    if np.ptp(n[2:]) != 0:
        raise measure.MeasureError(f"count_n: the leaf's count against the reference changes "
                                   f"({sorted(set(n.tolist()))}): an edge was lost or added")
    return int(n[-1])


def mean_power(t, i_vdd, vdd, rx, period, skip=START_SKIP):
    """Mean supply power over whole reference periods from rx edge `skip` to the last one (W).
    ngspice's branch current of Vdd is negative when the source delivers power."""
    if rx.size < skip + 2:
        raise measure.MeasureError("mean_power: too few reference periods")
    a, b = rx[skip], rx[-1]
    sel = (t >= a) & (t <= b)
    if np.count_nonzero(sel) < 10:
        raise measure.MeasureError("mean_power: too few samples")
    energy = -np.trapezoid(i_vdd[sel], t[sel]) * vdd
    return float(energy / (t[sel][-1] - t[sel][0]))


def first_slot_index(clk_edges, t_release):
    """Index in clk_edges of the logic's first slot: the third rising edge after the reset's
    release (its two-flop synchroniser, dll_ctrl's header)."""
    after = np.nonzero(clk_edges > t_release)[0]
    if after.size < 3:
        raise measure.MeasureError("first_slot_index: fewer than three clk_log edges after the reset")
    return int(after[2])


def analyse(sig, period, delta, expect_preset, step, d_min, hyst=0.0):
    """The transistor run's figures from read()'s signals (module docstring).

    delta: the detector's offset (s, model sign: the loop settles where skew + delta = 0), hyst
    its hysteresis (s, the distance between its two turns);
    expect_preset: the preset's skew by the table (s); step: the fine step about the lock code (s);
    d_min: a delay shorter than any code's (s): leaf edges earlier than the first reference edge
    plus d_min are start-up transients, not launched edges.
    Returns a dict: n, latency, slots [(k, t, decision, code, correction sign)], eras, preset
    reading, skew_ps (None without both decisions), flip codes, first_slot_cycles, the shortest
    far-leaf phase from the first launched edge (share of T) and the count of phases shorter than
    SHORT_PHASE * T."""
    t, rx = sig["t"], sig["rx"]
    leaf = sig["leaf"][sig["leaf"] > rx[0] + d_min]
    n = count_n(rx, leaf, period)
    i0 = first_slot_index(sig["clk"], release_time(period))
    rec = slot_record(t, sig["clk"], sig["upd"], sig["dec"], sig["codes"], i0)
    preset = int(sig["codes"][np.searchsorted(t, sig["clk"][i0]) - 1])
    codes = [preset] + [f for _, _, f in rec]
    dec = [d for _, d, _ in rec]
    corr = [int(np.sign(codes[k + 1] - codes[k])) for k in range(len(rec))]
    # a decision of 1 (leaf early) must add delay, a 0 take it away, one step at K = 1
    wrong = [k for k in range(len(rec)) if corr[k] != (1 if dec[k] else -1)]
    if wrong:
        raise measure.MeasureError(f"corrections of the wrong sign or size at slots {wrong} "
                                   f"(decisions {dec}, codes {codes})")
    # the code written at slot k reaches the leaf with the reference edge after the one that
    # code_reg's pair capture takes it on (the first rise of the selected pair's level-1 node
    # after code_reg's request, which follows upd by about 0.3 ns), N periods later; an era
    # starts half a period after upd's rise plus N periods, so that the edge that may carry the
    # change is its first or second (left out of its median when first, kept among its edges)
    upd_after = [sig["upd"][sig["upd"] > tk][0] for tk, _, _ in rec]
    arrivals = [u + (n + 0.5) * period for u in upd_after]
    lt, sk = measure.wrap_skew(rx, leaf, period)
    eras, every = era_skews(lt, sk, arrivals)
    pre_sel = lt < arrivals[0]
    first = measure.preset_reading(lt, sk, lt[3], arrivals[0], expect_preset, step)
    lat, disturbed = latency(dec, eras, delta, edges=every, outlier=2 * step, hyst=hyst)
    flip = flip_skew(dec, codes, eras, lat)
    # far-leaf edges that lie more than a fine step outside the range of the settled skews of the
    # eras on both sides of their change (a code change reaching the line over two edges)
    odd = []
    for i in range(1, len(every)):
        lo = np.nanmin(eras[i - 1:i + 1]) - step
        hi = np.nanmax(eras[i - 1:i + 1]) + step
        odd += [float(y) for y in every[i][:1] if not lo <= y <= hi]
    # far-leaf phases from the first launched edge (design review D9)
    ph = measure.phases(leaf, sig["leaf_fall"], leaf[0])
    return {"n": n, "latency": lat, "phase_min_t": float(ph.min() / period),
            "short_phases": int(np.count_nonzero(ph < SHORT_PHASE * period)), "first_slot_cycles": float((sig["clk"][i0] - rx[0]) / period),
            "cycles": np.round((lt - lt[0]) / period), "skews": sk,
            "slots": [(k, tk, d, f, corr[k]) for k, (tk, d, f) in enumerate(rec)],
            "codes": codes, "eras": eras, "preset_skew": first, "preset_edges": int(pre_sel.sum()),
            "flip": flip, "disturbed": disturbed, "odd_edges": odd}
