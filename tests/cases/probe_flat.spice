* =============================================================================
* tests/cases/probe_flat.spice
* Made-up flat netlist shaped like a resonator extraction
* =============================================================================
* written here for tests/benches/test_probe.py, not extracted: transistors are
* renumbered one per finger, nets keep the schematic's names joined by '_',
* some fingers have drain and source swapped, dummies have drain on source,
* and the piece xota1_tail__2 of net xota1_tail stands for an "rc" extraction.
* The sizes are no design's.

.subckt resonator VDD VSS VCM INP INN OUT1P OUT1N OUT2P OUT2N
* ota1 tail: three fingers, one swapped, one on a piece, two dummies
X0 xota1_tail xota1_pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X1 VDD xota1_pbias xota1_tail VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X2 xota1_tail__2 xota1_pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=123.4 ps=901.5 w=5 l=1
X4 xota1_tail xota1_tail xota1_tail xota1_tail sky130_fd_pr__pfet_01v8_lvt w=4.63 l=1
* ota1 CMFB tail, on the same bias line: not a tail finger
X5 xota1_etail xota1_pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1
* ota2 tail
X6 VDD xota2_pbias xota2_tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1
* bias reference, one finger swapped; output branch on the same gate line
X8 xbias_pref xbias_pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.33 l=1
X9 VDD xbias_pref xbias_pref VDD sky130_fd_pr__pfet_01v8_lvt w=4.33 l=1
X10 ibias1 xbias_pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.33 l=1
* start-up: MS3, MS2, MS1, a dummy on the sense node
X11 xbias_s xbias_nref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
X12 xbias_s xbias_nref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X13 VSS xbias_s xbias_pref VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
X18 xbias_s xbias_nref xbias_s VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
* NMOS mirror
X14 xbias_pref xbias_nref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.69 l=1
X15 xbias_nref xbias_nref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.69 l=1
* passives and wiring
X16 VDD xbias_b_1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=6.36
X17 xota1_zp OUT1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R0 xota1_tail xota1_tail__2 0.42
C0 xota1_tail VSS 1.5f
C1 xbias_pref xbias_nref 0.2f
.ends resonator
