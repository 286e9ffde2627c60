# Loop bench: the line table missed the fine code of lock by one step at tt (mended)

- Seen: loop bench at tt (`signoff sim signoff/deskew.toml loop --corner tt`, schematic, on the
  change that brought one code update per logic cycle): the table put the lock at fine 34.3 and
  the preset (fine 32) at -5.6 ps; under the preset the far leaf read -8.5 ps, and the bench
  stopped on its preset check (tolerance 0.7 step, 2.8 ps). At ss the table read -12.1 ps for a
  measured -10.1 ps.
- Cause: the table sweep drove the fine bank gates through kit buf_2 cells, while in dll_core
  code_reg drives them through its own small inverters (cr_fout04 for bits 0 to 2). A bank
  switch's gate follows its node through the switch's overlap capacitance by an amount that the
  driver sets, and so does the bank's weight. A sweep of fine codes 32 to 37 at coarse 16 with
  code_reg's drivers (same bench deck, tt) read -8.52, -6.06, -2.84, -0.72, +3.60, +4.88 ps:
  -8.52 ps at code 32, as the closed loop saw it.
- Fix: the table deck drives the bank gates through code_reg's drivers, and carries code_reg's
  input stage (code_reg_load) on the taps and fine clocks. The fine table is built from the bits'
  own weights (codes 0, 1, 2, 4, 8 and the upper-bit groups 16, 32, 48, scaled so that g + 15
  lands on its measured value), with codes 24 and 40 as checks; interpolating between codes eight
  apart had missed the bits' weights.
- The line bench still drives the gates through kit buffers and carries no code_reg load: its
  fine span and DNL are those of a line with stronger gate drivers (listed in signoff/pending).
