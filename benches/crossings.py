#!/usr/bin/env python3
"""The crossings of the specification's ranges: a development configuration, outside the sign-off.

The sign-off's three corners move process, supply, temperature and the passives together (tt; ss
1.71 V 125 C res/cap high; ff 1.89 V -40 C res/cap low). The crossings take them apart:
  ss_cold    ss transistors at -40 C, 1.71 V, res/cap high
  ff_hot_lv  ff transistors at 125 C, 1.71 V, res/cap low
  ss_rclow   ss transistors with res and cap low, 1.71 V, 125 C
  ff_rchigh  ff transistors with res and cap high, 1.89 V, -40 C
The first two are the sign-off's ss and ff corners moved by `--at` (`--corner ss --at
temp=-40`, `--corner ff --at temp=125 --at vdd=1.71`); the last two move the passives against
the transistors, which `--at` cannot do, so the configuration adds them as corners.

`python3 benches/crossings.py config` prints the configuration: the sign-off's (signoff/deskew.toml),
these two corners, the benches of the settling configuration (`python3 benches/settle.py config`:
settle_timing among them; bench detector comes with signoff/deskew.toml), and bench carry_at:
bench carry (benches/carry.py) with the F_cal and
fine step given on the command line, as [vars] fcal (fine codes) and step (ps), for a corner that
carry.py's own per-corner table does not hold or holds for another temperature or supply. Their
defaults are no number, so that the bench fails unless both are given:

    signoff sim build/crossings.toml carry_at --corner ss_rclow -D fcal=18 -D step=4.55

(F_cal and the fine step from bench line at the same crossing: its f_cal_p0 .. f_cal_p7 and
fine_step_ps). The Makefile does not run these; they are a sweep whose results are recorded.
"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

HEAD = """# written by `python3 benches/crossings.py config`: the sign-off configuration with the
# crossings of process against temperature, supply and the passives (development runs, not the
# sign-off), the settling configuration's benches, and bench carry_at (bench carry with F_cal and
# the fine step given: -D fcal=N -D step=PS)
include = "signoff/deskew.toml"

[vars]
fcal = "unset"
step = "unset"

# ss transistors with the passives low: the fast passives against the slow transistors
[[corner]]
name = "ss_rclow"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

# ff transistors with the passives high: the slow passives against the fast transistors
[[corner]]
name = "ff_rchigh"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

# bench carry (benches/carry.py) with F_cal and the fine step of bench line at the same crossing
[[bench]]
name = "carry_at"
command = "python3 benches/carry.py --fcal $fcal --step $step"
cell = ["rx", "coarse_line", "tap_tree", "fine_line", "code_reg", "spine", "feed", "div8"]
minutes = 60
"""


def benches_of(script):
    """The [[bench]] entries that `python3 benches/SCRIPT config` prints, without its include line
    (this configuration includes signoff/deskew.toml once)."""
    text = subprocess.run([sys.executable, os.path.join(HERE, script), "config"], check=True,
                          capture_output=True, text=True).stdout
    keep = [ln for ln in text.splitlines() if not ln.startswith("include")]
    return f"\n# from `python3 benches/{script} config`\n" + "\n".join(keep).strip() + "\n"


def config():
    return HEAD + benches_of("settle.py")


def main(args):
    if args != ["config"]:
        print("usage: crossings.py config", file=sys.stderr)
        return 2
    print(config(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
