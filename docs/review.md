# tomxp review table

Each finding of the design review of the plan, and each case of its second review, with the test or
run that shows it fixed, its figure at the typical corner, the run that made the figure, and what is
still open. Every figure is from the schematic (the array is not drawn yet), with the estimated wire
load of `tomxp_wireload`. "Run" names the bench and corner of
`signoff sim signoff/tomxp.toml BENCH --corner C`; the whole sign-off (`make test`) runs the same
benches at every row's corners and prints `signoff/pending`.

## Design review

| finding | fix in the design | test | figure at tt | run | still open |
|---|---|---|---|---|---|
| R1 replica stack always on | replica cell in the array, its stack gated by the row's RWL and by RRBL, both low outside the evaluate window; no static path in idle | leak at ff_hot, energy at tt, both on the whole macro with the replica column | read_fj = 232.9 fJ at tt (replica branch included); i_standby_ua = 0.450 at ff_hot | energy tt (first sign-off run); leak ff_hot (after the bench's CE fix) | read energy over its limit (below) |
| R2 replica did not track the SBL | replica column inside the array at the far end of the rows, fired by the real RWL, sensed by a copy of the data sense column; r = 1.67 to 1.76 | read prints bit_errors and read0_margin_mv at every corner; readmc at ss_cold and sf_cold | read bit_errors = 0, read0_margin_mv = 354.5 (0 errors at all five corners); readmc mean - 3 sigma of 50 samples 462.3 (ss_cold) and 244.7 mV (sf_cold) | read tt; readmc in the first sign-off run | r = 1.7, not the plan's 3: to be rechecked with the write Monte Carlo (second review, case 2) |
| R3 keeper window at 0.66 V only | keeper (minimum switch plus 0.15/3.0 limiter) checked at 0.57 V too | project row read1_margin_low_supply: sbl at ff_hot and fs_hot, 0.57 V | 242.3 (ff_hot) and 267.7 mV (fs_hot) at 0.57 V; 204.5 at tt, 0.57 V | sbl, first sign-off run; sbl tt --at vdd=0.57 | keeper window 2.93 at fs_hot 0.57 V against the plan's 3 (sense block's own run), margin still 267.7 mV |
| R4 write half-select and sf writability | cell ratios from the device bench (access/pull-up 4.3:1 at sf_cold, pull-down/access 1.6:1 at fs, 0.57 V) | project rows halfsel_snm (ss_cold, fs_hot, 0.57 V, 0 and 70 C) and write_margin_sf | halfsel mean - 3 sigma 50.2 mV at fs_hot 70 C; write margin 46.1 mV at sf_cold (50 samples each) | wm ss_cold, fs_hot, sf_cold | open: a transient write under mismatch (second review, case 2) |
| R5 checkerboard blind to bit order | one bus order everywhere; func adds 0101 and 0011, read reads 0101 and 1010 | deliberate test bug `tests/faults/swap_q_bits.patch` (Q1 and Q0 swapped in the top) must fail read_errors | read bit_errors = 0 clean | read tt; the fault runs in the sign-off | - |
| R6 stack nodes X draw charge after release | RBL rises first, under precharge; keeper covers the creep | sbl with every X node of the read columns at 0 V, and charged | read1_margin_mv = 230.2 (X at 0 V), 255.6 (X charged) | sbl tt | - |
| R7 selected SBLs couple onto floating neighbours | per-column precharge, released only while the column's RBL and EVAL are high; track plan with no two SBLs side by side; coupling in the wire load | energy's sbl_droop_mv with neighbour coupling in tomxp_wireload | 2.6 mV (limit 20) | energy tt | to be repeated on the extracted array |
| R8 budget missed the timing nets | parts printed by block through the top's per-block VDD branches | energy prints VDD, VDDA, input and block parts | ctrl 66.5, sense 94.2, coldec 50.4, rowdec 20.9, wdrv 0.4, VDDA 0.3, inputs 0.2 fJ (reading 0000) | energy tt | the total is over 200 fJ: sense and column decode over their budget lines |
| R9 write energy and power | WL ended by the replica in writes too | power prints e_write_fj, e_read_fj, wl_pulse_ns | e_write 359.6 fJ, e_read 185.8 fJ, wl_pulse 14.3 ns, avg 1.36 uW | power tt, first sign-off run | func at sf_cold with the slowest flip against WL fall: not built |
| R10 self-test launched on the sampled edge | the controller will launch on the falling edge | setuphold bench; model setup and hold checks | - | not built | open: controller, model and setuphold bench not built |
| R11 impossible energy pattern | one 1111 word at address 0, the rest 0; read_fj the larger of 0000 after 1111 and 1111 after 0000 | energy prints q_toggles | q_toggles = 4 | energy tt | - |

## Second review of the plan

The cases were read against the plan and the circuits; each was checked by the shortest run named.

| case | held for the plan? | what was done | run | state |
|---|---|---|---|---|
| 1. A level clear while CLK is low aborts a cycle with a short CLK high phase | held: the plan cleared the one-shot's state while CLK was low | GO is a register with D tied high, reset only by END (RDONE caught); END also clears its master, so a reset released while CLK is high does not restart the cycle. Project row function_short_clock: func at ss_cold with 20 ns and 180 ns CLK high phases | ctrl tt: strobe at 27.7 ns and write pulse 18.1 ns with a 20 ns high phase, equal to a 100 ns one; func ss_cold: 0 bit errors with a 20 ns and with a 180 ns high phase | fixed; the row is met on the schematic |
| 2. No bench shows that the replica-timed write pulse flips a mismatched cell | held: func has no mismatch, wm is DC, readmc only reads | not built: a transient write Monte Carlo with the replica path, writing both values over their opposites and reading them back, zero errors at ss_cold and sf_cold, and r set from both Monte Carlo benches | - | not built yet (on signoff/pending) |
| 3. Rows marked extracted could run on the schematic array without wire load | held: the top included the schematic array | the top no longer includes tomxp_array; it comes only from the netlist that signoff supplies. The bench check that fails on a second definition, or on a drawn array without parasitics, comes with the layout | read tt: the array is supplied by signoff alone | top fixed; the bench check is not built yet (on signoff/pending) |
| 4. CI does not run the benches behind the model's energy and leakage at most corners | held for the plan's model table | not built: `.ci/run` is to run `make model` at all five corners and fail when a regenerated access, energy or leakage figure differs from the committed table beyond a stated tolerance | - | not built yet (on signoff/pending) |
