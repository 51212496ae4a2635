<!-- =============================================================================
     doc/resonator.md
     Datasheet of the resonator and its bias cell
     ============================================================================= -->

# resonator and bias: 5 MHz active-RC resonator with constant-gm bias

## 1. Function

`resonator` is the inner-loop filter of the single-path frequency-translating
bandpass modulator: a loop of two fully differential active-RC integrators
around `ota1` and `ota2`. The first integrator takes the input through RIN and
integrates on C1 with RZ in series; RQ across C1 sets the damping. The second
takes OUT1 through RI2 and integrates on C2 with RZ in series. RFB returns
OUT2 to the first virtual grounds with its polarity crossed, which makes the
loop gain negative and the response a bandpass at f0 = 1/(2 pi R C), lowered
by the opamps' finite bandwidth. OUT1 is the bandpass output.

`bias` is a beta multiplier. The PMOS diode MR1, of the input pairs' length
and current density, faces the wide PMOS MR2 (four times MR1) with RB in its
source; the NMOS mirror MN1, MN2 closes the loop, so the reference's gm
follows 1/RB. MR2 sits in its own n-well on its source, which the cell brings
out as port RB; RB itself is drawn in the resonator's resistor row beside R,
so that it tracks R. A start-up branch (MS3 pulls node s up while the NMOS
mirror is off, MS1 then pulls the PMOS gate line down, MS2 holds s low once
the cell runs) leaves the zero-current state. One PMOS output per opamp
gives that opamp its IBIAS. Since CC and C are both MIM and RB and R are both
xhigh_po 2p85 units, fu follows 1/(RB CC) as f0 follows 1/(R C).

## 2. Ports

The resonator has the ports below, in this order.

| Port           | Direction   | Function                                           |
|----------------|-------------|----------------------------------------------------|
| VDD, VSS       | supply      | 1.2 V supply and ground                            |
| VCM            | input       | common-mode reference, 0.44 V                      |
| INP, INN       | input       | differential input, through RIN                    |
| OUT1P, OUT1N   | output      | first integrator, bandpass response                |
| OUT2P, OUT2N   | output      | second integrator                                  |

The bias cell has the ports below, in this order.

| Port             | Direction   | Function                                                      |
|------------------|-------------|---------------------------------------------------------------|
| VDD, VSS         | supply      | 1.2 V supply and ground                                       |
| IBIAS1, IBIAS2   | output      | 14.5 and 10.8 uA at tt into the IBIAS pin of ota1, ota2       |
| RB               | bias        | MR2's source and n-well, to the resonator's RB units from VDD |

## 3. Sizing

The hand sizing (`make hand`, `lugsize.handsize`) designs the resonator from
the specification, and the optimiser (`make size`, `doc/sizing.md`) resizes it
for least area into `design/winner.json`: trial 389 of the rerun after the
layout's extraction, whose record the committed cells are rendered from. Its
passives are listed below; every resistor is a series string of equal
units, written unit by unit as the layout draws them, and every capacitor a
set of MIM units. Values are the kit's nominal ones.

| Element         | Units                             | Value per side       |
|-----------------|-----------------------------------|----------------------|
| RIN, RI2, RFB   | 2 x xhigh_po_2p85, 10.08 um       | 14.53 kOhm           |
| RQ              | 11 x xhigh_po_1p41, 19.80 um      | 322 kOhm (22.2 R)    |
| RZ              | 1 x xhigh_po_5p73, 0.85 um        | 332 Ohm              |
| C1, C2          | 10 x cap_mim_m3_1, 10 x 10 um     | 2.06 pF              |
| RB              | 2 x xhigh_po_2p85, 6.44 um        | 9.31 kOhm            |

The hand sizing takes R from the noise row at ss and R C from f0 with the
finite-fu correction 1/(1 + 1.5 f0/fu). RB follows from the beta
multiplier's equation with |VGS| from the gm/ID tables; that hand model gives
the reference current within 3 % and its gm within 2.2 % of the operating
point at tt, ss and ff (`tests/test_bias.py`).

RZ is set by the damping budget: to first order, 1/Q is R/RQ plus, for each
integrator, G/(w0 C A0) and w0 RZ C, less the excess phase (f0/fu)(1 +
Cin/C). The optimiser holds 1/Q in a window at every condition, with the
extraction's measured move added to its guard. The winner's damping tables,
refreshed on the committed benches (`make refresh` of 2026-12-20, after the
AC sweep was thinned), are summarised below; all are schematic simulations.

