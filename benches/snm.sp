tomxp hold SNM: bitcell alone, WL = 0, butterfly by the rotated-axis method
* One instance of tomxp_bitcell, so every device keeps its own mismatch draw. The loop is opened
* around that instance, one half at a time, by a forcing source on the cell's own node:
*   half A: bfq forces V(Q) = V(QB) + s; QB is left to xpu_qb/xpd_qb, so (Q, QB) walks the curve
*           QB = fa(Q) while xpu_q/xpd_q only feed the forcing source;
*   half B: bfqb forces V(QB) = V(Q) - s; (Q, QB) walks Q = fb(QB).
* s = V(Q) - V(QB) is the rotated axis (u = s/sqrt 2), so both curves come out on one grid of s and
* the square is read off directly: at a given s the two curves lie on one line of slope 1, the
* diagonal of the square between them is |(Q+QB)_B - (Q+QB)_A| / sqrt 2 and its side is half the
* difference of the sums. Lobes are split at the crossing nearest s = 0 (the metastable point):
*   snm_lobe_q_mv:  s above the split, the lobe that holds Q = 1;
*   snm_lobe_qb_mv: s below the split, the lobe that holds QB = 1.
* A lobe that is gone (the cell is monostable) is printed negative: minus the side of the largest
* square on the wrong side. hold_snm_mv is the smaller lobe.
* Hold: WL, RWL, RBL low; BL, BLB held high; SBL precharged.
.option method=gear reltol=1e-4
.include ../cells/tomxp_bitcell.sp

vdd  vdd 0 {vdd}
vwl  wl  0 0
vrwl rwl 0 0
vrbl rbl 0 0
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
vsbl sbl 0 {vdd}
xc wl rwl rbl bl blb sbl vdd 0 tomxp_bitcell

* Rotated-axis sweep and the two forcing sources; a 100 S forcing conductance holds the node to
* within 0.1 uV against the cell's microamperes. ena / enb select the half (1 on, 0 off).
vs  s   0 0
vna ena 0 1
vnb enb 0 0
bfq  0 xc.q  i = v(ena)*100*(v(xc.qb) + v(s) - v(xc.q))
bfqb 0 xc.qb i = v(enb)*100*(v(xc.q) - v(s) - v(xc.qb))
.save v(xc.q) v(xc.qb) v(s) v(vdd)

.control
set num_threads=1
* half A
dc vs -0.7 0.7 0.001
let suma = v(xc.q) + v(xc.qb)
let sa = v(s)
let qa = v(xc.q)
* half B, same instance, same grid
alter vna dc = 0
alter vnb dc = 1
dc vs -0.7 0.7 0.001
let d = (v(xc.q) + v(xc.qb) - dc1.suma)/2
let sv = v(s)
* check the grids agree
let gridoff = vecmax(abs(sv - dc1.sa))
if gridoff > 1e-6
  echo "error: the two half sweeps differ in their grids"
  quit 1
end
* only points where both curves lie within the supply box count: beyond it the forced node is off
* the rails and the curves no longer bound a lobe
let vd = v(vdd)
let inb = (dc1.qa ge 0)*(dc1.qa le vd)*(v(xc.qb) ge 0)*(v(xc.qb) le vd)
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
let snm_lobe_q_mv = lobe_q*1000
let snm_lobe_qb_mv = lobe_qb*1000
let hold_snm_mv = snm_lobe_q_mv
if snm_lobe_qb_mv < snm_lobe_q_mv
  let hold_snm_mv = snm_lobe_qb_mv
end
let s_meta_mv = sv[k]*1000
echo "s_meta_mv = $&s_meta_mv"
echo "snm_lobe_q_mv = $&snm_lobe_q_mv"
echo "snm_lobe_qb_mv = $&snm_lobe_qb_mv"
echo "hold_snm_mv = $&hold_snm_mv"
.endc
.end
