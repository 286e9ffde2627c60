"""cocotb harness: the deskew logic's RTL (dll_ctrl) in the loop with the sampled model.

Rules
  - The logic is always the RTL in Icarus. The harness plays the line, spine, detector and
    retimer by the model's equations (model/loop.py) and reads the logic only through its
    ports: csel, fcode, fsub, lock, lol and the register port.
  - clk_log is driven at f_ref / 8 (one update per clk_log cycle). The harness acts once per
    cycle, at the falling edge, inside the half cycle where code_reg applies the codes written at
    the rising edge before (dll_ctrl's header). There it
      reads csel, fcode and fsub: c = the selected tap (csel is one-hot at every update), f =
        fcode, s = fsub (the fine line's calibration banks);
      takes V = supply(t), D = table.delay(c, f, V, s), the detector's decision on the skew, and
        drives dec with the decision on the codes of L = 2 updates before (model/loop.py), so that
        the decision on the code written at slot k reaches the logic at slot k + 3;
      drives the register port for the next rising edge: a write or read that a case asked
        for, else a poll that reads STATUS and FCAL in turn (rdata is latched at the rising edge
        and read at the next falling edge, so polled values lag by up to two updates).
  - Every update is checked for its kind (design document, Code changes; dll_carry; design
    review D4, P2; updates.py): no change; a coarse move of one tap with the fine code unchanged;
    a fine move of at most F_MAX codes with the select unchanged; a change of the calibration
    banks alone; or a carry (c + 1, fine down) or borrow (c - 1, fine up) in one update, whose
    net change, with the logic's F_cal, is 1 or 2 fine steps in the direction of the coarse
    move. The select must be one-hot at every update (samples where it is not are listed apart
    as well). Anything else is counted as a violation with its update. (The upd protocol is the
    Icarus bench's, tb/test_dll_ctrl.sv.)
  - Skew figures use N from the code where lock rose (model/loop.py), before that the nearest
    reference edge.

Register map that the cases use (the logic's register block with the sequencer, calibration and
gear; bits that a register block without them lacks read 0):
  0x0 CTRL     [0] EN run the sequencer (reset 1) [1] FREEZE [2] OVR codes walk to OVR_CODE
               [5:4] KSEL, K after lock = 1 << KSEL (reset 2) [6] CAL write 1 starts a calibration
               [7] TRACK_ONLY start straight in fine tracking from the present codes
  0x1 OVR_CODE [5:0] fine [13:8] coarse     0x2 CODE RO [5:0] fine [7:6] calibration banks
                                            [13:8] coarse
  0x3 FCAL     [5:0] F_cal                  0x5 SEARCH [5:0] C_LO [13:8] C_HI
  0x4 STATUS   [0] LOCK [1] LOL [2] LOL_SEEN (W1C) [3] AT_END [4] TRIM_FAIL [5] SEARCH_FAIL
               [10:8] STATE (0 idle, 1 search, 2 calibrate, 3 acquire, 4 track, 5 override)
  0x6 CALRES   RO [7:0] q0 [15:8] q1: the two crossings in quarter fine steps
CTRL words written: EN | OVR | KSEL (walk to OVR_CODE), EN | TRACK_ONLY | KSEL (track from the
present codes), EN | CAL | KSEL (calibrate), and the word in force with FREEZE added and taken
away.
"""
import collections
import math

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from model import loop as mloop
from updates import F_MAX, low_tap, one_hot, update_kind

# register map
CTRL, OVR_CODE, CODE, FCAL, STATUS, SEARCH, CALRES = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5, 0x6
EN, FREEZE, OVR, CAL, TRACK_ONLY = 0x01, 0x02, 0x04, 0x40, 0x80
KSEL_RST = 2
ST_IDLE, ST_SEARCH, ST_CAL, ST_ACQ, ST_TRACK, ST_OVR = range(6)
LOCK_B, LOL_B, LOL_SEEN_B, AT_END_B, TRIM_FAIL_B, SEARCH_FAIL_B = (1 << i for i in range(6))

POLL = (STATUS, FCAL)

Sample = collections.namedtuple("Sample", "k t_us c sel f v d_ps e_ps n dec lock lol sub")


def ctrl(*bits, ksel=KSEL_RST):
    """CTRL word: the bits given and KSEL."""
    w = 0
    for b in bits:
        w |= b
    return w | (ksel << 4)


def expected_n(table, f_mhz, v=None):
    """Smallest N whose N*T - delta the line reaches with a margin at both ends of
    max(3 coarse steps, 10 % of N*T) (design document, Coarse search); 0 if none."""
    t = mloop.period_ps(f_mhz)
    lo = table.delay(0, 0, v)
    hi = table.delay(63, 63, v)
    for n in range(1, 16):
        m = max(3 * table.coarse_step(v), 0.1 * n * t)
        if lo + m <= n * t - table.offset_ps <= hi - m:
            return n
    return 0


