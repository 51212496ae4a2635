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
follows 1/RB. MR2 sits in its own n-well on its source. A start-up branch
(MS3 pulls node s up while the NMOS mirror is off, MS1 then pulls the PMOS
gate line down, MS2 holds s low once the cell runs) leaves the zero-current
state. One PMOS output per opamp gives that opamp its IBIAS. Since CC and C
are both MIM and RB and R are both xhigh_po 2p85 units, fu follows
1/(RB CC) as f0 follows 1/(R C).

## 2. Ports

The resonator has the ports below, in this order.

| Port         | Direction | Function                                         |
|--------------|-----------|--------------------------------------------------|
| VDD, VSS     | supply    | 1.2 V supply and ground                          |
| VCM          | input     | common-mode reference, 0.44 V                    |
| INP, INN     | input     | differential input, through RIN                  |
| OUT1P, OUT1N | output    | first integrator, bandpass response              |
| OUT2P, OUT2N | output    | second integrator                                |

The bias cell has the ports below, in this order.

| Port           | Direction | Function                                     |
|----------------|-----------|----------------------------------------------|
| VDD, VSS       | supply    | 1.2 V supply and ground                      |
| IBIAS1, IBIAS2 | output    | 12.9 and 9.2 uA at tt into the IBIAS pin of ota1, ota2 |

## 3. Sizing

The hand sizing (`make hand`, `lugsize.handsize`) designs the resonator from
the specification, and the optimiser (`make size`, `doc/sizing.md`) resizes it
for least area into `design/winner.json`, whose record the committed cells
are rendered from. The winner's passives are listed below; every resistor is
a series string of equal units, written unit by unit as the layout will draw
them, and every capacitor a set of 10 x 10 um MIM units. Values are the kit's
nominal ones.

| Element       | Units                          | Value per side   |
|---------------|--------------------------------|------------------|
| RIN, RI2, RFB | 2 x xhigh_po_2p85, 10.17 um    | 14.65 kOhm       |
| RQ            | 13 x xhigh_po_1p41, 19.04 um   | 366 kOhm (25 R)  |
| RZ            | 1 x xhigh_po_5p73, 0.76 um     | 300 Ohm          |
| C1, C2        | 10 x cap_mim_m3_1, 10 x 10 um  | 2.06 pF          |
| RB            | 2 x xhigh_po_2p85, 6.36 um     | 9.20 kOhm        |

The hand sizing takes R from the noise row at ss, at 0.72 of the resistors'
own bound of 18.75 kOhm, and R C from f0 with the finite-fu correction
1/(1 + 1.5 f0/fu); the winner trades one MIM unit a capacitor for a longer R.
RB follows from the beta multiplier's equation with |VGS| from the gm/ID
tables; that hand model gives the reference current within 3 % and its gm
within 2.2 % of the operating point at tt, ss and ff (`tests/test_bias.py`).

The hand sizing sets RZ by the damping budget. To first order, 1/Q is R/RQ
plus, for each integrator, G/(w0 C A0) and w0 RZ C, less the excess phase
(f0/fu)(1 + Cin/C), where G is the conductance at the virtual ground that C
does not multiply. It simulates both opamps with the bias cell at tt, ss, ff
and the four conditions of the temperature study, evaluates the budget at
each, sets RZ so that 1/Q is centred between a floor of 0.004 and 0.045
(Q = 20 less a guard of 0.005), and then trims RZ by the simulated 1/Q. The
optimiser holds the same window as constraints. The winner's damping tables
are summarised below; the budget puts 0.012 to 0.027 more damping than the
simulation, which the trim and the optimiser's runs take out.

