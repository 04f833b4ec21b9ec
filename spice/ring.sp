* =====================================================================
* ring.sp : nine-stage multi-path ring with buffered feed-forward
* =====================================================================
*
* Stage i takes dcell i-1 directly and the buffer of dcell i-4 on the rail
* that is ahead (same edge direction, about 1.5 t_d earlier). One crossed
* pair closes the loop; the feed-forward pairs that span it (into stages
* 0 to 3) are crossed too.
*
* Reset snapshot, Johnson state 4 of the fundamental mode (b_p = 111100000).
* A rail is held high only where both of its pull-downs are off, so no
* rail is held against a conducting pull-down. Stages 4 to 7 are the
* wavefront: their inputs already call for the next state, so both of
* their rails are held low, and their buffers keep the previous state.
*
*   rail         high (rl=vss, rhb=rstb)   low (rl=rst, rhb=vdda)
*   dcell p      0 1 2 3                   4 5 6 7 8
*   dcell n      8                         0 1 2 3 4 5 6 7
*   dbuf  b_p    0 1 2 3                   4 5 6 7 8
*   dbuf  b_n    4 5 6 7 8                 0 1 2 3

.subckt ring b_p0 b_p1 b_p2 b_p3 b_p4 b_p5 b_p6 b_p7 b_p8
+ b_n0 b_n1 b_n2 b_n3 b_n4 b_n5 b_n6 b_n7 b_n8 pd rst rstb vdda vss

* ---------------------------------------------------------------------
* delay cells
*     inp inn ffp   ffn   outp outn pd  rlp  rhpb rln  rhnb
* ---------------------------------------------------------------------
xd0   n8  p8  b_n5  b_p5  p0   n0   pd  vss  rstb rst  vdda  vdda vss dcell
xd1   p0  n0  b_n6  b_p6  p1   n1   pd  vss  rstb rst  vdda  vdda vss dcell
xd2   p1  n1  b_n7  b_p7  p2   n2   pd  vss  rstb rst  vdda  vdda vss dcell
xd3   p2  n2  b_n8  b_p8  p3   n3   pd  vss  rstb rst  vdda  vdda vss dcell
xd4   p3  n3  b_p0  b_n0  p4   n4   pd  rst  vdda rst  vdda  vdda vss dcell
xd5   p4  n4  b_p1  b_n1  p5   n5   pd  rst  vdda rst  vdda  vdda vss dcell
xd6   p5  n5  b_p2  b_n2  p6   n6   pd  rst  vdda rst  vdda  vdda vss dcell
xd7   p6  n6  b_p3  b_n3  p7   n7   pd  rst  vdda rst  vdda  vdda vss dcell
xd8   p7  n7  b_p4  b_n4  p8   n8   pd  rst  vdda vss  rstb  vdda vss dcell

* ---------------------------------------------------------------------
* buffers
*     inp inn outp  outn  pd  rlp  rhpb rln  rhnb
* ---------------------------------------------------------------------
xb0   p0  n0  b_p0  b_n0  pd  vss  rstb rst  vdda  vdda vss dbuf
xb1   p1  n1  b_p1  b_n1  pd  vss  rstb rst  vdda  vdda vss dbuf
xb2   p2  n2  b_p2  b_n2  pd  vss  rstb rst  vdda  vdda vss dbuf
xb3   p3  n3  b_p3  b_n3  pd  vss  rstb rst  vdda  vdda vss dbuf
xb4   p4  n4  b_p4  b_n4  pd  rst  vdda vss  rstb  vdda vss dbuf
xb5   p5  n5  b_p5  b_n5  pd  rst  vdda vss  rstb  vdda vss dbuf
xb6   p6  n6  b_p6  b_n6  pd  rst  vdda vss  rstb  vdda vss dbuf
xb7   p7  n7  b_p7  b_n7  pd  rst  vdda vss  rstb  vdda vss dbuf
xb8   p8  n8  b_p8  b_n8  pd  rst  vdda vss  rstb  vdda vss dbuf

.ends ring
