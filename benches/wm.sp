tomxp write margin and write half-select SNM: bitcell alone, WL at VDD
* One instance of tomxp_bitcell, so every device keeps its own mismatch draw; four DC sweeps on it.
* Write margin (loop closed, forcing sources off):
*   side Q:  BLB at VDD, BL = VDD - x swept down from VDD, starting from Q = 1 (writes 0 into Q);
*   side QB: BL at VDD, BLB swept the same way, starting from QB = 1 (writes 0 into QB).
*   wm_q_mv / wm_qb_mv = the bit-line voltage at which Q and QB cross; write_margin_mv is the
*   worse (lower). The start state is set by a 1 kOhm pull to the state for x < 0, gone for
*   x >= 0, and the DC sweep follows the state from there; a side that never flips has no
*   crossing and the measure, and so the run, fails.
* Half-select SNM (the 6T read condition of the 12 unselected cells of a written row: WL on, BL and
* BLB held at VDD): the rotated-axis butterfly of benches/snm.sp on the same instance, the loop
* opened one half at a time by a forcing source on the cell's node (V(Q) = V(QB) + s, then
* V(QB) = V(Q) - s); the square's side is half the difference of Q + QB between the two halves at
* one s. halfsel_snm_mv is the smaller lobe (negative when a lobe is gone).
* Read port idle: RWL, RBL low, SBL precharged.
.option method=gear reltol=1e-4
.include ../cells/tomxp_bitcell.sp

vdd  vdd 0 {vdd}
vwl  wl  0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 0
vsbl sbl 0 {vdd}
xc wl rwl rbl bl blb sbl vdd 0 tomxp_bitcell

* Write sweep x and side select (sel 0: side Q, 1: side QB); the swept line is VDD - x, down to 0 V
vx  x   0 0
vsl sel 0 0
bbl  bl  0 v = max(v(vdd) - (1 - v(sel))*max(v(x), 0), 0)
bblb blb 0 v = max(v(vdd) - v(sel)*max(v(x), 0), 0)
* start state: for x < 0 (the first 20 mV of the sweep) Q is pulled to VDD*(1 - sel) and QB to
* VDD*sel through 1 kOhm (up to 0.6 mA against the cell's microamperes); nothing at x >= 0
bkq  0 xc.q  i = 1e-3*min(max(-v(x)/0.01, 0), 1)*(v(vdd)*(1 - v(sel)) - v(xc.q))
bkqb 0 xc.qb i = 1e-3*min(max(-v(x)/0.01, 0), 1)*(v(vdd)*v(sel) - v(xc.qb))

* Rotated-axis sweep s and the two forcing sources (100 S: within 0.1 uV); ena / enb select the half
vs  s   0 0
vna ena 0 0
vnb enb 0 0
bfq  0 xc.q  i = v(ena)*100*(v(xc.qb) + v(s) - v(xc.q))
bfqb 0 xc.qb i = v(enb)*100*(v(xc.q) - v(s) - v(xc.qb))
.save v(xc.q) v(xc.qb) v(bl) v(blb) v(s) v(x) v(vdd)

.control
set num_threads=1
* write margin, side Q (dc1)
dc vx -0.02 0.7 0.001
meas dc wm_q find v(bl) when v(xc.q)=v(xc.qb) cross=1
* write margin, side QB (dc2)
alter vsl dc = 1
dc vx -0.02 0.7 0.001
meas dc wm_qb find v(blb) when v(xc.q)=v(xc.qb) cross=1
let wm_q_mv = dc1.wm_q*1000
let wm_qb_mv = wm_qb*1000
let write_margin_mv = wm_q_mv
if wm_qb_mv < wm_q_mv
  let write_margin_mv = wm_qb_mv
end
echo "wm_q_mv = $&wm_q_mv"
echo "wm_qb_mv = $&wm_qb_mv"
echo "write_margin_mv = $&write_margin_mv"
* half-select SNM: x = 0 holds BL and BLB at VDD; half A (dc3), half B (dc4)
alter vsl dc = 0
alter vx dc = 0
alter vna dc = 1
dc vs -0.7 0.7 0.001
let suma = v(xc.q) + v(xc.qb)
let sa = v(s)
let qa = v(xc.q)
alter vna dc = 0
alter vnb dc = 1
dc vs -0.7 0.7 0.001
let d = (v(xc.q) + v(xc.qb) - dc3.suma)/2
let sv = v(s)
let gridoff = vecmax(abs(sv - dc3.sa))
if gridoff > 1e-6
  echo "error: the two half sweeps differ in their grids"
  quit 1
end
* only points where both curves lie within the supply box count: beyond it the forced node is off
* the rails and the curves no longer bound a lobe
let vd = v(vdd)
let inb = (dc3.qa ge 0)*(dc3.qa le vd)*(v(xc.qb) ge 0)*(v(xc.qb) le vd)
* split at the crossing of d nearest s = 0, within 0.2 V of it; else at s = 0
let n = length(d)
let k = -1
let kabs = 1
let i = 0
while i < n - 1
  if inb[i]*inb[i+1] > 0
    if d[i]*d[i+1] <= 0
      if abs(sv[i]) < kabs
        let kabs = abs(sv[i])
        let k = i
      end
    end
  end
  let i = i + 1
end
if kabs > 0.2
  let i = 0
  while sv[i] < 0
    let i = i + 1
  end
  let k = i
end
* each lobe: the largest square on its side of the split; a lobe that is gone prints minus the
* largest square on the wrong side
let dq = d[k,n-1]
let dqb = -d[0,k]
let iq = inb[k,n-1]
let iqb = inb[0,k]
let lobe_q = vecmax(dq*iq - (1 - iq))
if lobe_q <= 0
  let lobe_q = vecmin(dq*iq + (1 - iq))
end
let lobe_qb = vecmax(dqb*iqb - (1 - iqb))
if lobe_qb <= 0
  let lobe_qb = vecmin(dqb*iqb + (1 - iqb))
end
let halfsel_lobe_q_mv = lobe_q*1000
let halfsel_lobe_qb_mv = lobe_qb*1000
let halfsel_snm_mv = halfsel_lobe_q_mv
if halfsel_lobe_qb_mv < halfsel_lobe_q_mv
  let halfsel_snm_mv = halfsel_lobe_qb_mv
end
echo "halfsel_lobe_q_mv = $&halfsel_lobe_q_mv"
echo "halfsel_lobe_qb_mv = $&halfsel_lobe_qb_mv"
echo "halfsel_snm_mv = $&halfsel_snm_mv"
.endc
.end
