tomxp ctrl bench: the control block alone, its replica stood in for by a delay from EVAL
* Cycles at 5 MHz: idle (CE = 0), read, write, then a read with a 20 ns high phase and a write with
* a 20 ns high phase (issue-4 short phases). RDONE follows EVAL through an RC of 10 ns and two
* inverters, as a replica that trips 10 ns after EVAL.
.option method=gear reltol=1e-4
.include ../cells/tomxp_ctrl.sp
.param tper=200n

vdd vdd 0 {vdd}
* CLK: high 100 ns for cycles 1-3, 20 ns for 4-5
vclk clk 0 pwl(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd} 500n {vdd} 501n 0
+ 600n 0 601n {vdd} 700n {vdd} 701n 0 800n 0 801n {vdd} 821n {vdd} 822n 0 1000n 0 1001n {vdd} 1021n {vdd} 1022n 0)
* CE: 0 in cycle 0 (0-200 ns), 1 after
vce ce 0 pwl(0 0 150n 0 151n {vdd})
* WE: read at 200, read at 400, write at 600, read at 800, write at 1000
vwe we 0 pwl(0 0 550n 0 551n {vdd} 750n {vdd} 751n 0 950n 0 951n {vdd})
va5 a5 0 {vdd}
va4 a4 0 0
va3 a3 0 {vdd}
va2 a2 0 0
va1 a1 0 {vdd}
va0 a0 0 0
vd3 d3 0 {vdd}
vd2 d2 0 0
vd1 d1 0 {vdd}
vd0 d0 0 {vdd}
rrd eval rdc 1meg
crd rdc 0 10f
xr1 rdc rdb vdd 0 tomxp_ctrl_inv
xr2 rdb rdone vdd 0 tomxp_ctrl_inv
xc clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 rdone
+ ra3 ra2 ra1 ra0 ca1 ca0 din3 din2 din1 din0 rwlen wlen rblen rren wen eval sae vdd 0 tomxp_ctrl
.save v(vdd) v(clk) v(eval) v(rwlen) v(wlen) v(rblen) v(rren) v(wen) v(sae) v(rdone) v(ra3) v(ca1) v(din0) v(xc.go)
.control
set num_threads=1
tran 0.1n 1200n
let vh = v(vdd)[0]*0.5
* pulses counted per cycle
meas tran sae1 when v(sae)=$&vh rise=1 from=200n to=400n
meas tran sae2 when v(sae)=$&vh rise=1 from=400n to=600n
meas tran wl3 when v(wlen)=$&vh rise=1 from=600n to=800n
meas tran wl3f when v(wlen)=$&vh fall=1 from=600n to=800n
meas tran sae4 when v(sae)=$&vh rise=1 from=800n to=1000n
meas tran wl5 when v(wlen)=$&vh rise=1 from=1000n to=1200n
meas tran wl5f when v(wlen)=$&vh fall=1 from=1000n to=1200n
meas tran ev1 when v(eval)=$&vh rise=1 from=200n to=400n
meas tran ev1f when v(eval)=$&vh fall=1 from=200n to=400n
meas tran rw1f when v(rwlen)=$&vh fall=1 from=200n to=400n
meas tran rb1 when v(rblen)=$&vh rise=1 from=200n to=400n
meas tran rb1f when v(rblen)=$&vh fall=1 from=200n to=400n
meas tran wen3f when v(wen)=$&vh fall=1 from=600n to=800n
meas tran evmax0 max v(eval) from=0 to=200n
let t_eval_ns = (ev1-200n)*1e9
let t_sae_ns = (sae1-200n)*1e9
let t_rbl_lead_ns = (ev1-rb1)*1e9
let t_eval_first_ns = (rw1f-ev1f)*1e9
let t_wl_before_wen_ns = (wen3f-wl3f)*1e9
let wl_pulse_ns = (wl3f-wl3)*1e9
let short_wl_pulse_ns = (wl5f-wl5)*1e9
let t_short_sae_ns = (sae4-800n)*1e9
echo "t_eval_ns = $&t_eval_ns"
echo "t_sae_ns = $&t_sae_ns"
echo "t_rbl_lead_ns = $&t_rbl_lead_ns"
echo "t_eval_first_ns = $&t_eval_first_ns"
echo "t_wl_before_wen_ns = $&t_wl_before_wen_ns"
echo "wl_pulse_ns = $&wl_pulse_ns"
echo "short_wl_pulse_ns = $&short_wl_pulse_ns"
echo "t_short_sae_ns = $&t_short_sae_ns"
echo "idle_eval_max_v = $&evmax0"
.endc
.end