| Condition   | f0 MHz   | ugf1 MHz   | ugf2 MHz   | Q budget   | Q simulated   | I mA    |
|-------------|----------|------------|------------|------------|---------------|---------|
| tt          | 5.045    | 170.0      | 213.2      | 20.9       | 37.3          | 0.803   |
| ss          | 3.866    | 134.5      | 175.0      | 18.3       | 31.3          | 0.765   |
| ff          | 6.785    | 212.4      | 246.9      | 27.0       | 52.9          | 0.772   |
| high_cold   | 3.271    | 101.9      | 115.2      | 28.5       | 50.9          | 0.384   |
| high_hot    | 4.487    | 155.0      | 216.8      | 13.2       | 21.8          | 1.047   |
| low_hot     | 7.579    | 210.5      | 258.8      | 11.8       | 21.7          | 1.400   |
| low_cold    | 5.814    | 156.6      | 163.8      | 48.7       | 117.5         | 0.520   |

## 4. Layout

`make layout` draws the four cells with Magic from `lugsize/layout/`; the
resonator's top cell places ota1, ota2 and bias as subcells. The parts are
listed below with their drawn areas from the sign-off run of section 5.

| Part              | Content                                                                                                            | Area um2     |
|-------------------|--------------------------------------------------------------------------------------------------------------------|--------------|
| capacitor grid    | C1P C1N C2P C2N C2N C2P C1N C1P, two columns of 5 units each a capacitor, in a ring of dummy units                 | in top       |
| resistor rows     | R row: RIN, RI2, RFB pairs P N N P and the two RB units; Q row: RQ interleaved; Z row: RZ; a dummy at each row end | in top       |
| ota1, ota2        | subcells, ports at their top edge                                                                                  | 6,062, 5,860 |
| bias              | subcell, mirrored, ports at its lower edge                                                                         | 1,056        |
| resonator         | whole top cell                                                                                                     | 38,521       |

The opamps and the resistor rows sit under one routing channel, the
capacitor grid and the bias cell over it. Each net has one
metal 2 track and each pin a metal 3 stub; the two nets of each
differential pair (INP/INN, OUT1P/OUT1N, OUT2P/OUT2N, the virtual grounds
and the RZ nodes) are made equal in drawn length by carrying the shorter
track on past its last pin, as the grid's own channel does for its tracks;
in trial 389's plan vg2n's track is hemmed in on both sides and stays at
53.7 um against vg2p's 59.2 um (`signoff/pending`). The capacitors' top
plates (metal 4) are the virtual grounds. The dummy units have both plates
on VSS. Ports are labelled on metal 2 at the
channel's left end.

## 5. Results

