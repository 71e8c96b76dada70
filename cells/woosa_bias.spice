.subckt woosa_bias vdd vss vb vc

* mirror input, fed at vb by the 20 uA reference
xmb x vb vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ equal to a unit source, so the mirror ratio is 1
xmbc vb vc x vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal to the unit cascode, so both source drains sit at one voltage

* cascode gate
xm6 p1 vb vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of a unit, 5 uA
xmp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long pmos mirror, 5 uA
xmp2 vc p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA into the vc diode
xm5 vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak diode, vc near 1.13 V puts the source drain 0.12 to 0.18 V above vdsat at every corner
.ends
