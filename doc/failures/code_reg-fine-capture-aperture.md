# code_reg: late fine-bank write when updp rises just before ck_k

Measured (schematic cell bench, ss, 800 MHz, 8 phases of updp): a bank normally turns on
390-415 ps after its node fell (node low ~600 ps). In 2 of 8 phases, with updp rising ~95 ps
before ck1 rose, fb5a turned on 562-565 ps after n1 fell, settling only 15 ps before n1 rose.
Cause: the cell's g node (updp through a transmission gate while the clock is low) is caught
part-way when the clock rises during updp's edge; the write stacks then pull weakly and the
keeper-driven edge comes late. The coarse cells have the same aperture (not hit at the measured
phases).
Fix: a regenerative capture of updp per fine bank (a kit dlclkp_1 driving the stacks' g input:
+7 x 20 MOSFETs), or a sharper updp (a second clkbuf_16 per half of the register) to shrink the
aperture; for the coarse bits the same kit cell would cost 64 x 20 MOSFETs.