The table below gives the resonator's rows in the sign-off run of the
own-extraction release (`signoff run signoff/resonator.toml` inside
`make check` of the two-core CI run on commit 3aa5472; every cell drawn and
extracted "rc", and ota1, ota2 and the resonator simulated on their own
extraction of section 5.1; signoff 1.6c, 2026-12-20), with f0, q and q_ring
of the schematic (the winner's own figures) beside them. Mismatch rows are
40 fixed-seed samples at tt.

| Row                   | Limit            | tt             | ss      | ff      | schematic tt / ss / ff |
|-----------------------|------------------|----------------|---------|---------|------------------------|
| f0 (MHz)              | 4.85 to 5.15, tt | 5.005          |         |         | 5.045                  |
| f0_corners (MHz)      | stretch          |                | 3.837   | 6.724   | 3.866 / 6.785          |
| f0_mc (MHz)           | 4.85 to 5.15     | 4.958 to 5.049 |         |         |                        |
| f0_sigma              | <= 0.01, stretch | 0.0046         |         |         |                        |
| q                     | >= 20            | 42.8           | 34.1    | 71.5    | 37.3 / 31.3 / 52.9     |
| q_mc                  | >= 20            | 28.1 to 85.3   |         |         |                        |
| q_ring                | >= 20            | 42.8           | 34.2    | 71.5    | 37.6 / 31.7 / 52.8     |
| current (mA)          | <= 1.5           | 0.759          | 0.728   | 0.724   |                        |
| noise (uV rms)        | <= 30, stretch   | 25.4           | 29.9    | 21.5    |                        |
| bias_start (%)        | -5 to 5          | -0.0058        | 0.0026  | 0.0080  |                        |
| bias_start_ramp (%)   | -5 to 5          | 0.0000         | -0.0002 | -0.0219 |                        |
| bias_start_branch (%) | <= 1             | 0.35           | 0.37    | 0.26    |                        |
| area (um2)            | <= 40,000        | 38,521         |         |         |                        |

Every binding row and every project row is met at tt, ss and ff and in every
mismatch sample. Of the stretch rows, noise is met at every corner (29.9 uV
rms at ss), f0_sigma is met, and area_half and f0_corners are not
(`signoff/pending`). Every fault but half_miller_capacitor_q is caught; that
one stays a listed miss, since q with ota1's CC halved stays above 20: 23.5,
21.1 and 28.6 at tt, ss and ff in the same run's fault runs
(`doc/design_review.rst`, section 7). `make mc N=...` draws more mismatch
samples on the same netlists (`doc/mc.md`).

### 5.1 Own extraction

The netlists that signoff simulates for ota1, ota2 and the resonator are the
project's own (`make extracted`, `lugsize.extraction`): Magic's rc
extraction less the metal 4 over metal 3 that Magic's sky130 deck counts
between the plates inside each MIM unit, where the capm plate stands in
silicon. The amount is measured on the drawn capm rectangles with the deck's
own coefficients, and never exceeds what Magic put between the two plate
nets (`doc/design_review.rst`, section 9). The bias cell holds no MIM unit,
so signoff simulates Magic's netlist of it.

<!-- extraction: generated by lugsize.extraction_table (make extraction-table); do not edit -->

The table below gives f0 and q of `benches/reson_ac.sp` on Magic's netlist
(`build/extracted/resonator.spice`) and on the own netlist
(`build/extracted/resonator_own.spice`), from one run of `python -m
lugsize.extraction_table --jobs 6`. The own netlist takes 529.2 fF out of 12
plate pairs. The 4 pairs of the capacitor grid (40 units) lose 398.3 fF, all
that Magic put between their plates, against 10.47 fF drawn per unit.

| Corner | f0 Magic (MHz) | f0 own (MHz) | Change | q Magic | q own |
|--------|----------------|--------------|--------|---------|-------|
| tt     | 4.7737         | 5.0048       | +4.84% | 40.6    | 42.8  |
| ss     | 3.6806         | 3.8375       | +4.26% | 33.0    | 34.1  |
| ff     | 6.3704         | 6.7236       | +5.55% | 64.0    | 71.5  |

<!-- end of extraction -->

## 6. Benches

The resonator benches are written by `lugsize.netlist` from the record. Each
loads OUT1 with the next resonator's RIN to VCM and 50 fF, and OUT2 with
50 fF.

| Bench         | Analysis                                                                      | Figures                                         |
|---------------|-------------------------------------------------------------------------------|-------------------------------------------------|
| reson_ac      | AC, 50 points a decade from 1 to 20 MHz to find the band, then 100 across it  | f0_mhz, q (signed)                              |
| reson_tran    | 1 ms VDD ramp; then a 20 mV differential step, 7 us at 5 ns                   | ramp_error_pct, startup_branch_pct, q_ring      |
| reson_noise   | noise at OUT1 over 4.8 to 5.2 MHz, input-referred                             | noise_uvrms                                     |
| reson_op      | operating point; start from the bias's forced zero state                      | i_total_ma, tail1_ua, tail2_ua, start_error_pct |

q is f0 over the -3 dB width and takes the sign of the phase's fall across
the band, so a resonator whose poles lie in the right half-plane reads a
negative q. q_ring is pi f0 tau, with tau from the envelope in two windows
5.5 us apart. The noise bench integrates the input-referred density itself,
since ngspice's inoise_total reads nan or far low on this circuit.
reson_op and reson_tran are command benches (`lugsize.probe`): the tail,
reference and start-up currents are summed over the transistors found by
their nets, in the schematic or in the extraction. The opamp benches take
IBIAS from the bias cell on its own supply and add the resonator's wiring
at their ports (`design/parasitics.toml`).

## 7. Limits of this release

The opamps' guard rings are tied on one side and their pair wiring is not
made equal, since the first fix slowed the rc extraction's transients past
signoff's limits (`doc/design_review.rst`, finding 23). The signed-off rows
exclude the xhigh_po body's temperature drift, which ngspice drops;
`doc/temperature_study.md` applies it on the schematic cells. The rows at
-40 and 85 C at every corner are not built yet (`signoff/pending`).
