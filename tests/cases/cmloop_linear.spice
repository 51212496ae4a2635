* =============================================================================
* tests/cases/cmloop_linear.spice
* Linear two-pole loop through net cmfb, for the loop bench
* =============================================================================
* Written for tests/benches/test_cmloop.py. linfet_n sinks gm v(g) at its drain,
* linfet_p sources it, so the loop has one inversion. Each gate has its own
* capacitance, which the break must leave on the load side.
.subckt linfet_n d g s b gm=1m cg=0.1p
G1 d s g s {gm}
C1 g s {cg}
.ends linfet_n

.subckt linfet_p d g s b gm=1m cg=0.1p
G1 s d g s {gm}
C1 g s {cg}
.ends linfet_p

.subckt lincell VDD VSS IBIAS VCM INP INN OUTP OUTN
X1 cmfb a VSS VSS linfet_n gm=1m cg=0.05p
R1 cmfb VSS 100k
C1 cmfb VSS 40p
X2 a cmfb VSS VSS linfet_p gm=1m cg=0.1p
R2 a VSS 10k
C2 a VSS 0.2p
.ends lincell
