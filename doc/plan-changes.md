# tomxp: changes to the plan after the first cut

The plan (the architecture document, sections "Timing: one self-timed cycle per rising edge" and
"Sizing guidance") is kept as it stands except for the changes below. They repair the first cut's
read access at the slow corners (148 ns at ss_cold against the 60 ns limit; the review of the first
cut, C1), the order of RBL and EVAL (C2) and the strobe's lateness (C3). Pins, ports and blocks are
unchanged.

## 1. Read stack at 0.30/0.25 um, not minimum L

Near threshold a longer channel carries more current (reverse short-channel effect). A three-stack at
|VGS| = |VDS| = VDD carries 1.00 uA at ss_cold with 0.30/0.25 devices against 0.30 uA with 0.40/0.13
(0.59 uA with 0.30/0.18), for 1.44 times the gate area on RWL and RBL and a narrower drain on SBL. Its
off current (RWL device off) is 0.99 nA at ff_hot against 0.21 nA: 15 leaking cells draw about 15 nA,
under a twentieth of the keeper's 350 nA there. (Device figures: one ngspice operating point per
corner on the kit's models, schematic.) The replica cell keeps the bitcell's sizes.

## 2. Inputs captured in the setup window; predecode and RBL before the edge

First cut: A, WE and D went into rising-edge registers on the gated clock, and the row and column
predecoders started only after the edge; the row enable then waited four more gates (GOD) for the
predecoders: 14 gates from CLK to RWL, 45 ns at ss_cold.

Change: A5..A0, WE and D3..D0 go into latches that are transparent while CLK is low, CE (as latched
for the clock gate) is 1 and the one-shot is idle (GO, its row and column enables and RDL all low),
and that hold from the rising CLK edge until the cycle has ended and CLK is low again. The predecoders
(row and column) therefore settle during the low phase, before the edge, and so do the column lines:
with CE = 1 latched and the latches open, RRBL and, when WE = 0, the four RBLs of the latched column
position rise in the low phase. No SBL moves, because EVAL is low and every column's precharge is
NAND2(RBL, EVAL); the unselected rows' stack nodes X charge under the precharge, as review finding R6
asks ("RBL rises as early as the cycle allows"). After the edge only the one-shot travels:
CLK -> gated clock -> GO -> RWLEN -> RWL, and GO -> EVAL.

- The pins are still sampled on the rising CLK edge: setup is the latch plus the predecode and the
  RBL rise; hold is the clock buffer's delay to the latch's closing. When a cycle ends while CLK is
  still high, the latches open only when CLK falls, so the macro needs a minimum CLK low time (the
  latch, the predecode and the RBL rise): the datasheet states it; the setup and hold bench of the
  model step measures it. A CLK high phase of 180 ns at 5 MHz (20 ns low) stays a project row.
- CE = 0: the CE latch holds 0, the input latches stay closed, and no RBL rises. An input that changes
  at the same moment as CE falls (as the self-test controller launches them on the falling edge) may
  pass the latch once before the CE path closes it: the predecoders may then move once in a CE = 0
  cycle (energy only, no line is enabled). Otherwise no node moves but the clock input buffer.
- A cycle, once started, is still ended only by the replica (RDONE): GO is still a register with D
  tied high, reset only by END, so the clock's duty cycle does not cut a cycle. The input latches stay
  closed while the one-shot is not idle, whatever CLK does, so the enables of a cycle never see the
  next cycle's inputs.

- As built (the control's subcircuit and the design notes): the latches open with the CE pin rather
  than with CE as latched for the clock gate, so that after a CE = 0 cycle they do not wait a latch
  delay into the low phase; and RBLEN and WEN, like RREN, also rise with GO, so that a cycle whose
  low phase was too short to set ARM (20 ns at ss_cold after a CE = 0 cycle) still raises its lines.
  EVAL then waits for them (RDY), so that cycle's access is longer than with a normal low phase. The
  order below is unchanged.

## 3. Order after the edge, with margin

RBL (read columns) and RRBL rise in the low phase, so they have settled before the edge. RWL and EVAL
rise together after the edge. The read bench prints `sbl_overshoot_mv`, the highest SBL of the read
columns minus VDDA in the evaluate window (project row: at most 30 mV at every corner, and at ss_cold
and ff_hot with the 20 ns low phase). EVAL still falls first at the end of the cycle, before RWL, RBL
and RRBL.

## Access budget at ss_cold (schematic, aim 48 ns, limit 60)

| part | ns |
|---|---|
| CLK pin to RWL at the far column and EVAL (clock gate, GO, row enable, NAND3, driver) | 18 |
| EVAL to RDONE (replica column and its sense, r times a nominal cell) | 22 |
| RDONE to SAE (control) | 5 |
| SAE to Q at 50 % into 10 fF (output latch) | 6 |
| total | 51 |

## 4. A shorter strobe path

SAE rises at most two gates after RDONE, and still falls before EVAL does (so that no restored SBL
reaches the latch). The latch's capture path to Q stays short (two or three gates). The replica ratio
r is taken from both Monte Carlo benches (read and write), not fixed at 1.7 to 1.9.

## 5. Benches drive the pins through a gate; energy from falling edge to falling edge

Each input pin of the macro benches is driven from its ideal source through an sg13_lv inverter pair
sized as a small buffer, as a chip's logic would drive it, and Q stays loaded with 10 fF. The benches
change the inputs half a cycle before each rising edge, where the self-test controller launches
them; since a cycle's predecode and RBL rise now happen in the low phase before its edge, the energy
bench measures each read from the input change before its edge to the next one (edge - 100 ns to
edge + 100 ns at 5 MHz), so that each window holds one read's inputs and all of its cycle.

## Review of this change

One fresh reviewer read this change against the specification and the plan before it was built. Its
findings and what became of them are in the review table (section "Review of the changed plan").
