* probe_pair: summed current of two fingers against the load's Ohm's law
* =============================================================================
* tests/cases/probe_pair.sp
* Two-finger probe group into a known resistor
* =============================================================================
* written here for tests/benches/test_probe.py; the two fingers' current flows only
* through RLOAD, so the group's sum is v(out) / RLOAD.

VDD   vdd  0    1.2
VSS   vss  0    0
VG    g    0    0.4
XDUT  vdd vss g out pair
RLOAD out  0    10k

* probe pair_a  pfet drain=OUT source=VDD

.control
* probe save
op
* probe let pair_a
let pair_ua = pair_a * 1e6
let out_v = v(out)
print pair_ua
print out_v
.endc

.end
