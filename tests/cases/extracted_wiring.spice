* extracted_wiring.spice: a made-up flat extraction with wiring capacitors
.subckt top A B VSS
X0 A B VSS sky130_fd_pr__res_xhigh_po_2p85 l=10
Cw0 A VSS 2e-15
Cw1 A B 1e-15
Cw2 B VSS 3.5e-15
.ends top
