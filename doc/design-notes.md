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
  as with a 100 ns high phase (`t_short_sae_ns`, `short_wl_pulse_ns` against `t_sae_ns`, `wl_pulse_ns`),
  with the control at its first sizes; at its final sizes 27.7 ns and 18.1 ns, again equal for both phases.
- **The SAE pulse was a runt at ff_hot** (sense block's column-slice bench, readmc at ff_hot:
  `q_errors = 1`; pulse 0.4 ns wide, peaking at 0.54 V). Cause: END was RDL through two inverters,
  three gates from the latch's set to SAE falling. Fix: END through four inverters, five gates.

## Bitcell (tomxp_bitcell)

- No design failure: the first cut (pull-down 0.80, access 0.50) met every bitcell row; it was cut to
  pull-down 0.60 and access 0.40 to lower the write half-select current and the WL load, and still
  meets them (snm and wm benches, 50 samples; figures in the README).
- **Bench faults on the way, fixed in the benches:** a `dc` sweep end given as a vector did not
  substitute (fixed sweep end, the swept line clamped at 0 V); a measure lived only in its own
  analysis's plot and was lost after the second sweep (read back as `dc1.NAME`); with a +-0.7 V sweep
  the forced node left the rails in the tails and a broken test cell showed a false lobe of -312 mV
  (points outside 0..VDD masked out).

## Row decoder, column decoder, write drivers

Figures from `signoff sim signoff/tomxp.toml periph --corner C` (the unit bench, lumped loads).
- **ss_cold far too slow with minimum-L nMOS** (RWLEN to RWL 14.8 ns, RBLEN to RBL 13.2 ns). Cause: at
  ss_cold an nMOS at L = 0.13 carries less than half of one at L = 0.18 (reverse short-channel effect:
  1.33 against 3.1 uA at 0.40 um), and three-stacks of 0.30/0.13 starve. Fix: every decoder nMOS at
  L = 0.18 and wider pMOS drivers: 5.7 and 5.5 ns.
- **WL fell 15 ns after WLEN at ss_cold.** Cause: the minimum NAND3 pMOS (0.20/0.13) charged the
  driver's gate slowly. Fix: a larger enable pMOS only (WL 0.50, RWL 0.20); the predecode pMOS only
  hold and stay minimum.
- **Half-selected BL/BLB drooped to 0.43 V at tt and drew 465 fJ in a 20 ns write** (12 cells against
  a 0.40/0.13 hold pMOS). Fix: hold pMOS 0.15/0.30, 274 fJ; the line that droops is on the cell's 0 side,
  which steadies the cell. Cost: BL restores in 10 ns at tt and 31 ns at ss_cold after a write.
- **Missed budget lines, still open:** column decode read energy 47.6 fJ against 30 (four RBL lines
  of about 22 fF each cost 32 fJ alone), row decode 28.1 fJ against 25, RBL rise 5.5 ns against 5 at
  ss_cold. They count against the 35 fJ reserve of the read budget; the measured total is in the README.

## Sense block (tomxp_sense)

Figures from `signoff sim signoff/tomxp.toml readmc --corner C` (column slice, ideal control).
- **Read 0 took 115 ns at ss_cold and nearly stalled at sf_cold.** Cause: a 0.15/1.0 keeper carried
  177 nA against 275 nA of stack at ss_cold (518 against 525 at sf_cold). Fix: a minimum switch gated
  by SO in series with a 0.15/3.0 limiter: 40 nA keeper against 279 nA stack at ss_cold.
- **The sense output was slow.** Cause: the long keeper gate (about 4 fF) sat on SO, and near
  threshold SO moves only once SBL is near 0.15 V. Fix: the keeper's minimum switch keeps SO light;
  the sense pMOS is 1.0 um.
- **The latch missed the strobe** (`q_errors = 7`). Cause: a three-gate SAE pulse and a slow latch.
  Fix: a two-stage latch with its own output buffer, a 2x SAEB inverter, and the five-gate pulse above.
