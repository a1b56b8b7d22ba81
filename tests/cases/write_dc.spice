* write trip of one bitcell by a DC sweep of its wordline (second simulation of the
* cell bench's transient write ramp). CELL, BLV, BLBV, Q0 and QB0 are filled in by
* tests/test_write_dc.py: the bitline levels and the stored state before the write.
X1 bl blb wl q qb vdd 0 CELL
Vdd vdd 0 3.3
Vbl bl 0 BLV
Vblb blb 0 BLBV
Vwl wl 0 0
.nodeset v(q)=Q0 v(qb)=QB0
.option gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
dc vwl 0 4.95 0.002
wrdata dc_write.txt v(wl) v(q) v(qb)
.endc
