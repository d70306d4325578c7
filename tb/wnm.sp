clads_cell write and hold transfer curves

.options method=gear reltol=1e-4
.csparam supply={vdd}

VDD vdd 0 {vdd}
VWL wl 0 0
VVVSS vvss 0 0
VWWLA wwla 0 0
VWWLB wwlb 0 0
VBL bl 0 0
Xcell wl vvss wwla wwlb bl vdd 0 clads_cell

* LOOP BREAK
* Each storage node hangs on its sweep source through a resistor that the control block switches
* between 1 mOhm (forced) and 1 POhm (released), so one cell instance and one mismatch draw serve
* every curve.
VQ force_q 0 0
VQB force_qb 0 0
RQ force_q xcell.q 1e15
RQB force_qb xcell.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcell.q) v(xcell.qb)

* WRITE 1 TO Q
alter vwl dc = $&supply
alter vwwlb dc = $&supply
alter rq = 1e-3
dc vq 0 $&supply 1m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata vtc_write1_write.txt q qb
alter rq = 1e15
alter rqb = 1e-3
dc vqb 0 $&supply 1m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata vtc_write1_read.txt q qb

* WRITE 0 TO Q
alter vwwlb dc = 0
alter vwwla dc = $&supply
dc vqb 0 $&supply 1m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata vtc_write0_write.txt q qb
alter rqb = 1e15
alter rq = 1e-3
dc vq 0 $&supply 1m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata vtc_write0_read.txt q qb

* HOLD
alter vwl dc = 0
alter vwwla dc = 0
alter vvvss dc = $&supply
alter vbl dc = $&supply
dc vq 0 $&supply 1m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata vtc_hold_q.txt q qb
alter rq = 1e15
alter rqb = 1e-3
dc vqb 0 $&supply 1m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata vtc_hold_qb.txt q qb
.endc

.end
