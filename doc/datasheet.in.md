# tomxp datasheet: 256-bit (64 x 4) near-threshold SRAM macro, IHP SG13G2

Every figure names the run that made it and whether it comes from the schematic, the extracted
layout or the model. Runs: **CI2** is the sign-off as `.ci/run` ran it on a fresh clone of commit 526f077 (the
circuits are the same in this release; the README names the later CI runs); **M** is `make model` (the model bench at the five corners: the array's
extraction with the periphery's schematic, and the model in Icarus; run M2, `make model` on a fresh
clone of a later commit with the control bench and the current setup and hold search, gave every
figure of the table again to the last digit); **C** is `make curves` (the
read and energy benches on the extracted array at typical process, swept in VDD and temperature);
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

Timing at each corner (model table, run M; times in ns from the CLK pin at VDD/2, the inputs driven
by a small inverter pair; setup and hold the worst of A, D, CE and WE, both data values, found by
bisection on the control block with its decoders and drivers, schematic):

@TABLE timing@

Block delays behind the access (model table, run M: the control bench and the column slice,
schematic, the slice with the extracted array's line loads; ns, r without unit):

@TABLE access_parts@

Access on the transistors (the read bench on the extracted array, run CI2): 10.94 ns at tt, 40.98 ns
at ss_cold, 4.01 ns at ff_hot, 18.44 ns at sf_cold, 6.39 ns at fs_hot (limit 60 ns). The model agrees
with the transistors within the 15 % of the specification at every corner (run M: the model in Icarus
on the read bench's pattern against the same pattern on the extracted macro in the model bench):

| corner | transistors (ns) | model (ns) | error |
|---|---|---|---|
| tt | 11.03 | 11.89 | 7.9 % |
| ss_cold | 41.20 | 45.02 | 9.3 % |
| ff_hot | 4.04 | 4.38 | 8.6 % |
| sf_cold | 18.47 | 19.29 | 4.4 % |
| fs_hot | 6.44 | 7.10 | 10.3 % |

The model is slower than the transistors at every corner: its CLK to EVAL comes from the control
bench, whose lumped line loads and replica stand-in differ from the macro's, and its cell-and-sense
time from the column slice.

At 5 MHz the cycle is 200 ns; the longest cycle end above (121 ns at ss_cold) is inside it. Setup is
longest at ss_cold: 23.9 ns for WE and 20.9 ns for the column address (the RBL rise counts in it),
so an input launched on the falling CLK edge needs a CLK low phase of at least that; hold is at most
6.6 ns (D, whose latches close a gate after the address latches; D's setup is negative). A rising edge before the
previous cycle has ended makes the model's Q (or the written word) unknown, as it would leave the
macro's. A self-test controller or any logic driving the pins should launch A, D, CE and WE on the
falling CLK edge, which gives them half a cycle (100 ns) of setup and hold.

![access against VDD](access_vs_vdd.png)

![SBL and Q in a read at ss_cold](read_waveform_ss_cold.png)

## 4 Energy and leakage

Energy at each corner (model table, run M; the whole macro on the extracted array, periphery
schematic; each over one 200 ns cycle from the input change half a cycle before its edge, VDD,
VDDA and the charge that the pins take; read: the larger of reading 0000 after 1111 and 1111 after
0000, the energy bench's data; write: a word written over its inverse; standby: CE = 0 and CLK low,
1 us after 2 us of settling, with the model deck's stored data):

@TABLE energy@

By part (fJ; model table, run M):

@TABLE energy_parts@

Locked rows on the transistors (run CI2, extracted array): read energy 238.5 fJ at tt (energy bench; limit 200 fJ: **not
met**, three recorded attempts, on the pending list); average power at 5 MHz, alternating write and
read, 1.30 uW at tt (limit 2 uW); standby leakage at ff_hot, the worst of all-zeros, all-ones, CLK high
and low, 0.557 uA (limit 2 uA). The model deck's read (0000 after 1111, at other column positions)
gives 237.9 fJ at tt, within 0.3 % of the energy bench. At ss_cold a read's cycle ends 121 ns after
its edge, past the end of its energy window (100 ns after the edge): the restore of its SBLs falls
into the next cycle's window, so the model table's ss_cold read energy is low and its CE = 0 cycle
(59.2 fJ, against 8.1 fJ at sf_cold) high by about the same amount; their sum is right. The window
is the energy bench's definition (from the input change before the edge to the next one).

![read energy against VDD](read_energy_vs_vdd.png)

## 5 Margins

| margin | condition | figure | limit | source, run |
|---|---|---|---|---|
| hold SNM, mean - 3 sigma of 50 samples | ss, 0.57 V, 0 C and 70 C | 231.5 mV (0 C), 218.0 mV (70 C) | min 60 mV | bitcell schematic with mismatch, CI |
| write margin, mean - 3 sigma of 50 samples | ss, 0.57 V, 0 C and 70 C | 50.5 mV (0 C), 94.4 mV (70 C) | min 40 mV (stretch) | bitcell schematic with mismatch, CI |
| write margin, mean - 3 sigma | sf_cold | 46.1 mV | min 0 mV (project) | bitcell schematic with mismatch, CI |
| half-selected cell SNM, mean - 3 sigma | ss_cold and fs_hot, 0.57 V, 0 and 70 C | 50.2 mV worst (fs, 70 C) | min 20 mV (project) | bitcell schematic with mismatch, CI |
| read-1 margin, 15 leaking cells with their stack nodes at 0 V | ff_hot, fs_hot at 0.66 V | 272.6 mV, 308.7 mV | min 100 mV | extracted array, CI |
| the same at 0.57 V | ff, fs, 70 C | 227.5 mV, 256.6 mV | min 100 mV (project) | extracted array, CI |
| read-0 margin (sense trip minus SBL at the strobe) | five corners | 340.3 mV (fs_hot) to 437.6 mV (ss_cold) | min 50 mV (project) | extracted array, CI |
| read-0 margin, column slice, mean - 3 sigma of 50 samples | ss_cold, sf_cold | 305.2 mV, 330.7 mV | min 30 mV (project) | schematic slice with the extraction's line loads, mismatch, CI |
| read-1 margin, column slice, mean - 3 sigma of 50 samples | ff_hot, fs_hot | 210.0 mV, 258.3 mV | min 30 mV (project) | as above, CI |
| replica-timed write under mismatch | ss_cold, sf_cold, 50 samples each | 0 errors in 100 | max 0 (project) | schematic slice, CI |

The keeper window (the column slice's keeper against the column's leakage and against a read
stack, nominal devices): the keeper at the sense trip carries 4.8 (fs_hot) to 10.6 (sf_cold) times the
current that a read-1 column's 16 cells draw at the strobe (6.9 at tt), and a read stack at the trip
carries 9.2 (sf_cold) to 32.2 (fs_hot) times the keeper's current (20.0 at tt) (run M, the column
slice at each corner, nominal devices, schematic with the extraction's line loads). The keeper's window is narrowest where leakage is
highest (fs_hot, ff_hot) for the first and where the stack is weakest against the pMOS keeper (sf_cold)
for the second; the read-1 and read-0 margins above are judged at exactly those corners.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row
applies; its one power-up condition is that one CLK low phase brings the control to idle (every bench
starts with one CE = 0 cycle).

## 6 Layout

The array is drawn (`make layout`, `layout/tomxp_array.py`, klayout.db): the 9T cell 7.12 x 2.92 um,
tiled 16 x 16 with the replica column at the far end of the rows and a ring of dummy cells: 137.7 x
53.3 um (7,346 um2). Metal2 carries the columns (BL, BLB, SBL, RBL), Metal3 the rows (WL, RWL); no
SBL lies beside another SBL. The drawn array passes the kit's KLayout DRC deck with no marker and
matches its schematic in LVS (3,078 devices), and Magic's capacitance extraction gives 1851.8 fF of
wiring (run CI2, `signoff/array.toml`). The periphery (control, decoders, write drivers, sense) is not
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
on cells and nets; at 0.6 V its gates are several times slower, which the 200 ns clock and the port
budgets (60 ns at the macro's pins, 40 ns of each half cycle left to the logic) are meant to cover,
but no timing at 0.6 V has been run.

## 8 Model

`model/tomxp.sv` is a timed real-number SystemVerilog model of the macro for a chip's simulations.
Instantiate `tomxp #(.CORNER("ss_cold"))` with the pins above (no supply pins). It reads its
parameters from `model/tomxp_corners.svh` (`make model` writes it; keep both on the include path).
It writes D at t_write after the edge, drives Q with the word at t_access, drives Q (or the word
written) to X on a setup or hold violation at its pins or on a cycle that starts before the previous
one has ended, and keeps `energy_fj`, the energy used up to the last clock edge (each cycle's
energy from the table, and the standby current times VDD for any time beyond 200 ns between edges).
Its array `mem[0:63]` may be read and written by a bench.

## 9 Runs made and not made

Made, and named above: CI2 (the whole sign-off on a fresh clone, the transistor rows), M (`make
model`: the model bench and the setup and hold search at the five corners; M2 the same with the
control bench, on a fresh clone, every table figure equal), C (`make curves`: 24
sweep runs and one ss_cold waveform, 2026-12-24, about 35 minutes), B (`make bist`). The README lists
the later CI runs of this release and their verdicts.

Not made, plainly:
- The read energy limit (200 fJ at tt) is not met: 238.5 fJ (energy bench, extracted, CI2).
- The periphery is not drawn: every figure but the array's is on schematic periphery; no periphery
  area is given.
- The column-slice Monte Carlo rows (read margins, write) run on slices with the extraction's line
  loads, not on the extracted array itself.
- The model's setup and hold are found on the control block (schematic, with lumped line loads), not
  on the whole macro; CI does not rerun that search (about 19 CPU minutes a corner), so the committed
  table's setup and hold are checked only when `make model` is run.
- The controller's timing is closed at the kit's 1.08 V and 1.32 V standard-cell corners only; none
  at 0.6 V, where it runs.
- No stability or start-up row applies (section 5).
