* =============================================================================
* tests/cases/probe_pair.spice
* Two unequal PMOS fingers and a dummy on one output
* =============================================================================
* written here for tests/benches/test_probe.py: X2 is written source first, as an
* extraction may write a finger, and X3 is a dummy with drain on source.

.subckt pair VDD VSS G OUT
X1 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X2 VDD G OUT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends pair
