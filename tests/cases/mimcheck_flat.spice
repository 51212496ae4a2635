* mimcheck_flat.spice: a made-up flat rc extraction with two MIM pairs and a dummy
.subckt grid VSS A B C D
X0 A__t1 B__t2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 A__t3 B__t4 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 C__t1 D__t2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 VSS__t1 VSS__t2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
R0 A__t1 A__t3 0.5
R1 B__t2 B__t4 0.5
Cw0 A__t1 B__t2 5e-15
Cw1 B__t4 A__t3 4.8e-15
Cw2 D__t2 C__t1 1.02e-14
Cw3 A__t3 C__t1 2e-16
Cw4 A__t1 VSS__t1 3e-15
Cw5 VSS__t2 B 1e-15
.ends grid
