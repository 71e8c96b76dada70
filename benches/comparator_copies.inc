* sixteen comparators, each with its own input pair, input network, strobe resistor and output load

xc1 vdd vss inp1 inn1 clk1 out1 woosa_comparator
vp1 inp_source1 vss {incm}
vn1 inn_source1 vss {incm}
rp1 inp_source1 inp1 1k
rn1 inn_source1 inn1 1k
xcp1a inp1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp1b inp1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn1a inn1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn1b inn1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk1 strobe clk1 1k
rout1 out1 vss 1meg
.ic v(xc1.q)=0 v(xc1.qb)={vdd}

xc2 vdd vss inp2 inn2 clk2 out2 woosa_comparator
vp2 inp_source2 vss {incm}
vn2 inn_source2 vss {incm}
rp2 inp_source2 inp2 1k
rn2 inn_source2 inn2 1k
xcp2a inp2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp2b inp2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn2a inn2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn2b inn2 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk2 strobe clk2 1k
rout2 out2 vss 1meg
.ic v(xc2.q)=0 v(xc2.qb)={vdd}

xc3 vdd vss inp3 inn3 clk3 out3 woosa_comparator
vp3 inp_source3 vss {incm}
vn3 inn_source3 vss {incm}
rp3 inp_source3 inp3 1k
rn3 inn_source3 inn3 1k
xcp3a inp3 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp3b inp3 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn3a inn3 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn3b inn3 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk3 strobe clk3 1k
rout3 out3 vss 1meg
.ic v(xc3.q)=0 v(xc3.qb)={vdd}

xc4 vdd vss inp4 inn4 clk4 out4 woosa_comparator
vp4 inp_source4 vss {incm}
vn4 inn_source4 vss {incm}
rp4 inp_source4 inp4 1k
rn4 inn_source4 inn4 1k
xcp4a inp4 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp4b inp4 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn4a inn4 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn4b inn4 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk4 strobe clk4 1k
rout4 out4 vss 1meg
.ic v(xc4.q)=0 v(xc4.qb)={vdd}

xc5 vdd vss inp5 inn5 clk5 out5 woosa_comparator
vp5 inp_source5 vss {incm}
vn5 inn_source5 vss {incm}
rp5 inp_source5 inp5 1k
rn5 inn_source5 inn5 1k
xcp5a inp5 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp5b inp5 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn5a inn5 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn5b inn5 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk5 strobe clk5 1k
rout5 out5 vss 1meg
.ic v(xc5.q)=0 v(xc5.qb)={vdd}

xc6 vdd vss inp6 inn6 clk6 out6 woosa_comparator
vp6 inp_source6 vss {incm}
vn6 inn_source6 vss {incm}
rp6 inp_source6 inp6 1k
rn6 inn_source6 inn6 1k
xcp6a inp6 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp6b inp6 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn6a inn6 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn6b inn6 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk6 strobe clk6 1k
rout6 out6 vss 1meg
.ic v(xc6.q)=0 v(xc6.qb)={vdd}

xc7 vdd vss inp7 inn7 clk7 out7 woosa_comparator
vp7 inp_source7 vss {incm}
vn7 inn_source7 vss {incm}
rp7 inp_source7 inp7 1k
rn7 inn_source7 inn7 1k
xcp7a inp7 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp7b inp7 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn7a inn7 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn7b inn7 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk7 strobe clk7 1k
rout7 out7 vss 1meg
.ic v(xc7.q)=0 v(xc7.qb)={vdd}

xc8 vdd vss inp8 inn8 clk8 out8 woosa_comparator
vp8 inp_source8 vss {incm}
vn8 inn_source8 vss {incm}
rp8 inp_source8 inp8 1k
rn8 inn_source8 inn8 1k
xcp8a inp8 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp8b inp8 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn8a inn8 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn8b inn8 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk8 strobe clk8 1k
rout8 out8 vss 1meg
.ic v(xc8.q)=0 v(xc8.qb)={vdd}

