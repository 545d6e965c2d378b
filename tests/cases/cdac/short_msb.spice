* Known array for the cdac_weights bench, with the largest carry negative:
* ideal 20 fF units, bit 8 with 254 and bit 5 with 34, 10 fF from the top plate
* to vss. Expected: weight8 254, weight5 34, the carry into bit 8 at
* 254 - 258 = -4, so array_dnl_lsb 4 (its magnitude), and top_parasitic_ff 10.
.subckt cdac top bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vcm vss
c8 top bot8 5.08p
c7 top bot7 2.56p
c6 top bot6 1.28p
c5 top bot5 680f
c4 top bot4 320f
c3 top bot3 160f
c2 top bot2 80f
c1 top bot1 40f
c0 top bot0 20f
cd top vcm 20f
cpar top vss 10f
.ends cdac