def lock_code(table, f_mhz, v=None, n=None, margin=8):
    """(N, c, f) of the lock point with the real fine code f nearest mid-range and at least
    `margin` codes from either end; N = expected_n unless given."""
    t = mloop.period_ps(f_mhz)
    n = n or expected_n(table, f_mhz, v)
    best = None
    for c in range(64):
        f = table.fine_crossing(c, n * t - table.offset_ps, v)
        if f is not None and margin <= f <= 63 - margin:
            if best is None or abs(f - 31.5) < abs(best[2] - 31.5):
                best = (n, c, f)
    if best is None:
        raise ValueError(f"no lock point for N = {n} at {f_mhz} MHz")
    return best


class _Op:
    __slots__ = ("write", "addr", "data", "issued", "value")

    def __init__(self, write, addr, data=0):
        self.write, self.addr, self.data = write, addr, data
        self.issued, self.value = False, None


class Bench:
    """The model's side of the loop around dll_ctrl (module docstring)."""

    def __init__(self, dut, table, f_mhz, supply=None, latency=mloop.L):
        self.dut = dut
        self.table = table
        self.latency = latency
        # supply V(t): by default the table's lowest supply
        self.supply = supply if supply is not None else (lambda t_us: table.vdds[0])
        self._clock = None
        self._new_f = None
        self._set_freq(f_mhz)
        self.samples = []
        self.kind_errors = []
        self.not_one_hot = []     # samples k whose select is not one-hot
        self.kinds = collections.Counter()
        self.lock_rises, self.lock_falls, self.lol_rises = [], [], []
        self.states = []          # (k, STATE) each time the polled STATE changes
        self.status = self.fcal = self.fcal_prev = None
        self._ops = collections.deque()
        self._reading = None
        self._poll = 0
        self._pipe = None
        self._pd_state = None     # the detector's last answer (its hysteresis: model/loop.py)
        self._prev = None
        self._lock = self._lol = 0
        self.n_ref = None
        self.k = 0
        self.t_release_us = None

    # ---- clock
    def _set_freq(self, f_mhz):
        self.f_mhz = f_mhz
        self.t_ps = mloop.period_ps(f_mhz)
        self.t_log_us = mloop.update_us(f_mhz)

    def _start_clock(self):
        half_fs = int(round(self.t_log_us * 1e9 / 2))
        self._clock = Clock(self.dut.clk_log, 2 * half_fs, unit="fs", impl="gpi")
        self._clock.start(start_high=False)

    def set_freq(self, f_mhz):
        """Change f_ref (and clk_log = f_ref / 8) at the next falling edge of clk_log."""
        self._new_f = f_mhz

    # ---- start and reset
    async def start(self):
        d = self.dut
        d.rst_n.value = 0
        d.dec.value = 0
        d.addr.value = 0
        d.wdata.value = 0
        d.we.value = 0
        d.re.value = 0
        self._start_clock()
        await self.reset()

    async def reset(self, cycles=3):
        """rst_n low for `cycles` clk_log cycles, released at a falling edge."""
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.clk_log)
        self.dut.rst_n.value = 1
        self.dut.we.value = 0
        self.dut.re.value = 0
        self.t_release_us = get_sim_time("fs") * 1e-9
        self.k_release = self.k
        self._pipe = None
        self._prev = None
        self._reading = None
        self._ops.clear()
        self.n_ref = None
        self.status = self.fcal = self.fcal_prev = None
        # the first working edge is the third rising edge after release (dll_ctrl's header):
        # no register access before it
        await self.step(3)

    # ---- one update
    async def step(self, n=1):
        for _ in range(n):
            await FallingEdge(self.dut.clk_log)
            if self._new_f is not None:
                self._clock.stop()
                self._set_freq(self._new_f)
                self._new_f = None
                await Timer(1, "fs")
                self._start_clock()
            self._sample()

    def _sample(self):
        d = self.dut
        k = self.k
        self.k += 1
        t_us = get_sim_time("fs") * 1e-9
        m = d.csel.value.to_unsigned()
        f = d.fcode.value.to_unsigned()
        sub = d.fsub.value.to_unsigned()
        lock = int(d.lock.value)
        lol = int(d.lol.value)
        if self._reading is not None:
            op = self._reading
            val = d.rdata.value.to_unsigned()
            op.value = val
            if op.addr == STATUS:
                st = (val >> 8) & 7
                if self.status is None or ((self.status >> 8) & 7) != st:
                    self.states.append((k, st))
                self.status = val
            elif op.addr == FCAL and (val & 63) != self.fcal:
                self.fcal_prev, self.fcal = self.fcal, val & 63
            self._reading = None
        c = low_tap(m)
        if not one_hot(m):
            self.not_one_hot.append(k)
        v = self.supply(t_us)
        dps = self.table.delay(c, f, v, sub)
        n_near = mloop.nearest_n(dps, self.t_ps, self.table.offset_ps)
        pd = mloop.decision(mloop.skew(dps, n_near, self.t_ps, self.table.offset_ps), self.t_ps,
                            self._pd_state, self.table.hyst_ps)
        self._pd_state = pd
        if self._pipe is None:
            self._pipe = mloop.Pipeline(self.latency, pd)
        d.dec.value = self._pipe.push(pd)
        if lock and not self._lock:
            self.lock_rises.append(k)
            self.n_ref = n_near
        if self._lock and not lock:
            self.lock_falls.append(k)
        if lol and not self._lol:
            self.lol_rises.append(k)
        self._lock, self._lol = lock, lol
        n = self.n_ref if self.n_ref is not None else n_near
        e = mloop.skew(dps, n, self.t_ps, self.table.offset_ps)
        self.samples.append(Sample(k, t_us, c, m, f, v, dps, e, n, pd, lock, lol, sub))
        if self._prev is not None:
            ok, kind = update_kind(self._prev, (m, f, sub), (self.fcal, self.fcal_prev))
            self.kinds[kind if ok else "illegal"] += 1
            if not ok:
                self.kind_errors.append((k, kind))
        self._prev = (m, f, sub)
        self._drive_port()

    def _drive_port(self):
        d = self.dut
        d.we.value = 0
        if self._ops:
            op = self._ops.popleft()
        else:
            op = _Op(False, POLL[self._poll % len(POLL)])
            self._poll += 1
        op.issued = True
        d.addr.value = op.addr
        if op.write:
            d.wdata.value = op.data
            d.we.value = 1
            d.re.value = 0
        else:
            d.re.value = 1
            self._reading = op

    # ---- register port
    async def write(self, addr, data):
        """Write a register; returns after the rising edge that wrote it."""
        op = _Op(True, addr, data)
        self._ops.append(op)
        while not op.issued:
            await self.step()
        await self.step()

    async def read(self, addr):
        """Read a register through the port."""
        op = _Op(False, addr)
        self._ops.append(op)
        while op.value is None:
            await self.step()
        return op.value

    # ---- stepping, presets and the lock band
    @property
    def last(self):
        return self.samples[-1]

    def state(self):
        """STATE from the last poll of STATUS (None before the first)."""
        return None if self.status is None else (self.status >> 8) & 7

    async def until(self, pred, max_updates):
        """Step until pred(bench) holds; the number of updates taken, or None after max_updates."""
        for i in range(max_updates):
            await self.step()
            if pred(self):
                return i + 1
        return None

    async def preset(self, c, f, ksel=KSEL_RST, max_updates=100):
        """Walk the codes to (c, f) under override, in override targets that each ask the logic
        for one kind of move only: first the coarse code with the fine code as it stands, then
        the fine code in moves of at most F_MAX codes (so that a preset is legal update by update
        whether or not the logic walks a larger target itself; override_walks tests that). Then
        let the decisions reflect the codes. False if a target is not reached within max_updates."""
        s = self.last
        await self.write(OVR_CODE, (s.c << 8) | s.f)
        await self.write(CTRL, ctrl(EN, OVR, ksel=ksel))
        fs = s.f
        targets = [(s.c, fs), (c, fs)]
        for _ in range(64):
            if fs == f:
                break
            fs += max(-F_MAX, min(F_MAX, f - fs))
            targets.append((c, fs))
        for tc, tf in targets:
            if (self.last.sel, self.last.f) != (1 << tc, tf):
                await self.write(OVR_CODE, (tc << 8) | tf)
                got = await self.until(lambda b: (b.last.sel, b.last.f) == (1 << tc, tf),
                                       max_updates)
                if got is None:
                    return False
        await self.step(self.latency + 2)
        return True

    async def track(self, ksel=KSEL_RST):
        """Start fine tracking from the present codes."""
        await self.write(CTRL, ctrl(EN, TRACK_ONLY, ksel=ksel))

    def lock_band_ps(self, s):
        """The lock band about sample s's lock point, +-(L + 1) fine steps in ps (design document,
        Benches and the loop in two runs: the band from the table of the codes visited): the fine crossing f* at s's
        coarse code for its N; a bang-bang loop with L updates of latency dithers over the codes
        floor(f*) - L .. floor(f*) + L + 1, so the band is (L + 1) times the largest single
        fine step among them (a step that the dither crosses may weigh more than the mean)."""
        fine = self.table.fine(s.v)
        x = self.table.fine_crossing(s.c, s.n * self.t_ps - self.table.offset_ps, s.v)
        a = int(math.floor(x)) if x is not None else s.f
        lo, hi = max(0, a - self.latency), min(63, a + self.latency + 1)
        return (self.latency + 1) * float(max(fine[i + 1] - fine[i] for i in range(lo, hi)))


def turned_up(bench):
    """The last update moved the delay up and the last move before it was down: the sample
    before the last was a lowest point of the dither."""
    s = bench.samples
    if len(s) < 3 or not s[-1].d_ps > s[-2].d_ps:
        return False
    for i in range(len(s) - 2, 0, -1):
        if s[i].d_ps != s[i - 1].d_ps:
            return s[i].d_ps < s[i - 1].d_ps
    return False


def lock_time_us(bench, k_lock):
    """Time from reset release to the rising edge where lock rose (sample k_lock is taken half
    a clk_log cycle after that edge)."""
    s = bench.samples[k_lock]
    return s.t_us - bench.t_log_us / 2 - bench.t_release_us
