* Known array for the cdac_weights bench: ideal 20 fF units, bit 8 with 257 and
* bit 7 with 127 (as the planted fault), 50 fF from the top plate to vss and
* 100 fF from each bottom node to vss, which the weights must not see.
* Expected: weight8 257, weight7 127, array_dnl_lsb 2 (the carry into bit 8),
* top_parasitic_ff 50.
.subckt cdac top bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vcm vss
c8 top bot8 5.14p
c7 top bot7 2.54p
c6 top bot6 1.28p
c5 top bot5 640f
c4 top bot4 320f
c3 top bot3 160f
c2 top bot2 80f
c1 top bot1 40f
c0 top bot0 20f
cd top vcm 20f
cpar top vss 50f
cb8 bot8 vss 100f
cb7 bot7 vss 100f
cb6 bot6 vss 100f
cb5 bot5 vss 100f
cb4 bot4 vss 100f
cb3 bot3 vss 100f
cb2 bot2 vss 100f
cb1 bot1 vss 100f
cb0 bot0 vss 100f
cbd vcm vss 100f
.ends cdac
