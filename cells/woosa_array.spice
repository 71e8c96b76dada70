.subckt woosa_array vss vb vc line_a line_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35
+ sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53
+ cala0 cala1 cala2 cala3 cala4 cala5 cala6 cala7 cala8 cala9 cala10 cala11 cala12 cala13
+ cala14 cala15 cala16 cala17 cala18 cala19 cala20 cala21 cala22 cala23 cala24 cala25 cala26 cala27
+ cala28 cala29 cala30 cala31 cala32 cala33 cala34 cala35 cala36 cala37 cala38 cala39 cala40 cala41
+ cala42 cala43 cala44 cala45 cala46 cala47 cala48 cala49 cala50 cala51 cala52 cala53 cala54
+ calb0 calb1 calb2 calb3 calb4 calb5 calb6 calb7 calb8 calb9 calb10 calb11 calb12 calb13
+ calb14 calb15 calb16 calb17 calb18 calb19 calb20 calb21 calb22 calb23 calb24 calb25 calb26 calb27
+ calb28 calb29 calb30 calb31 calb32 calb33 calb34 calb35 calb36 calb37 calb38 calb39 calb40 calb41
+ calb42 calb43 calb44 calb45 calb46 calb47 calb48 calb49 calb50 calb51 calb52 calb53 calb54

* candidates, six a position, numbered position * 6 + candidate
xc0 c4 line_a line_b sel0 cala0 calb0 vb vc vss woosa_candidate
xc1 c4 line_a line_b sel1 cala1 calb1 vb vc vss woosa_candidate
xc2 c4 line_a line_b sel2 cala2 calb2 vb vc vss woosa_candidate
xc3 c4 line_a line_b sel3 cala3 calb3 vb vc vss woosa_candidate
xc4 c4 line_a line_b sel4 cala4 calb4 vb vc vss woosa_candidate
xc5 c4 line_a line_b sel5 cala5 calb5 vb vc vss woosa_candidate

xc6 c5 line_a line_b sel6 cala6 calb6 vb vc vss woosa_candidate
xc7 c5 line_a line_b sel7 cala7 calb7 vb vc vss woosa_candidate
xc8 c5 line_a line_b sel8 cala8 calb8 vb vc vss woosa_candidate
xc9 c5 line_a line_b sel9 cala9 calb9 vb vc vss woosa_candidate
xc10 c5 line_a line_b sel10 cala10 calb10 vb vc vss woosa_candidate
xc11 c5 line_a line_b sel11 cala11 calb11 vb vc vss woosa_candidate

xc12 c6 line_a line_b sel12 cala12 calb12 vb vc vss woosa_candidate
xc13 c6 line_a line_b sel13 cala13 calb13 vb vc vss woosa_candidate
xc14 c6 line_a line_b sel14 cala14 calb14 vb vc vss woosa_candidate
xc15 c6 line_a line_b sel15 cala15 calb15 vb vc vss woosa_candidate
xc16 c6 line_a line_b sel16 cala16 calb16 vb vc vss woosa_candidate
xc17 c6 line_a line_b sel17 cala17 calb17 vb vc vss woosa_candidate

xc18 c7 line_a line_b sel18 cala18 calb18 vb vc vss woosa_candidate
xc19 c7 line_a line_b sel19 cala19 calb19 vb vc vss woosa_candidate
xc20 c7 line_a line_b sel20 cala20 calb20 vb vc vss woosa_candidate
xc21 c7 line_a line_b sel21 cala21 calb21 vb vc vss woosa_candidate
xc22 c7 line_a line_b sel22 cala22 calb22 vb vc vss woosa_candidate
xc23 c7 line_a line_b sel23 cala23 calb23 vb vc vss woosa_candidate

xc24 c8 line_a line_b sel24 cala24 calb24 vb vc vss woosa_candidate
xc25 c8 line_a line_b sel25 cala25 calb25 vb vc vss woosa_candidate
xc26 c8 line_a line_b sel26 cala26 calb26 vb vc vss woosa_candidate
xc27 c8 line_a line_b sel27 cala27 calb27 vb vc vss woosa_candidate
xc28 c8 line_a line_b sel28 cala28 calb28 vb vc vss woosa_candidate
xc29 c8 line_a line_b sel29 cala29 calb29 vb vc vss woosa_candidate

xc30 c9 line_a line_b sel30 cala30 calb30 vb vc vss woosa_candidate
xc31 c9 line_a line_b sel31 cala31 calb31 vb vc vss woosa_candidate
xc32 c9 line_a line_b sel32 cala32 calb32 vb vc vss woosa_candidate
xc33 c9 line_a line_b sel33 cala33 calb33 vb vc vss woosa_candidate
xc34 c9 line_a line_b sel34 cala34 calb34 vb vc vss woosa_candidate
xc35 c9 line_a line_b sel35 cala35 calb35 vb vc vss woosa_candidate

xc36 c10 line_a line_b sel36 cala36 calb36 vb vc vss woosa_candidate
xc37 c10 line_a line_b sel37 cala37 calb37 vb vc vss woosa_candidate
xc38 c10 line_a line_b sel38 cala38 calb38 vb vc vss woosa_candidate
xc39 c10 line_a line_b sel39 cala39 calb39 vb vc vss woosa_candidate
xc40 c10 line_a line_b sel40 cala40 calb40 vb vc vss woosa_candidate
xc41 c10 line_a line_b sel41 cala41 calb41 vb vc vss woosa_candidate

xc42 c11 line_a line_b sel42 cala42 calb42 vb vc vss woosa_candidate
xc43 c11 line_a line_b sel43 cala43 calb43 vb vc vss woosa_candidate
xc44 c11 line_a line_b sel44 cala44 calb44 vb vc vss woosa_candidate
xc45 c11 line_a line_b sel45 cala45 calb45 vb vc vss woosa_candidate
xc46 c11 line_a line_b sel46 cala46 calb46 vb vc vss woosa_candidate
xc47 c11 line_a line_b sel47 cala47 calb47 vb vc vss woosa_candidate

xc48 c12 line_a line_b sel48 cala48 calb48 vb vc vss woosa_candidate
xc49 c12 line_a line_b sel49 cala49 calb49 vb vc vss woosa_candidate
xc50 c12 line_a line_b sel50 cala50 calb50 vb vc vss woosa_candidate
xc51 c12 line_a line_b sel51 cala51 calb51 vb vc vss woosa_candidate
xc52 c12 line_a line_b sel52 cala52 calb52 vb vc vss woosa_candidate
xc53 c12 line_a line_b sel53 cala53 calb53 vb vc vss woosa_candidate

* reference, on either line
xref line_a line_b cala54 calb54 vb vc vss woosa_reference

* fixed outer cells
xo1 c1 vb vc vss woosa_unit
xo2 c2 vb vc vss woosa_unit
xo3 c3 vb vc vss woosa_unit
xo13 c13 vb vc vss woosa_unit
xo14 c14 vb vc vss woosa_unit
xo15 c15 vb vc vss woosa_unit

* two dummies fill the 7 x 9 grid
xdummy0 vss vss vss vss woosa_unit
xdummy1 vss vss vss vss woosa_unit
.ends