| Condition | f0 MHz | ugf1 MHz | ugf2 MHz | Q budget | Q simulated | I mA  |
|-----------|--------|----------|----------|----------|-------------|-------|
| tt        | 5.035  | 213.8    | 164.6    | 28.9     | 44.6        | 0.849 |
| ss        | 3.859  | 170.0    | 132.2    | 25.0     | 37.6        | 0.809 |
| ff        | 6.769  | 264.9    | 199.8    | 39.1     | 64.9        | 0.815 |
| high_cold | 3.262  | 124.5    | 92.6     | 43.1     | 65.1        | 0.404 |
| high_hot  | 4.495  | 202.3    | 162.9    | 18.2     | 27.2        | 1.112 |
| low_hot   | 7.638  | 284.6    | 226.2    | 17.1     | 29.1        | 1.485 |
| low_cold  | 5.802  | 192.8    | 142.0    | 88.7     | 178.7       | 0.548 |

## 4. Results

The table below gives the resonator's rows in `signoff run
signoff/resonator.toml` on the winner's cells (the sign-off run of the sizing
release; signoff 1.6c, verdict OPEN, 2026-12-20) on the schematic: the
resonator has no layout yet, so every row is its ROW/schematic item and stands
in `signoff/pending`. Mismatch rows are 40 fixed-seed samples at tt.

| Row                   | Limit            | tt             | ss      | ff      |
|-----------------------|------------------|----------------|---------|---------|
| f0 (MHz)              | 4.85 to 5.15, tt | 5.034          | 3.859   | 6.769   |
| f0_mc (MHz)           | 4.85 to 5.15     | 4.988 to 5.086 |         |         |
| f0_sigma              | <= 0.01, stretch | 0.0048         |         |         |
| q                     | >= 20            | 44.6           | 37.6    | 64.9    |
| q_mc                  | >= 20            | 33.2 to 158    |         |         |
| q_ring                | >= 20            | 44.9           | 38.0    | 64.5    |
| current (mA)          | <= 1.5           | 0.849          | 0.809   | 0.815   |
| noise (uV rms)        | <= 30, stretch   | 25.5           | 30.02   | 21.7    |
| bias_start (%)        | -5 to 5          | 0.0003         | 0.0003  | 0.0012  |
| bias_start_ramp (%)   | -5 to 5          | 0.0000         | 0.0000  | -0.0001 |
| bias_start_branch (%) | <= 1             | 0.33           | 0.35    | 0.24    |

f0 binds at tt only; at ss and ff it is the stretch row f0_corners, which
sizes the tuning range. Of the three faults added with the resonator,
half_integrating_resistor (f0 5.92 MHz) and no_startup (-100 % at tt and ff)
are caught; half_miller_capacitor_q is a listed miss (q 25.7 at ss), as
`doc/design_review.rst` records.

## 5. Benches

The resonator benches are written by `lugsize.netlist` from the record. Each
loads OUT1 with the next resonator's RIN to VCM and 50 fF, and OUT2 with
50 fF.

| Bench       | Analysis                                                        | Figures                     |
|-------------|-----------------------------------------------------------------|-----------------------------|
| reson_ac    | AC from 1 to 20 MHz, 2000 points a decade                       | f0_mhz, q (signed)          |
| reson_tran  | 1 ms VDD ramp; then a 20 mV differential step, 8 us at 5 ns     | ramp_error_pct, startup_branch_pct, q_ring |
| reson_noise | noise at OUT1 over 4.8 to 5.2 MHz, input-referred               | noise_uvrms                 |
| reson_op    | operating point; start from the bias's forced zero state        | i_total_ma, tail1_ua, tail2_ua, start_error_pct |

q is f0 over the -3 dB width and takes the sign of the phase's fall across
the band, so a resonator whose poles lie in the right half-plane reads a
negative q. q_ring is pi f0 tau, with tau from the envelope in two windows
5.5 us apart. The noise bench integrates the input-referred density itself,
since ngspice's inoise_total reads nan or far low on this circuit. The
opamp benches take IBIAS from the bias cell on its own supply.

## 6. Limits of this release

The resonator and the bias cell have no layout; every resonator row and the
opamp rows, whose benches hold the bias cell, stand in `signoff/pending`.
reson_op and reson_tran read tail and start-up currents as device vectors of
the schematic, which the extraction will rename. The signed-off rows exclude
the xhigh_po body's temperature drift, which ngspice drops;
`doc/temperature_study.md` applies it.
