# A supply node named like a parameter is rewritten on long instance lines

**Seen:** the first run of the line sweep (the clock path `dll_path` with stand-in blocks) gave a
receiver output stuck near 0 V: every block below `dll_path` was unpowered. `listing e` showed the
kit cells' supply pins tied to a node literally named `{vdd}`.

**Cause:** ngspice 45's parameter substitution rewrites a node token equal to a parameter name
(the sign-off header defines `.param vdd`) into `{vdd}` on subcircuit instance lines of about 100
nodes or more (80 nodes passed, 100 failed in a reduced deck). Short instance lines and long
`.subckt` header lines are not affected, which is why each block alone simulated correctly.

**Fix:** the top (`spice/dll_core.spice`) and the bench decks name the supply node `vpwr`, a name
that is no parameter of the kit or the header; the blocks keep their `vdd` port, which is only
passed on short lines. Rule for new netlists: no node named like a parameter on a long line.
