# Sizing tables

gm/ID, switch-resistance and inverter-delay tables of the SKY130 kit devices, from ngspice sweeps at
the tt, ss and ff corners (tt 1.80 V 27 C; ss 1.71 V 125 C; ff 1.89 V -40 C, as the corner headers
set them). The blocks cite them beside their devices, e.g. "sizing table tt_invdelay: wn=1 wp=2.2
at 10 fF -> 41 ps".

## Regenerate

    python3 sizing/sizing.py                           # headers from $SIZING_HEADER_DIR, else build/hdr
    python3 sizing/sizing.py --header-dir DIR --corners tt ss ff

One deck per corner (a .dc sweep and one transient), two ngspice processes at once, one thread each;
about 50 s in all. Decks, logs and raw data stay in build/sizing/{corner}/. `pytest tests/test_sizing.py`
checks the tables and their loader (`load_table` in sizing.py).

## Files (sizing/tables/)

- `{corner}_gmid_nfet_01v8.csv`: W = 1 um, L = 0.15 and 0.30 um; |VGS| 0..vdd in 10 mV steps at
  |VDS| = vdd/2: id_ua_per_um, gm_ms, gmid_per_v, cgg_ff, ft_ghz, ron_ohm_um (at |VDS| = 10 mV).
- `{corner}_gmid_pfet_01v8.csv`: the same for the pfet (vgs_v is the source-gate voltage).
- `{corner}_gmid_nfet_01v8_lvt.csv`: the same for the lvt nfet at W = 0.42 and 1 um (no model below
  0.42 um); its ron_ohm_um row at vgs_v = vdd is the fine-line bank switch's on-resistance.
- `{corner}_invdelay.csv`: inverter nfet_01v8/pfet_01v8, L = 0.15 um, wp = 2.2 wn, wn 0.42..8 um,
  loads 2..200 fF; tpd_ps (mean of the 50 %-50 % rise and fall delays), tr_ps, tf_ps (20-80 %).
- `{corner}_invbalance.csv`: the same inverter at wn = 1 um, 10 fF, wp/wn 1..5; the second comment
  line gives the wp/wn that balances the delays (tplh = tphl) and the one that balances the edges.

## How they are measured

- gm and the gate capacitance come from the BSIM4 operating point of the device inside the kit's
  subcircuit; cgg_ff is @m[cgg] plus the overlaps cgso + cgdo + cgbo, which ngspice's cgg leaves out.
  That sum matched Im(Ig)/(2 pi f) of a 1 MHz AC run within 2 % (nfet_01v8 W = 1 um L = 0.15 um, tt,
  VDS = 0.9 V, VGS = 0, 0.5, 0.9, 1.8 V). ft_ghz = gm / (2 pi cgg).
- Rows below about 0.3 V of |VGS| are set by junction and gate-induced leakage, not by the channel:
  their gm/ID and ron are not design values.
- Each inverter under test is driven by two inverters of its own size from an ideal 20 ps ramp, so
  its input carries a real FO1 edge. Its load is a plain bench capacitor, not a kit MIM cap: the load
  is the table's independent variable and must be the same at every corner, while cap_mim_m3_1 moves
  -11/+11.5 % with the cap corner. Designs add their real loads (drain junctions, wires, MIM plates).
- Every MOSFET carries ad = as = 0.29 W, pd = ps = 2 (W + 0.29); trap integration, 2 ps maximum step.
