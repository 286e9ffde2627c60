# Closed loop: latency read as three updates at ss (a misreading; the cause was a disturbed edge)

- Seen: loop bench at ss (sign-off run on commit 7371af9 and before, schematic, K = 1): after
  the skew crossed zero the fine code went on up by three codes (32 -> 33 -> 34 -> 35, then
  down) where tt went on by two, and the bench took that count as the latency, L = 3 at ss.
- Cause: the count of codes past the crossing is not the latency. The transistor run of the
  whole core from reset at the preset (loop bench, development run at ss on the tree of commit
  848eb4a, schematic) shows each decision and the code it answers: every decision answers the
  code written three slots before it (L = 2), except one. At the 31 -> 32 change one far-leaf edge
  came 133 ps early (code_reg's fine nodes took the change on two edges, design review E1); the
  detector judged that edge early, the retimer carried that 1 to the logic, and the code went up
  once more. That extra step is the third code past the crossing.
- Fix: the transistor run now measures L as the one latency that every decision fits, a
  decision that answers such a disturbed edge fitting as disturbed (benches/trun.py), and prints
  the disturbed decisions and the odd edges; the model and the lock band use the measured L (the
  loop bench fails when its run shows another than the model's). The disturbed edge itself is
  design review E1, pending with code_reg's redesign. The RTL keeps its latency-bound parameters
  at 3 (dll_ctrl: L_LOCK, L_GEAR), the margin for a disturbed decision.
