# tomxp datasheet: 256-bit (64 x 4) near-threshold SRAM macro, IHP SG13G2

Every figure names the run that made it and whether it comes from the schematic, the extracted
layout or the model. Runs: **CI9** is the sign-off as `.ci/run` ran it on a fresh clone of commit
d40dc7c beside the project (the circuits of this release; SIGNOFF PASS, every row met); **M5** is `make model`'s simulations on
the same circuits (the model bench and the control bench at the five corners: the array's extraction
with the periphery's schematic, and the model in Icarus), with the setup and hold search **S5** on
the same control; **C2** is `make curves` (the read and energy benches on the extracted array at
typical process, swept in VDD and temperature, and one read at ss_cold) on this release's circuits;
**B** is `make bist`. The tables marked "model table" are written from `model/tomxp_corners.svh`
by `tools/datasheet.py`.

## 1 Description

tomxp stores 64 words of 4 bits in a 16 x 16 array of 9T cells, four words interleaved in each row.
It runs from one supply of 0.57 to 0.66 V, on two pins (VDD for the periphery, VDDA for the array),
from 0 to 70 C, for an always-on sensor buffer clocked at 5 MHz. A cell reads through three series
nMOS gated by its row read line RWL, its column select RBL and its stored node QB onto a single-ended
line SBL, so only the four selected cells of a read move their lines. Each cycle is self-timed: a
replica column at the far end of the rows ends it, whatever the clock's duty cycle. There is no
static current path; the macro draws only leakage between cycles.

```
            A[5:2]                          CLK CE WE A[5:0] D[3:0]
              |                                      |
     +--------v--------+  RWLEN WLEN     +-----------v-----------+
     | row decoder     |<----------------| control               |
     | 2x(2->4) NAND   |  RA[3:0]        | input latches open in |
     | predecode,      |                 | the CLK low phase;    |<-- RDONE
     | NAND2 + drivers |                 | self-timed one-shot   |
     +--+-----------+--+                 +--+-------+-------+----+
        |           |                       |       |       |
      WL[15:0]   RWL[15:0]   CA[1:0] RBLEN  |  DIN  | EVAL SAE
        |           |          +---------v-----+    |       |
     +--v-----------v--+ RBL,  | column decoder|  +-v-------+--+
     | 16 x 16 9T array|<------| RBL[15:0] RRBL|->| write      |
     | replica column, | RRBL  | WSEL[3:0]     |  | drivers    |
     | dummy ring      |<------ BL[15:0] BLB[15:0] -+------------+
     +--------+--------+
              | SBL[15:0], RSBL
     +--------v-----------------------------------------------------+
     | sense: per column precharge, keeper, skewed inverter; per    |
     | bit a NOR4 merge and an output latch; replica sense -> RDONE |
     +--------------------------------+-----------------------------+
                                      Q[3:0]
```

## 2 Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock; A, D, CE and WE are sampled on its rising edge |
| CE | in | 1: a read or write cycle; 0: nothing moves but the clock input gates |
| WE | in | with CE = 1: 1 writes D at A, 0 reads A onto Q |
| A5..A0 | in | word address: A[5:2] the row, A[1:0] the word's column position |
| D3..D0 | in | write data |
| Q3..Q0 | out | read data; changes once per read, at the strobe, and holds through writes and idle cycles; drives 10 fF as characterised |
| VDD | supply | periphery, 0.57 to 0.66 V |
| VDDA | supply | array and replica column, the same voltage as VDD |
| VSS | supply | ground |

## 3 Operation and timing

A read: A, D, CE and WE pass latches that are open while CLK is low and the previous cycle has
ended, so the decoders and the column lines settle before the edge. On the rising edge the latches
close; the row's RWL and EVAL rise together (CLK to EVAL), the selected cells holding 0 discharge
their SBLs against the keepers, the replica column trips r times later than a nominal cell (cell and
sense, replica ratio r), and RDONE strobes the output latch (RDONE to SAE, SAE to Q). The cycle then
returns every line to idle (RDONE to cycle end). A write is timed by the same replica: RDONE ends
the word-line pulse (RDONE to WL fall). The next cycle may start once the cycle has ended.

The access equations of the model are:

    t_access = t_clk_eval + r * t_cell + t_rdone_sae + t_sae_q
    t_write  = t_clk_eval + r * t_cell + t_rdone_wlf      (the word holds D)
    t_cycle  = t_clk_eval + r * t_cell + t_rdone_end      (earliest next rising edge)

Timing at each corner (model table, runs M5 and S5; times in ns from the CLK pin at VDD/2, the inputs driven
by a small inverter pair; setup and hold the worst of A, D, CE and WE, both data values, found by
bisection on the control block with its decoders and drivers, schematic):

@TABLE timing@

Block delays behind the access (model table, run M5: the control bench and the column slice,
schematic, the slice with the extracted array's line loads; ns, r without unit):

@TABLE access_parts@

Access on the transistors (the read bench on the extracted array, run CI9): 10.93 ns at tt, 43.74 ns
at ss_cold, 3.91 ns at ff_hot, 19.54 ns at sf_cold, 6.21 ns at fs_hot (limit 60 ns). The model agrees
with the transistors within the 15 % of the specification at every corner (the model bench of run
CI9, with the table of runs M5 and S5: the model in Icarus against the same two reads, a near read
and then a far one, on the extracted macro):

| corner | transistors (ns) | model (ns) | error |
|---|---|---|---|
| tt | 10.92 | 11.44 | 4.8 % |
| ss_cold | 43.73 | 44.77 | 2.4 % |
| ff_hot | 3.91 | 4.14 | 5.9 % |
| sf_cold | 19.51 | 20.10 | 3.0 % |
| fs_hot | 6.21 | 6.55 | 5.6 % |

The model is slower than the transistors at every corner: its CLK to EVAL comes from the control
bench, whose lumped line loads and replica stand-in differ from the macro's, and its cell-and-sense
time from the column slice.

The cycle end is the control's idle (RDONE low, RDLB high, GO low, the input latches open again)
plus the decoders' and column lines' settling (the last of them within 10 % of its rail), the worse
of a read and a write, measured on the control bench. At 5 MHz the cycle is 200 ns; the longest
cycle end above (168.9 ns at ss_cold) leaves 31.1 ns of it. At tt and the hot corners the cycle ends
before CLK falls, and the latches then open only when CLK falls, so the figure there is an upper
bound for a 20 ns CLK high phase. Setup is longest at ss_cold (24.4 ns, the worst of A, D, CE and
WE), so an input launched on the falling CLK edge needs a CLK low phase of at least that; hold is at
most 5.9 ns (ss_cold).

A read after a CE = 0 cycle with a CLK low phase of only 20 ns before its edge, the case in which
the column lines rise after the edge (the read bench's cycle 10, far word, run CI9): 43.66 ns at
ss_cold against 43.74 ns for the far reads after normal phases (10.92 against 10.93 ns at tt, 3.906
against 3.907 at ff_hot, 19.49 against 19.54 at sf_cold, 6.202 against 6.205 at fs_hot).
It is not slower than a far read after a normal low phase: RWL and the replica that ends the read do
not wait for the column lines, and only EVAL does (by a few ns at ss_cold). The model gives every
read the access above and has no term of its own for this case. A rising edge before the
previous cycle has ended makes the model's Q (or the written word) unknown, as it would leave the
macro's. A self-test controller or any logic driving the pins should launch A, D, CE and WE on the
falling CLK edge, which gives them half a cycle (100 ns) of setup and hold.

![access against VDD](access_vs_vdd.png)

![SBL and Q in a read at ss_cold](read_waveform_ss_cold.png)

## 4 Energy and leakage

Energy at each corner (model table, run M5; from block benches: the control bench for the control,
the decoders, the write drivers, the pins and the array's row (16 cells, times 16 for the array's
standby), the column slice for the sense block in a read; each operation over its 200 ns window from
the input change half a cycle before its edge and the CE = 0 window after it, less a quiet CE = 0
window; standby: CE = 0 and CLK low, the sense block's share from the model bench's short macro
read, the only part not from a block bench):

@TABLE energy@

By part (fJ; model table, run M5):

@TABLE energy_parts@

Locked rows on the transistors (run CI9, extracted array): read energy 187.07 fJ at tt (energy bench,
one 200 ns window from the input change before the edge to the next; limit 200 fJ); average power at
5 MHz, alternating write and read, 1.11 uW at tt (limit 2 uW); standby leakage at ff_hot, the worst of
all-zeros, all-ones, CLK high and low, 0.555 uA (limit 2 uA). The model table counts each operation
whole: its window and the CE = 0 window after it, less a quiet CE = 0 window (which is the table's CE =
0 figure), so a cycle that ends past its window is not split between two windows (review finding
D8). From its block benches the model gives 195.7 fJ for the read at tt, 4.6 % over the energy
bench's 187.07 fJ: the control bench's lumped line loads and replica stand-in cost more than the
macro's (control 64.6 against 59.1 fJ, row decoder 26.5 against 23.2, column decoder 44.3 against
41.2), and the part of the read that falls after the energy bench's one window is counted. The
energy map (`make energy-map`, the design notes) splits the read energy at tt gate by gate.

![read energy against VDD](read_energy_vs_vdd.png)

## 5 Margins

| margin | condition | figure | limit | source, run |
|---|---|---|---|---|
| hold SNM, mean - 3 sigma of 50 samples | ss, 0.57 V, 0 C and 70 C | 231.5 mV (0 C), 218.0 mV (70 C) | min 60 mV | bitcell schematic with mismatch, CI9 |
| write margin, mean - 3 sigma of 50 samples | ss, 0.57 V, 0 C and 70 C | 50.5 mV (0 C), 94.4 mV (70 C) | min 40 mV (stretch) | bitcell schematic with mismatch, CI9 |
| write margin, mean - 3 sigma | sf_cold | 46.1 mV | min 0 mV (project) | bitcell schematic with mismatch, CI9 |
| half-selected cell SNM, mean - 3 sigma | ss_cold and fs_hot, 0.57 V, 0 and 70 C | 50.2 mV worst (fs, 70 C) | min 20 mV (project) | bitcell schematic with mismatch, CI9 |
| read-1 margin, 15 leaking cells with their stack nodes at 0 V | ff_hot, fs_hot at 0.66 V | 271.2 mV, 309.8 mV | min 100 mV | extracted array, CI9 |
| the same at 0.57 V | ff, fs, 70 C | 226.6 mV, 257.5 mV | min 100 mV (project) | extracted array, CI9 |
| read-0 margin (sense trip minus SBL at the strobe) | five corners | 343.6 mV (fs_hot) to 425.0 mV (ss_cold) | min 50 mV (project) | extracted array, CI9 |
| read-0 margin, column slice, mean - 3 sigma of 50 samples | ss_cold, sf_cold | 303.8 mV, 339.9 mV | min 30 mV (project) | schematic slice with the extraction's line loads, mismatch, CI9 |
| read-1 margin, column slice, mean - 3 sigma of 50 samples | ff_hot, fs_hot | 239.3 mV, 282.7 mV | min 30 mV (project) | as above, CI9 |
| replica-timed write under mismatch | ss_cold, sf_cold, 50 samples each | 0 errors in 100 | max 0 (project) | schematic slice, CI9 |

The keeper window (the column slice's keeper against a read stack, nominal devices): a read stack at
the sense trip carries 7.3 (sf_cold) to 26.5 (fs_hot) times the keeper's current (16.4 at tt; 18.1
at ss_cold, 16.6 at ff_hot) (run CI9, the model bench's column slice at each corner, schematic with the
extraction's line loads). The keeper's other side, against the column's leakage, is no longer a
useful ratio: with the RWL device next to SBL, a read-1 column's 16 cells draw a net current near
zero at the strobe (of either sign at tt and fs_hot), so the read-1 margin rows above judge it
directly (run M, on the circuits before the redraws, gave 4.8 to 10.6 times). The keeper's window is narrowest where leakage is
highest (fs_hot, ff_hot) for the first and where the stack is weakest against the pMOS keeper (sf_cold)
for the second; the read-1 and read-0 margins above are judged at exactly those corners.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row
applies. The control has no reset. At power-up it can come up part-way into a cycle, which then ends
by itself as a cycle does. The time that this takes is not characterised. At ss_cold with a 10 ns
supply ramp, the control was still not idle at the end of the first cycle, and a write on the first
rising edge after power-up was lost (one run of the whole macro from 0 V: the extracted array, the
periphery as schematic transistors, one mismatch sample; not one of the project's benches). Keep CE
low for at least the first two cycles after the supplies settle.

## 6 Layout

The array is drawn (`make layout`, `layout/tomxp_array.py`, klayout.db): the 9T cell 7.17 x 2.92 um,
tiled 16 x 16 with the replica column at the far end of the rows and a ring of dummy cells: 138.7 x
53.3 um (7,397 um2). The read stack is ordered SBL-[RWL]-X-[RBL]-Y-[QB]-VSS, so that only the
selected row's device sits on SBL. Metal2 carries the columns BL, BLB and SBL, Metal3 the rows WL and
RWL, Metal5 the column select RBL (and the replica's RRBL, held at VDDA) over each cell's read stack;
no SBL lies beside another SBL. The read stack's RWL and RBL devices are 0.20/0.25 um, its QB device
0.30/0.25 um. Line capacitances (wiring only, `make pex` in run CI9): RBL 12.08 fF, SBL 9.42 fF, RSBL
7.29 fF, RWL 23.64 fF, WL 28.37 fF, BL 10.15 fF. The drawn array passes the kit's KLayout DRC deck
with no marker and matches its schematic in LVS (3,078 devices), and Magic's capacitance extraction
gives 1853.4 fF of wiring (run CI9, `signoff/array.toml`). The periphery (control, decoders, write drivers, sense) is not
drawn: it is simulated as schematic transistors, and its area is not given here.

![the 9T cell](array_cell.png)

![an array corner](array_corner.png)

## 7 Self-test controller (March C-)

`rtl/tomxp_bist.sv` (synthesisable SystemVerilog, 59 flip-flops) runs March C- over the 64 words,
{up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)}, first with the background
0000/1111 and then with 0101/1010: 1280 macro cycles, 1285 CLK cycles from START to DONE (6.4 us at
5 MHz).

| pin | direction | function |
|---|---|---|
| CLK | in | the macro's clock |
| RST_N | in | asynchronous reset, active low, released through a two-stage synchroniser |
| START | in | from the production tester: a rising edge (through a two-stage synchroniser) starts a march |
| A, D, CE, WE | out | to the macro's pins, launched on the falling CLK edge; CE = 0 when no march runs |
| Q | in | from the macro, sampled on the rising edge after the macro's cycle |
| DONE, FAIL, FAIL_ADDR[5:0] | out | march complete; a read differed; the first failing address (held until the next start) |

Launching on the falling edge gives the macro's pins half a cycle (100 ns) of setup and hold against
the rising edge that samples them (review finding R10); the macro's own setup and hold are in
section 3. The controller sits in the macro's 0.6 V domain.

Benches (Icarus, on the model at each of the five model corners; run B and CI): the self-checking
bench passes on two good arrays and catches a stuck-at-0 and a stuck-at-1 cell, a transition fault
(a cell that can't go from 0 to 1), an address-decoder fault (a write that also lands on another
word) and a coupling fault (a write that inverts a bit of another word), each with its first failing
address (37, 37, 12, 44 and 6), at each model corner: failures = 0 over both good arrays and the five
faults. The reset test (reset at power-up, after a failing march, and three times in
the middle of a march, then a passing march each time) sees no X or Z on any output: reset_failures = 0.

Stock OpenROAD flow (`flow/run_flow.py`, OpenROAD-flow-scripts with `sg13g2_stdcell`, run B and
CI): routed with 0 DRC violations at a 200 ns clock; worst setup slack 38.09 ns at the slow corner,
worst hold slack 0.086 ns at the fast corner (run B). **The kit's standard cells are characterised at 1.08 V (slow) and 1.32 V (fast)
only**, so the controller's timing is judged at those two corners, with 5 % derates early and late
on cells and nets. At 0.6 V its gates are several times slower, and the flow cannot time it there
(no Liberty below 1.08 V; a `tool:` row on the pending list). An own check stands in (bench
bistpath; its figures here from run CI9 at ss_cold and ff_hot on the flow's paths, with the model
table of runs M5 and S5): the flow's worst paths, committed in `flow/bistpath_paths.txt` and compared with
each flow run (row bist_paths), are rebuilt from the kit's transistor netlists with their routed wire
and fan-out loads, clock tree and capturing flop, and simulated. At ss, 0.57 V, 0 C the worst
register-to-register path (read data to FAIL_ADDR) leaves 38.9 % of the 100 ns half cycle spare,
and the paths to the macro's pins (launched on the falling edge, with the macro's setup from the
model table) more; at ff, 0.66 V, 70 C the shortest hold path keeps 103 % of its delay over the
capturing flop's hold (rows bist_setup_0v6 and bist_hold_0v6, each at least 20 %). Wire resistance
is left out (each net is one capacitor).

## 8 Model

`model/tomxp.sv` is a timed real-number SystemVerilog model of the macro for a chip's simulations.
Instantiate `tomxp #(.CORNER("ss_cold"))` with the pins above (no supply pins). It reads its
parameters from `model/tomxp_corners.svh` (`make model` writes it; keep both on the include path).
It writes D at t_write after the edge, drives Q with the word at t_access, drives Q (or the word
written) to X on a setup or hold violation at its pins or on a cycle that starts before the previous
one has ended, and keeps `energy_fj`, the energy used up to the last clock edge (each cycle's
energy from the table, and the standby current times VDD for any time beyond 200 ns between edges).
It does not check the power-up condition.
Its array `mem[0:63]` may be read and written by a bench.

## 9 Runs made and not made

Made, and named above: CI9 (the whole sign-off on a fresh clone: the transistor rows, the model
rows, the cycle-end check, the bistpath check), M5 (`make model`'s simulations: the model bench and
the control bench at the five corners), S5 (`make setuphold`: the setup and hold search at the five
corners on this release's control), C2 (`make curves`: 24 sweep points and one ss_cold waveform,
2026-12-25 to 26, on this release's circuits), B (`make bist`). The README lists the runs of the
releases before.

Not made, plainly:
- The periphery is not drawn: every figure but the array's is on schematic periphery; no periphery
  area is given.
- The column-slice Monte Carlo rows (read margins, write) run on slices with the extraction's line
  loads, not on the extracted array itself; their unread rows are merged into one stack (or one held
  cell) a column, each with its own RWL device where the column's leakage is judged.
- The model's setup and hold are found on the control block (schematic, with lumped line loads), not
  on the whole macro; CI does not rerun that search (about 20 CPU minutes a corner), so the committed
  table's setup and hold are checked only when `make setuphold` runs (after a change to the control,
  the decoders, the write drivers or the search).
- The model's standby current takes the sense block's share from the short macro read's tail, not
  from a block bench; at ff_hot the model's standby (0.452 uA) is under the leak bench's 0.555 uA
  (section 4): the control bench lumps the other rows' bit-line leakage into the write drivers.
- The controller's timing is closed by the flow at the kit's 1.08 V and 1.32 V standard-cell corners
  only; at 0.6 V, where it runs, an own check stands in (section 7): its worst paths simulated from
  the kit's transistor netlists, not a full timing analysis.
- Power-up from 0 V is not characterised. Every bench starts the control at idle, and the case in
  section 5 fails.
- No stability or start-up row applies (section 5).
