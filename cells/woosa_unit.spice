.subckt woosa_unit d vb vc vss
xm1 x vb vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 800 um2 for about 0.08 % current sigma, 0.25 V overdrive at 27 C
xm2 d vc x vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide cascode, vdsat 0.06 to 0.1 V, rout over 40 Mohm at 0.68 V
.ends