xc9 vdd vss inp9 inn9 clk9 out9 woosa_comparator
vp9 inp_source9 vss {incm}
vn9 inn_source9 vss {incm}
rp9 inp_source9 inp9 1k
rn9 inn_source9 inn9 1k
xcp9a inp9 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp9b inp9 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn9a inn9 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn9b inn9 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk9 strobe clk9 1k
rout9 out9 vss 1meg
.ic v(xc9.q)=0 v(xc9.qb)={vdd}

xc10 vdd vss inp10 inn10 clk10 out10 woosa_comparator
vp10 inp_source10 vss {incm}
vn10 inn_source10 vss {incm}
rp10 inp_source10 inp10 1k
rn10 inn_source10 inn10 1k
xcp10a inp10 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp10b inp10 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn10a inn10 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn10b inn10 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk10 strobe clk10 1k
rout10 out10 vss 1meg
.ic v(xc10.q)=0 v(xc10.qb)={vdd}

xc11 vdd vss inp11 inn11 clk11 out11 woosa_comparator
vp11 inp_source11 vss {incm}
vn11 inn_source11 vss {incm}
rp11 inp_source11 inp11 1k
rn11 inn_source11 inn11 1k
xcp11a inp11 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp11b inp11 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn11a inn11 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn11b inn11 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk11 strobe clk11 1k
rout11 out11 vss 1meg
.ic v(xc11.q)=0 v(xc11.qb)={vdd}

xc12 vdd vss inp12 inn12 clk12 out12 woosa_comparator
vp12 inp_source12 vss {incm}
vn12 inn_source12 vss {incm}
rp12 inp_source12 inp12 1k
rn12 inn_source12 inn12 1k
xcp12a inp12 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp12b inp12 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn12a inn12 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn12b inn12 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk12 strobe clk12 1k
rout12 out12 vss 1meg
.ic v(xc12.q)=0 v(xc12.qb)={vdd}

xc13 vdd vss inp13 inn13 clk13 out13 woosa_comparator
vp13 inp_source13 vss {incm}
vn13 inn_source13 vss {incm}
rp13 inp_source13 inp13 1k
rn13 inn_source13 inn13 1k
xcp13a inp13 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp13b inp13 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn13a inn13 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn13b inn13 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk13 strobe clk13 1k
rout13 out13 vss 1meg
.ic v(xc13.q)=0 v(xc13.qb)={vdd}

xc14 vdd vss inp14 inn14 clk14 out14 woosa_comparator
vp14 inp_source14 vss {incm}
vn14 inn_source14 vss {incm}
rp14 inp_source14 inp14 1k
rn14 inn_source14 inn14 1k
xcp14a inp14 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp14b inp14 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn14a inn14 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn14b inn14 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk14 strobe clk14 1k
rout14 out14 vss 1meg
.ic v(xc14.q)=0 v(xc14.qb)={vdd}

xc15 vdd vss inp15 inn15 clk15 out15 woosa_comparator
vp15 inp_source15 vss {incm}
vn15 inn_source15 vss {incm}
rp15 inp_source15 inp15 1k
rn15 inn_source15 inn15 1k
xcp15a inp15 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp15b inp15 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn15a inn15 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn15b inn15 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk15 strobe clk15 1k
rout15 out15 vss 1meg
.ic v(xc15.q)=0 v(xc15.qb)={vdd}

xc16 vdd vss inp16 inn16 clk16 out16 woosa_comparator
vp16 inp_source16 vss {incm}
vn16 inn_source16 vss {incm}
rp16 inp_source16 inp16 1k
rn16 inn_source16 inn16 1k
xcp16a inp16 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp16b inp16 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn16a inn16 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn16b inn16 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rclk16 strobe clk16 1k
rout16 out16 vss 1meg
.ic v(xc16.q)=0 v(xc16.qb)={vdd}
