* Test input: a made-up flat ring core netlist, written for the model's wire-load reader.
* Every ring net carries 3 fF of wire beyond the cells' own port capacitance; b_p2 carries 5 fF,
* and p8 8.1 fF, since the 5.1 fF from b_n8 to p8 counts on both nets.
.subckt dcell inp inn ffp ffn outp outn pd rlp rhpb rln rhnb vdda vss
C1 outp vss 1f
C2 outn vss 1f
C3 inp vss 0.2f
C4 inn vss 0.2f
C5 ffp vss 0.1f
C6 ffn vss 0.1f
.ends dcell
.subckt dbuf inp inn outp outn pd rlp rhpb rln rhnb vdda vss
C1 outp vss 2f
C2 outn vss 2f
C3 inp vss 0.3f
C4 inn vss 0.3f
.ends dbuf
.subckt ring b_p0 b_p1 b_p2 b_p3 b_p4 b_p5 b_p6 b_p7 b_p8
+ b_n0 b_n1 b_n2 b_n3 b_n4 b_n5 b_n6 b_n7 b_n8 pd rst rstb vdda vss
C10 p0 vss 4.5f
C11 n0 vss 4.5f
C12 b_p0 vss 5.1f
C13 b_n0 vss 5.1f
C14 p1 vss 4.5f
C15 n1 vss 4.5f
C16 b_p1 vss 5.1f
C17 b_n1 vss 5.1f
C18 p2 vss 4.5f
C19 n2 vss 4.5f
C20 b_p2 vss 7.1f
C21 b_n2 vss 5.1f
C22 p3 vss 4.5f
C23 n3 vss 4.5f
C24 b_p3 vss 5.1f
C25 b_n3 vss 5.1f
C26 p4 vss 4.5f
C27 n4 vss 4.5f
C28 b_p4 vss 5.1f
C29 b_n4 vss 5.1f
C30 p5 vss 4.5f
C31 n5 vss 4.5f
C32 b_p5 vss 5.1f
C33 b_n5 vss 5.1f
C34 p6 vss 4.5f
C35 n6 vss 4.5f
C36 b_p6 vss 5.1f
C37 b_n6 vss 5.1f
C38 p7 vss 4.5f
C39 n7 vss 4.5f
C40 b_p7 vss 5.1f
C41 b_n7 vss 5.1f
C42 p8 vss 4.5f
C43 n8 vss 4.5f
C44 b_p8 vss 5.1f
C45 b_n8 p8 5.1f
.ends ring
