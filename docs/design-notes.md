# tomxp design notes

Each design failure met while building the macro: what failed, its cause, its fix. Figures name the
run that made them (`signoff sim signoff/tomxp.toml BENCH --corner C`) and come from the schematic
unless marked otherwise.

## Control (tomxp_ctrl)

- **EVAL fell together with RWLEN, not before it.** ctrl bench at tt: `t_eval_first_ns = -0.06`.
  Cause: EVAL was NOR2(GOB, GODB) plus two drivers, four stages from GO, the same depth as RWLEN from
  GO through the delay chain. Fix: EVAL = NAND2(GO, GOD) and one 2x driver, two stages from GO:
  `t_eval_first_ns = 0.63` at tt, and RWL falls two decoder gates later still.
- **The plan's one-shot, cleared while CLK is low, aborts a cycle whose CLK high time is short**
  (second review of the plan, case 1). Cause: a level clear cannot tell a power-up state from a
  running cycle. Fix: GO is a register with D tied high, clocked by the gated clock and reset only by
  END (RDONE caught and delayed); END clears its master latch too, so a reset released while CLK is
  high cannot restart the cycle, and a false cycle at power-up also ends by RDONE. ctrl bench at tt:
  with a 20 ns high phase the read strobe comes at 29.4 ns and the write pulse lasts 19.8 ns, the same
  as with a 100 ns high phase (`t_short_sae_ns`, `short_wl_pulse_ns` against `t_sae_ns`, `wl_pulse_ns`).
