==================
tomxp review table
==================

Each finding of the reviews of tomxp, with the test or run that shows it fixed, its figure, the run
that made the figure, and what is still open. "Run" names the bench and corner of
``signoff sim signoff/tomxp.toml BENCH --corner C``; **S2** is the whole sign-off of the corners step,
``signoff run signoff/tomxp.toml`` (2026-12-24), whose macro benches simulate the drawn array's
extraction (Magic's capacitance, couplings under 0.1 fF split to ground; the README says why), and
**CI** the same sign-off as ``.ci/run`` runs it on a fresh clone. Figures marked "extracted" come from
the extracted array in the whole macro, "schematic" from schematic blocks (the block benches and
the Monte Carlo slices), "model" from the timed SystemVerilog model. Each finding gives its failing
case and its severity as its review rated it; only the review of the energy release rated them.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1

   * - finding
     - failing case
     - severity
     - fix in the design
     - test
     - figure
     - run
     - still open
   * - R1 replica stack always on
     - idle and most of every cycle: the precharger and an always-on replica stack conduct, about 1 uA at tt (60-300 fJ a cycle) and several uA at ff_hot (standby limit 2 uA)
     - not rated by its review
     - replica cell in the array, its stack gated by the row's RWL and by RRBL, both low outside the evaluate window; no static path in idle
     - leak at ff_hot, energy at tt, both on the whole macro with the replica column
     - read_fj = 238.5 fJ at tt (replica included); standby 0.557 uA at ff_hot (limit 2)
     - S2 (extracted)
     - read energy over its limit (on signoff/pending)
   * - R2 replica did not track the SBL
     - a replica in the control, with no SBL wire and started at precharge release, trips 30-50 % early at every corner; a weak mismatched cell's 0 is latched as 1
     - not rated by its review
     - replica column inside the array at the far end of the rows, fired by the real RWL, sensed by a copy of the data sense column with 12 um of extra drain on RSBL; r = 1.5 at ss_cold
     - read prints bit_errors and read0_margin_mv at every corner; readmc (read 0 at ss_cold and sf_cold, read 1 at ff_hot and fs_hot, 50 samples each)
     - read: bit_errors 0 and read-0 margin 340.3 to 437.6 mV at the five corners; readmc mean - 3 sigma of 50 samples: read 0 305.2 (ss_cold), 330.7 mV (sf_cold); read 1 210.0 (ff_hot), 258.3 mV (fs_hot); r = 1.51 nominal at ss_cold
     - S2
     - -
   * - R3 keeper window at 0.66 V only
     - fs, 70 C, 0.57 V: a keeper window of 3 set at 0.66 V falls to about 1.3-1.5, so a 1 can read as 0 inside the specified range
     - not rated by its review
     - keeper (minimum switch plus 0.15/3.0 limiter) checked at 0.57 V too
     - project row read1_margin_low_supply: sbl at ff_hot and fs_hot, 0.57 V
     - read-1 margin at 0.57 V: 227.5 mV (ff_hot), 256.6 mV (fs_hot); at 0.66 V: 272.6 and 308.7 mV
     - S2 (extracted)
     - -
   * - R4 write half-select and sf writability
     - 12 half-selected cells of a written row sit in the 6T read condition at 0.57 V (read SNM about its 3 sigma spread, worst at fs); a 2:1 cell fails to write at sf_cold
     - not rated by its review
     - cell ratios from the device bench (access/pull-up 4.3:1 at sf_cold, pull-down/access 1.6:1 at fs, 0.57 V)
     - project rows halfsel_snm and write_margin_sf (DC, 50 samples); writemc_errors (transient write under mismatch, second review case 2)
     - half-select SNM mean - 3 sigma 50.2 mV (fs_hot, 70 C, 0.57 V); write margin at sf_cold 46.1 mV; writemc 0 errors in 100 samples (ss_cold, sf_cold), slowest flip 10.3 ns before WL falls (sf_cold)
     - S2 (schematic)
     - -
   * - R5 checkerboard blind to bit order
     - a swapped Q, D or merge wire passes the function row, since every checkerboard word is 0000 or 1111
     - not rated by its review
     - one bus order everywhere; func adds 0101 and 0011, read reads 0101 and 1010
     - deliberate test bug ``tests/faults/swap_q_bits.patch`` (Q1 and Q0 swapped in the top) must fail function_typical (func at tt)
     - read bit_errors 0 clean at all five corners; the fault swap_q_bits is caught (faults 1 of 1)
     - S2
     - -
   * - R6 stack nodes X draw charge after release
     - a read at another column position leaves X at 0 V in QB = 1 cells; under the next read of that column X charges from SBL, 30-60 mV by the strobe
     - not rated by its review
     - RBL rises first, in the low phase, under precharge; keeper covers the creep
     - sbl with every X node of the read columns at 0 V (the row's worst case)
     - read-1 margin 272.6 mV (ff_hot), 308.7 mV (fs_hot) with every X node of the read columns at 0 V
     - S2 (extracted)
     - -
   * - R7 selected SBLs couple onto floating neighbours
     - a full-swing neighbour pulls a floating unselected SBL down about 95 mV through about 3 fF (droop limit 20 mV)
     - not rated by its review
     - per-column precharge, released only while the column's RBL and EVAL are high; drawn track order with no two SBLs side by side
     - energy's sbl_droop_mv on the extracted array
     - sbl_droop_mv = 1.10 (limit 20)
     - S2 (extracted)
     - -
   * - R8 budget missed the timing nets
     - PREB, SAE, RWLEN and RBLEN missing from the budget (about 30 fJ) and RBL at 37-60 fF a line: 205-290 fJ a read
     - not rated by its review
     - parts printed by block through the top's per-block VDD branches
     - energy prints VDD, VDDA, input and block parts
     - reading 0000: control 70.7, column decoder 66.5, sense 67.4, row decoder 23.8, pins 8.3, array supply 1.1, write drivers 0.7 fJ
     - S2 (extracted)
     - the total is over 200 fJ (on signoff/pending, three attempts in the design notes)
   * - R9 write energy and power
     - a 2:1 cell fails to write at sf_cold; at ratios that write, 12 half-selected cells draw 60-110 uA for the WL pulse: 240-530 fJ a write (budget 170)
     - not rated by its review
     - WL ended by the replica in writes too; func prints the slowest flip against WL's fall
     - power prints e_write_fj, e_read_fj, wl_pulse_ns; func prints flip_slack_ns
     - power at tt: write 329.4 fJ, read 190.6 fJ, WL pulse 8.5 ns, 1.30 uW (limit 2); func: slowest flip 2.1 ns (ff_hot) to 17.8 ns (ss_cold) before WL falls, 0 bit errors at all five corners
     - S2 (extracted)
     - -
   * - R10 self-test launched on the sampled edge
     - the controller changes A, D, CE and WE a few hundred ps after the rising edge that the macro samples later: each March operation lands on the next address
     - not rated by its review
     - the controller (rtl/tomxp_bist.sv) launches A, D, CE, WE on the falling CLK edge and samples Q on the next rising edge; the model turns Q (or the written word) to X on a setup or hold violation, including a change in the edge's own time step
     - setuphold bench (bisection on the control block, both sides of the edge, both data values) at the five corners; the bist benches count the model's violations
     - setup at most 23.9 (WE, ss_cold) ns and hold at most 6.6 (D, ss_cold) ns over the five corners (the worst of A, D, CE, WE), against 100 ns of each from the falling-edge launch; bist failures 0 and model violations 0 at every model corner
     - M (setuphold, schematic control); B and CI3 (bist)
     - fixed
   * - R11 impossible energy pattern
     - every cell QB = 1 and a read after a read of the opposite data cannot both hold, so Q never toggles
     - not rated by its review
     - one 1111 word at address 0, the rest 0; read_fj the larger of 0000 after 1111 and 1111 after 0000
     - energy prints q_toggles
     - q_toggles = 4
     - S2 (extracted)
     - -


Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - held for the plan?
     - what was done
     - run
     - state
   * - 1. A level clear while CLK is low aborts a cycle with a short CLK high phase
     - a 20 ns CLK high phase: the level clear of the low phase ends the cycle that the edge started
     - not rated by its review
     - held: the plan cleared the one-shot's state while CLK was low
     - GO is a register with D tied high, reset only by END2 (RDONE caught, EVAL fallen); its master reloads only while CLK is low. Project row function_short_clock: the read bench's writes and reads at ss_cold with a 20 ns and a 180 ns CLK high phase; the ctrl bench's short-phase cycles
     - read at ss_cold with a 20 ns and a 180 ns CLK high phase: 0 bit errors each (extracted, CI); ctrl bench short-phase cycles: errors 0 at tt, ss_cold, ff_hot
     - fixed
   * - 2. No bench shows that the replica-timed write pulse flips a mismatched cell
     - a mismatched cell not flipped inside the replica-timed WL pulse at the slow corners, seen by no bench
     - not rated by its review
     - held: func had no mismatch, wm is DC, readmc only reads
     - writemc: a column slice with the write drivers and the replica path writes each value over its opposite and reads it back, 50 fixed-seed samples; project row writemc_errors at ss_cold and sf_cold; r chosen from readmc and writemc together
     - writemc_errors 0 in all 100 samples (CI); nominal ss_cold: flip 31.7 ns before WL falls, WL pulse 41.1 ns
     - fixed
   * - 3. Rows marked extracted could run on the schematic array without wire load
     - the top included the schematic array, so rows marked extracted ran with no wire load
     - not rated by its review
     - held: the top included the schematic array
     - the top no longer includes tomxp_array; signoff supplies the drawn array's extraction; benches/array_check.py, after every macro bench, voids the run when tomxp_array is defined other than once or carries no capacitance
     - every macro run in the CI: array_definitions = 1, array_wire_ff = 2032.4 (the reduced netlist counts each split coupling at both ends; Magic extracted 1851.8 fF); the check run by hand on a schematic-array deck (0 fF) and on a deck with two definitions: exit 1 both
     - fixed
   * - 4. CI does not run the benches behind the model's energy and leakage at most corners
     - the model's energies and leakage at most corners came from runs that CI did not repeat
     - not rated by its review
     - held for the plan's model table
     - the model bench runs in CI at all five corners: the column slice (the cell, replica and strobe-to-Q parts), the model deck on the extracted macro (energy by part, the CE = 0 cycle, standby current), the model in Icarus; project row model_table fails when a committed figure differs from the one just built by more than 2 % (times 0.05 ns); the control's part of the table is checked on the control bench's own runs at the five corners (project row ctrl_table, the same 0.05 ns), and the model bench takes it from the committed table; ctrl_table (about 2 minutes a corner) is the row that the planted fault sae_driver_narrow must fail. Setup and hold are not rerun in CI (about 19 CPU minutes a corner): they are checked only by make model
     - model_table and ctrl_table at CI3 (README); the fault sae_driver_narrow (CI3)
     - fixed, setup and hold aside


Review of the first cut (the corners step's six points)
-------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - point
     - failing case
     - severity
     - what was done
     - test
     - figure
     - run
     - state
   * - 1. Access 147.8 ns at ss_cold (limit 60)
     - ss_cold: the stack starts 48 ns after CLK, cell and sense take 50 ns, RDONE to Q 27 ns: access 147.8 ns
     - not rated by its review
     - read stack at 0.30/0.25; inputs latched and decoded in the CLK low phase, two gates from CLK to RWLEN; control nMOS at L = 0.18; SAE two gates after RDONE; r = 1.5 from both Monte Carlo benches
     - locked row read_access at all five corners (extracted)
     - 40.98 ns at ss_cold, 18.44 sf_cold, 10.94 tt, 6.39 fs_hot, 4.01 ff_hot (limit 60)
     - S2 (extracted)
     - met
   * - 2. EVAL rose before RBL; SBL overshoot 0.77 V at tt
     - EVAL released the SBLs before RBL rose (9.0 against 9.8 ns at tt): read-1 SBLs kicked to 0.77 V
     - not rated by its review
     - RBL and RRBL rise in the low phase; EVAL also waits for RDY (RREN delayed) when the low phase is short
     - project rows sbl_overshoot (all corners) and sbl_overshoot_short_low (ss_cold, ff_hot, 20 ns low phase), at most 30 mV
     - overshoot 1.1 to 2.6 mV at the five corners; 2.28 mV (ff_hot) and -1.5 mV (ss_cold) with a 20 ns low phase (limit 30)
     - S2 (extracted)
     - met
   * - 3. Read energy 233 fJ at tt (limit 200)
     - every read-0 swung its SBL fully and the control took 66.5 fJ against 30: 233 fJ at tt
     - not rated by its review
     - three attempts (design notes): control gates halved, the latch-based control with an earlier strobe and a lighter replica, the widest control and latch devices narrowed
     - locked row read_energy (extracted)
     - 238.5 fJ at tt (limit 200)
     - S2 (extracted)
     - missed: on signoff/pending with its best figure
   * - 4. Benches drove the pins from ideal sources
     - ideal sources on the pins: no driver energy, ideal edges
     - not rated by its review
     - every input pin of every macro bench, the ctrl bench and the periph bench is driven through an sg13_lv inverter pair (tb_buf) on its own supply, through an ammeter; Q keeps 10 fF
     - the benches' own text; the pins' energy is counted (energy's e_in part)
     - the pins take 8.3 fJ of the 0000 read at tt
     - S2 (extracted)
     - fixed
   * - 5. CI took 61 minutes (bar 45)
     - CI took 61 minutes against the 45-minute bar
     - not rated by its review
     - 20 ns step limit in place of 1 ns; rshunt for the near-floating nodes that stopped the solver; the reduced extraction (couplings under 0.1 fF to ground); the read-1 bench's second run moved out of CI; the trip sweep of readmc halved; each bench's CPU time in the README
     - the whole sign-off's wall time on 8 cores
     - CI1 (commit 829554f): 48.6 minutes, SIGNOFF OPEN, every failing item on signoff/pending
     - CI
     - met: CI2 (commit 526f077) took 42.4 minutes after the read-1 Monte Carlo was halved and the array's sign-off run beside the macro's; CI1 had taken 48.6
   * - 6. Decoders and write drivers typed gate by gate; documents in two folders
     - the row decoder's 312 devices typed one by one, without size reasons
     - not rated by its review
     - tomxp_rowdec, tomxp_coldec and tomxp_wdrv written as gate subcircuits with their size reasons once and one instance a row, position or column; every document in ``doc/``, the review table here
     - reading the files
     - -
     - -
     - fixed


Review of the changed plan
--------------------------

One fresh reviewer read the plan changes (the plan changes document) against the specification
before they were built.

.. list-table::
   :header-rows: 1

   * - finding
     - failing case
     - severity
     - what was done
     - test
     - figure
     - run
     - state
   * - F1 access about 85 ns at ss_cold with the change as first written (CLK to GO 20.8, GO to RBLEN 12.2, RBLEN to RBL 7.3, EVAL to RSO 18.4, RDL to SAE 15.2 ns)
     - the change as first written: about 85 ns of access at ss_cold
     - not rated by its review
     - RBL and RRBL rise in the low phase, not after the edge; L = 0.18 on the critical paths; an access budget in the plan (18 + 22 + 5 + 6 = 51 ns)
     - read_access at ss_cold
     - 40.98 ns at ss_cold (limit 60)
     - S2 (extracted)
     - met
   * - F2 RBL before EVAL by a delay chain fails at ff_hot
     - at ff_hot a fixed delay chain lets EVAL release SBLs before RBL has settled
     - not rated by its review
     - RBL rises in the low phase; where the low phase is too short, EVAL waits for RDY
     - sbl_overshoot_short_low at ss_cold and ff_hot with a 20 ns low phase
     - 2.28 mV (ff_hot) and -1.5 mV (ss_cold) with a 20 ns low phase (limit 30)
     - S2 (extracted)
     - met
   * - F3 the latches reopen when GO falls while the enables are still up
     - GO falls while the enables are up: the latches reopen and pass the next inputs into a running cycle
     - not rated by its review
     - the latches open only when the one-shot is idle (GO low, RDL and RDONE low) and CLK is low
     - ctrl bench: inputs change 5 ns after CLK falls while the cycle may still run; lines judged at RDONE
     - errors = 0 at tt, ss_cold and ff_hot (lines, DIN and pulse counts at each cycle, short-phase cycles included)
     - ctrl at tt, ss_cold, ff_hot (schematic)
     - met
   * - F4 energy window from edge to edge misses the low-phase work
     - a window from edge to edge leaves out the low phase's predecode and RBL rise
     - not rated by its review
     - each read's window runs from the input change before its edge to the next one
     - energy and power benches
     - read_fj 238.5 fJ over the window from the input change before the edge to the next; power 1.30 uW
     - S2 (extracted)
     - fixed
   * - Q1 EVAL fell before SAE in the first cut (0.17 ns at tt, 0.67 ns at ss_cold)
     - precharge returned while the output latch still sampled (EVAL 0.17 ns before SAE at tt)
     - not rated by its review
     - SAE falls first; EVAL two gates after it
     - ctrl bench errors (EVAL falling before SAE counts one) and t_sae_eval_min_ns
     - SAE falls before EVAL by at least 2.04 ns (tt), 8.61 ns (ss_cold), 0.73 ns (ff_hot); errors = 0
     - ctrl at tt, ss_cold, ff_hot (schematic)
     - met
   * - Q2 CE = 0 with a simultaneous address change may move the predecoders once
     - CE = 0 with an address change moves the predecoders once in an idle cycle
     - not rated by its review
     - the plan states the exception; the CE pin closes the latches with CLK
     - ctrl bench's CE = 0 cycles (e_idle_ctrl_fj)
     - a CE = 0 cycle takes 0.77 fJ in the control at tt (0.62 at ss_cold, 7.8 at ff_hot, mostly leakage)
     - ctrl at tt (schematic)
     - accepted as stated in the plan

Review of the closed macro: the read energy
-------------------------------------------

The macro with every row met but the read energy was read as a designer would, its energy bench
re-run with every periphery gate on its own supply branch, and an 8T variant simulated beside it;
one reviewer then read the plan for closing the read energy. Eleven findings.

.. list-table::
   :header-rows: 1

   * - finding
     - failing case
     - severity
     - what was done
     - test
     - figure
     - run
     - state
   * - D1 each discharged SBL undershot to -198 mV when RBL fell (RSBL to -146 mV)
     - read of 0000 at tt, extracted: each discharged SBL to -0.198 V as RBL falls, the precharge then restoring 0.8 V (about 8 fJ a read)
     - not rated by its review
     - read stack ordered SBL-[RWL]-X-[RBL]-Y-[QB]-VSS in the one drawn core, the replica and the dummy (schematic, layout, the column slice's stack copy)
     - project row sbl_undershoot (read bench, every corner, max 50 mV below VSS); the droop row for its cost
     - undershoot at most 19.55 mV below VSS (fs_hot; 17.76 tt, 18.74 ss_cold, 8.24 ff_hot, 17.36 sf_cold; -198 mV at tt before); droop 1.10 mV at tt (limit 20)
     - CI7 (extracted)
     - met
   * - D2 the replica swung fully in every cycle (28.9 fJ a read)
     - RRBL high and RSBL down to -0.146 V long after RDONE: 28.9 fJ a read by the map
     - not rated by its review
     - the array's RRBL held at VDDA at the top, so no RRBL line swings; RSBL's precharge on RPRE (RREN through a small buffer), high until ARM falls after RWL; the logic route (RRBL = RREN and not RDL) tried first: no saving, and a control bench error (design notes, attempt 4)
     - function and read rows at every corner; the read bench prints rsbl_min_mv and sae_width_ns; r chosen again from the 50-sample readmc at ss_cold
     - RSBL at least -10.9 mV (fs_hot; -146 mV before); SAE 1.13 ns (ff_hot) to 16.8 ns (ss_cold) wide; read bit errors 0 at every corner; the RPRE buffer 2.50 fJ (EM7) against the RRBL buffer's 10.65
     - CI7 (extracted); EM7
     - met
   * - D3 the control took 70.7 fJ a read against a budget of 30
     - energy at tt, every address bit changing: the control 70.7 fJ against its budget of 30
     - not rated by its review
     - control gates off the timed paths lighter (SB's pMOS by input, M, MB, END2, ARST, RGO), the RRENB gate removed (RDL reset by one AOI21), RWLEN's driver and the row gates' enable inputs lighter, EVALB's GO and RDY pMOS 0.15, the CA latch outputs and the column decoder's CA inputs lighter, the Q driver 0.90/0.35; then GO sets ARM, so RREN, RBLEN, WEN and RDL's reset take ARMB alone (no GOB loads), WEN's series pMOS 0.60, EVALB's nMOS 0.45, a lighter RDL latch and SAEB; the row enable not moved into the predecoder
     - energy bench's control part; read access at ss_cold; ctrl bench at every corner and at 0.57 V, 70 C; function and read rows
     - control 57.3 fJ (70.7 before), read energy 185.0 fJ at tt; read access 43.62 ns at ss_cold (limit 60; the read-energy issue's 50)
     - CI7 (extracted); design notes, attempts 8, 11, 13, 14 to 17
     - read energy met; the control's part still over the plan's budget of 30 fJ
   * - D4 the RBL lines' wire carried most of the column decoder's energy (17.3 fF each)
     - the 8T variant still spends 44.1 fJ in the column decoder: each RBL has 17.3 fF of wire
     - not rated by its review
     - RBL and RRBL on Metal4 over each cell's read stack, off the Metal2 track 0.32 um from the next BL; then on Metal5 over a Via1-Via4 stack with the via pads moved (the cell 7.17 um wide); RSBL keeps the data SBL's neighbours (drawn as a data column)
     - the extraction's line capacitances (README); readmc at ss_cold
     - RBL 12.08 fF (17.29 on Metal2, 12.63 on Metal4), next BL coupling 1.30 fF (6.63); read energy's column decoder part 40.9 fJ (66.5)
     - make pex; CI7 (extracted; readmc on the schematic slice)
     - met
   * - D5 a narrower RBL device breaks the replica's timing margin
     - readmc at ss_cold, 50 samples: settling before SAE estimated at -3 ns (0.15 um) and -0.5 ns (0.22 um) at mean - 3 sigma
     - not rated by its review
     - the RWL and RBL read devices narrowed to 0.20/0.25 (QB device 0.30/0.25) with r chosen again from the 50-sample readmc at ss_cold: the replica's extra load kept at 12 um (10 um gave a negative settling margin at mean - 3 sigma, -0.31 ns, and was not kept)
     - readmc rows at ss_cold; the settling of the latch inputs before SAE in the 50-sample readmc
     - latch inputs settle 0.60 ns before SAE at mean - 3 sigma (mean 10.05, sigma 3.15 ns; 3.1 ns with the 0.30 devices); r 1.67 mean; readmc_read0 305.4 mV at ss_cold (CI7)
     - readmc ss_cold, 50 samples (L on branch h-energy, schematic slice); CI7
     - met, with a thin settling margin
   * - D6 smaller RBL drivers would break the short low phase at sf_cold
     - 20 ns CLK low phase at sf_cold: RDY leaves an estimated 2-3 ns over the RBL rise
     - not rated by its review
     - RBL drivers not cut
     - sbl_overshoot_short_low
     - short low phase overshoot 6.81 mV at ss_cold and 10.60 mV at ff_hot (read bench, 20 ns low phase; limit 30)
     - CI7 (extracted)
     - met (drivers unchanged)
   * - D7 the datasheet's power column was 1000 times too large
     - 1462.06 uW at tt in the datasheet for 1.46
     - not rated by its review
     - fJ per 200 ns read as uW / 200
     - make datasheet
     - 1.263 uW at tt in the datasheet's table (model table, read 188.7 and write 316.4 fJ); the power bench 1.102 uW (extracted)
     - M4 (model) and the datasheet's tables; CI7 (extracted)
     - fixed
   * - D8 the model's energies at ss_cold split a read across two windows
     - ss_cold: read 178.9 fJ (low) and CE = 0 cycle 59.2 fJ (high), the read ending 121 ns after its edge, past its window
     - not rated by its review
     - each operation counted over its window and the idle window after it, less a quiet idle window (model deck)
     - the model table at ss_cold: the CE = 0 cycle within twice its sf_cold figure
     - CE = 0 cycle 2.4 fJ at ss_cold against 2.9 at sf_cold; read 186.5 fJ at ss_cold (model table)
     - M4 (model)
     - fixed
   * - D9 the README did not open with its results
     - the table of rows started at line 134, after the run descriptions
     - not rated by its review
     - a table of the specification's rows with their worst figures right after the block diagram
     - the README
     - -
     - -
     - fixed
   * - D10 no energy map
     - three attempts moved the total by 7 fJ, each part being a block's sum
     - not rated by its review
     - make energy-map: every periphery gate on its own supply branch in a copy, sorted, the sum checked against the block parts within 1 %
     - the map's sum against the block parts
     - branches equal to the block parts to 0.01 fJ in both reads (map_sum_check = 0); read_fj 198.56 fJ (EMF), 185.02 fJ (EM7)
     - EMF: make energy-map on def7361; EM7: on 5327c4a (extracted)
     - fixed
   * - D11 the self-test controller's timing closed at 1.08 and 1.32 V only
     - the controller sits in the 0.57-0.66 V domain but was timed at 1.08 and 1.32 V only
     - not rated by its review
     - a tool: row on signoff/pending; the own check: the flow's worst setup, register-to-register and hold paths, committed and checked against each flow run, simulated from the kit's standard-cell transistor netlists
     - project rows bist_setup_0v6 (ss_cold), bist_hold_0v6 (ff_hot), min 20 %; bist_paths
     - setup 38.9 % spare at ss_cold (worst register-to-register path), hold 103 % at ff_hot; path_diffs 0 (CI7)
     - CI7 (bistpath and bist_paths)
     - open on signoff/pending (tool:), the own check met


Review of the energy release
----------------------------

One reviewer read the circuits, benches, model and datasheet of the release in which the read
energy was met; three more findings came from the runs and the design notes. Severity as the review
rated it.

.. list-table::
   :header-rows: 1

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - figure
     - run
     - state
   * - E1 the model's and the datasheet's cycle end about 45 ns early at ss_cold
     - ss_cold: a write at 0, the next edge 140 ns after it: END2 still holds M low, GO never sets and the edge is lost, while the model sees no busy violation and writes the next word
     - medium
     - the cycle end measured on the control bench to the control's idle (RDONE low, RDLB high, GO low, M set, OPEN high) plus the lines' settling (the last of 41 decoder, column and data nodes within 10 % of its rail), the worse of a read and a write with 20 ns CLK high phases; the model's busy check and the datasheet's timing table on it
     - bench cycleend (row cycle_end, ss_cold): a write, then edges at the model's cycle end less 30 ns and plus 5 ns, the control bench's circuit against the model on the same edges; ctrl_table and ctrl_table_typical hold the figure against the table
     - cycle end 168.9 ns after the edge at ss_cold (127.7 before), 31.1 ns inside the 200 ns cycle; cycle_end 0 edges where the transistors and the model differ; with the old cycle end (RDONE to end 93.1 ns) the same check gave 1
     - M5 and S5 (model table); CI9 (cycleend, schematic control and model); L (the check with the old cycle end, the model bench's design notes)
     - fixed
   * - E2 the function pattern could pass a read that never strobes, and never wrote the checkerboard
     - reads of 3 and 60 back to back with the same word (1111): a read of 60 that never strobes, or returns word 3, passes; the checkerboard is preset and read, never written
     - medium
     - rows 0 and 15 preset to the inverse; the checkerboard written and read at the eight words, then the inverse; each read changes every Q bit (Q latches start at 0000); reads_strobed counts the reads whose SAE pulsed and whose Q bits all moved to the expected word inside their cycle
     - locked row function (every corner) and project row function_strobes (reads_missed, every corner), both from the function runs
     - 0 bit errors and 16 of 16 reads strobed at every corner; slowest flip before WL falls 2.1 ns (ff_hot) to 22.3 ns (ss_cold), 64 flips
     - CI9 (extracted)
     - fixed
   * - E3 the slowest access that the README named was never timed
     - a read after a CE = 0 cycle with a 20 ns CLK low phase at ss_cold waits for ARM, the RBLs and RDY after the edge; the short-phase runs checked only its bits
     - low
     - the read bench's cycle 10 times it (t_access_short_low_ns); it is not slower, since RWL and the replica do not wait for the column lines (only EVAL does), so the model's access serves it and the model has no term of its own; the datasheet says so
     - project row read_access_short_low (max 60 ns, every corner)
     - 43.66 ns at ss_cold against 43.74 ns for the far reads after normal phases (10.92/10.93 tt, 3.906/3.907 ff_hot, 19.49/19.54 sf_cold, 6.202/6.205 fs_hot)
     - CI9 (extracted)
     - fixed
   * - E4 the reads depended on the solver's tolerance
     - read deck at tt with reltol 1e-3: the first read never strobed (Q3 and Q1 wrong); the strobe's end (END1, RDONE's copy five gates on) settled with RDONE in one 1.94 ns step
     - medium
     - SAE ends from itself: SEND, a set-reset latch set by SAE and cleared with RDL, takes END1's place in RGO (the cause and the waveform in the design notes); the benches keep reltol 1e-4
     - the read deck at tt with reltol 1e-3 on the mended control (run E4m); every row at every corner in CI
     - 0 wrong bits at reltol 1e-3 (2 before); SAE 3.63 ns wide there; read energy 187.07 fJ at tt (185.01 before, the latch's 1.7 fJ)
     - E4a, E4m (extracted, by hand); V (energy at tt); CI9 (every row)
     - fixed
   * - E5 the project's own measurement code had no tests
     - the model bench's extraction and access error, the setup and hold bisection, the energy map's sums, the figure and table readers and the bench-minute count had no known-answer test
     - medium
     - tests/unit (Python unittest), run by make unit and first by make test: known answers tight enough to catch a factor of 2 or a swapped edge or sign, worsts picked in both orders, missing or garbled inputs that must fail
     - make unit in make test
     - 47 tests, under a second
     - CI9 (make test's first step)
     - fixed
   * - E6 CI cost 3.2 times the function row's own runs
     - 255 bench-minutes and 38 minutes on an idle 8-core machine; 133 minutes with two cores against CI's 120
     - high
     - the model bench from block benches (the control bench, the column slice) and one short macro read a corner; the read bench's short phases folded into one pattern (five runs, not eight); the slices' unread rows merged (readmc 678 to 454 devices, writemc 701 to 533); the faults aimed at one-run rows; make test prints the bench-minutes and the ratio
     - tools/bench_minutes.py --ratio on the CI run
     - CI9: 217.9 bench-minutes over 27.9 minutes of runs, ratio 2.22 (func 98.0 in its five runs; read 32.2, writemc 20.6, readmc 20.4, ctrl 15.1, model 9.4, the rest 22.3); 33.6 minutes in all on 8 idle cores
     - CI9 (tools/bench_minutes.py --ratio, printed by make test)
     - NOT met: 2.22 against the bar of 2.0 (3.17 before); the levers left are in the design notes

Finding after the energy release
--------------------------------

.. list-table::
   :header-rows: 1

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - figure
     - run
     - state
   * - P1 the datasheet's power-up condition was false
     - ss_cold, 10 ns supply ramp: a first-edge write lost
     - not rated
     - datasheet: CE low two cycles
     - none
     - control not idle after one cycle
     - one run from 0 V, extracted array
     - open: not characterised
