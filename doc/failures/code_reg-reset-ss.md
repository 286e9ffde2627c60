# code_reg: at ss the reset code did not reach a cell that had already taken a 0

Measured: the sign-off run on commit fba28ec, loop bench at ss: the transistor run's far leaf
gave one edge at start-up and none after, over 70 reference cycles (rx_out toggling). A deck of
code_reg alone at ss from zero (uic), its reset held, the selected coarse code's line rising
0.3 ns after the start (as the logic's reset code reaches the code lines through d_cosim, the
dac bridge and the kit buffer): that select stayed at 0 after the reset's release; at tt and ff
it took the code.
Cause: the reset device, 0.42 um in series with the 1.5 um data device, against the cell's 0.84
um keeper pfet: at ss it pulled the node only to about a third of the supply, short of the
keeper inverter's threshold, once the cell had settled the other way (in the cell bench the code
lines stood at their code from the start, so no cell had to flip under reset).
Fix: reset devices of 1 um: the same deck takes the code at tt, ss and ff.
