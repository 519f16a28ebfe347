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

## 2. Inputs captured in the setup window; predecode before the edge

First cut: A, WE and D went into rising-edge registers on the gated clock, and the row and column
predecoders started only after the edge; the row enable then waited four more gates (GOD) for the
predecoders: 14 gates from CLK to RWL, 45 ns at ss_cold.

Change: A5..A0, WE and D3..D0 go into latches that are transparent while CLK is low, CE (as latched
for the clock gate) is 1 and no cycle is running (GO low), and that hold from the rising CLK edge
until the cycle has ended and CLK is low again. The predecoders (row and column) therefore settle
during the low phase, before the edge. After the edge only the enables travel:
CLK -> gated clock -> GO -> RBLEN/RREN -> RBL, RRBL, and GO -> RWLEN -> RWL, with EVAL.

- The pins are still sampled on the rising CLK edge: setup is the latch plus the predecode (the input
  must be stable that long before the edge, and at least that long after CLK falls when a cycle ends
  while CLK is high); hold is the clock buffer's delay to the latch's closing. The setup and hold
  bench of the model step measures both.
- CE = 0: the CE latch holds 0, the input latches stay closed, and no node moves but the clock input
  buffer, as before.
- A cycle, once started, is still ended only by the replica (RDONE): GO is still a register with D
  tied high, reset only by END, so the clock's duty cycle does not cut a cycle. The input latches stay
  closed while GO is high, whatever CLK does.

## 3. Order after the edge, with margin

RBL (read columns) and RRBL rise first. RWL and EVAL rise together, and EVAL releases the SBLs only
after RBL and RRBL have settled (above 90 % of VDD) at every corner. The read bench prints
`sbl_overshoot_mv`, the highest SBL of the read columns minus VDDA in the evaluate window (project
row: at most 30 mV at every corner). EVAL still falls first at the end of the cycle, before RWL, RBL
and RRBL.

## 4. A shorter strobe path

SAE rises at most two gates after RDONE, and still falls before EVAL does (so that no restored SBL
reaches the latch). The latch's capture path to Q stays short (two or three gates). The replica ratio
r is taken from both Monte Carlo benches (read and write), not fixed at 1.7 to 1.9.

## 5. Benches drive the pins through a gate

Each input pin of the macro benches is driven from its ideal source through an sg13_lv inverter pair
sized as a small buffer, as a chip's logic would drive it, and Q stays loaded with 10 fF.
