* An array whose top plate is held at vcm, so no group moves it: the bench
* must print no figure at all.
.subckt cdac top bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vcm vss
vheld top vss 0.9
c8 top bot8 5.12p
c7 top bot7 2.56p
c6 top bot6 1.28p
c5 top bot5 640f
c4 top bot4 320f
c3 top bot3 160f
c2 top bot2 80f
c1 top bot1 40f
c0 top bot0 20f
cd top vcm 20f
.ends cdac