- **A low-trip replica did not track:** r was 1.1-1.4 at ss_cold but 2.7 at ff_hot, and one mismatch
  sample's RDONE came 30 ns late. Cause: the data sense already needs SBL near 0 V at ss_cold; a weak
  pMOS stage is slow and mismatch-sensitive. Fix: the replica sense is a copy of the data column on
  RSBL, loaded by eight off nMOS (16 um of drain): r = 1.67 to 1.76 over the corners.
- **SBL restored too slowly** with a 0.15 um EVAL precharge (0.17 V after 50 ns at ss_cold). Fix: 0.40 um.
- **Still open: read access at ss_cold.** A nominal cell takes 43 ns from EVAL to flip the sense output
  there and the replica 71 ns to RDONE, against the plan's 30 ns for the replica: the 60 ns row cannot be
  met at ss_cold with this cell and SBL load (about 22 fF). To be worked in the corners step.

## Macro benches

- **A full-macro read took over 15 minutes at tt.** Cause: the sense trip was taken by a 1 mV DC sweep,
  and every point of a DC sweep solves the whole macro (about 3,700 PSP devices, 20-60 ms an
  iteration); the operating point then needed source stepping. Fix: the trip is read from a copy of the
  sense column whose input ramps slowly through the whole transient, and the transient starts from
  the .ic state (uic) with the control's one-shot set to idle: 4 minutes for the read bench at tt.
- **'Timestep too small' with the control's clock buffer named** (nodes xdut.xctrl.clkb, gckb) aborted
  func and energy at tt (0.818 us), and func and read at sf_cold (0.509 and 1.109 us), in the first
  whole sign-off run. The deck fails at the same time point every run; at tt it is the moment RDONE
  starts to rise, right after a 1.9 ns step. Cause: with a 5 ns step limit the integrator stepped over
  the start of the replica sense's fast edge and could not shrink back. `maxord=2` and `rshunt=1e12`
  alone did not help; trapezoidal integration passed that deck but failed func at ss_cold with a
  180 ns CLK high phase (5.23 us). Fix: gear (`maxord=2`) with a 1 ns step limit, which passed the tt
  deck through 0.83 us in 3.5 minutes against 2.3 with the 5 ns limit. The circuit's own part in this
  (which device model the solver stalls on) is not yet found.
- **The leak bench left CE at 1 after its read** (first sign-off run): with CLK held high, the rising
  edge at 0.8 us started one more read before the 2 us settling, and the standby state was taken with
  CE = 1 rather than the CE = 0 that the bench defines. Fix: one CE = 0 cycle after the read, so the
  held clock edge finds CE = 0. The first run's 0.450 uA at ff_hot came from the faulty bench;
  the fixed bench gives 0.450 uA as well (leak ff_hot, 0.449 uA with every cell 0 and CLK low).

## Rows missed in the first cut (attempts recorded)

- **Read energy, attempt 1** (energy tt, schematic): 279.7 fJ reading 0000 with the control at the
  FO4 inverter's sizes; its part was 113.9 fJ (budget 30 for registers, one-shot and clock). Cause:
  every control gate at n 0.40 / p 0.80 and 2x drivers, charged about twice a cycle. Change: the unit
  gate halved (n 0.20 / p 0.40, transmission gates 0.20): 232.9 fJ, the control's part 66.5 fJ. Still
  over 200 fJ: the sense block's part is 94.2 fJ (budget lines 55 to 65) and the column decoder's 50.4
  (budget 30: four RBL lines of about 22 fF). Next: the sense inverters' crowbar current on a slowly
  falling SBL, the replica's drain load, RBL line load.
- **Read access at ss_cold** (read ss_cold, schematic): 149.6 ns against 60 ns, strobe at 153.4 ns.
  Cause: near threshold a nominal cell takes 43 ns from EVAL to flip its sense output and the replica
  71 ns to RDONE; about 20 gate delays of 3 to 5 ns lie between CLK and Q. Not yet attempted: it is the
  corners step's first row.
