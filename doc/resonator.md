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
| VCM          | input     | common-mode reference, 0.42 V                    |
| INP, INN     | input     | differential input, through RIN                  |
| OUT1P, OUT1N | output    | first integrator, bandpass response              |
| OUT2P, OUT2N | output    | second integrator                                |

The bias cell has the ports below, in this order.

| Port           | Direction | Function                                     |
|----------------|-----------|----------------------------------------------|
| VDD, VSS       | supply    | 1.2 V supply and ground                      |
| IBIAS1, IBIAS2 | output    | 10 uA at tt into the IBIAS pin of ota1, ota2 |

## 3. Sizing

`make hand` (`lugsize.handsize`) wrote `design/hand.toml`. The passives are
listed below; every resistor is a series string of equal units, written unit
by unit as the layout will draw them, and every capacitor a set of 10 x 10 um
MIM units. Values are the kit's nominal ones.

| Element  | Units                        | Value per side       |
|----------|------------------------------|----------------------|
| RIN, RI2, RFB | 2 x xhigh_po_2p85, 9.31 um | 13.42 kOhm         |
| RQ       | 14 x xhigh_po_1p41, 19.43 um | 402 kOhm (30 R)      |
| RZ       | 1 x xhigh_po_5p73, 0.88 um   | 342 Ohm              |
| C1, C2   | 11 x cap_mim_m3_1, 10 x 10 um | 2.27 pF             |
| RB       | 2 x xhigh_po_2p85, 6.87 um   | 9.93 kOhm            |

R follows from the noise row at ss, at 0.72 of the resistors' own bound of
18.75 kOhm, and R C from f0 with the finite-fu correction 1/(1 + 1.5 f0/fu).
The units of 2.85 um by 9.31 um hold the f0 mismatch. RB follows from the
beta multiplier's equation with |VGS| from the gm/ID tables; that hand model
gives the reference current within 3 % and its gm within 2.2 % of the
operating point at tt, ss and ff (`tests/test_bias.py`).

RZ comes from the damping budget. To first order, 1/Q is R/RQ plus, for each
integrator, G/(w0 C A0) and w0 RZ C, less the excess phase (f0/fu)(1 + Cin/C),
where G is the conductance at the virtual ground that C does not multiply.
The hand sizing simulates both opamps with the bias cell at tt, ss, ff and
the four conditions of the temperature study, evaluates the budget at each,
and sets RZ so that 1/Q is centred between a floor of 0.004 and 0.045 (Q = 20
less a guard of 0.005). It then simulates the resonator at every condition
and trims RZ by the simulated 1/Q. The record's damping tables from
`make hand` are summarised below; the budget puts 0.009 to 0.013 more damping
than the simulation at the signed-off corners, which the trim takes out.

| Condition | f0 MHz | ugf1 MHz | ugf2 MHz | Q budget | Q simulated | I mA  |
|-----------|--------|----------|----------|----------|-------------|-------|
| tt        | 4.967  | 154.4    | 177.9    | 28.0     | 40.8        | 0.660 |
| ss        | 3.806  | 122.4    | 142.2    | 23.9     | 34.7        | 0.629 |
| ff        | 6.681  | 192.7    | 216.9    | 38.2     | 57.8        | 0.634 |
| high_cold | 3.221  | 91.8     | 104.0    | 40.1     | 57.6        | 0.318 |
| high_hot  | 4.425  | 146.4    | 169.8    | 17.6     | 24.9        | 0.864 |
| low_hot   | 7.493  | 211.5    | 224.7    | 16.3     | 26.4        | 1.147 |
| low_cold  | 5.728  | 144.3    | 156.4    | 78.8     | 131.8       | 0.434 |

## 4. Results

The table below gives the resonator's rows in `signoff run
signoff/resonator.toml` (signoff 1.6c, verdict OPEN, 2026-12-19) on the
schematic: the resonator has no layout yet, so every row is its ROW/schematic
item and stands in `signoff/pending`. Mismatch rows are 40 fixed-seed samples
at tt.

| Row               | Limit              | tt      | ss      | ff      |
|-------------------|--------------------|---------|---------|---------|
| f0 (MHz)          | 4.85 to 5.15, tt   | 4.967   | 3.806   | 6.681   |
| f0_mc (MHz)       | 4.85 to 5.15       | 4.904 to 5.014 |  |        |
| f0_sigma          | <= 0.01, stretch   | 0.0053  |         |         |
| q                 | >= 20              | 40.8    | 34.7    | 57.8    |
| q_mc              | >= 20              | 30.4 to 129 |     |         |
| q_ring            | >= 20              | 41.2    | 34.9    | 58.4    |
| current (mA)      | <= 1.5             | 0.660   | 0.629   | 0.634   |
| noise (uV rms)    | <= 30, stretch     | 27.1    | 32.3    | 22.6    |
| bias_start (%)    | -5 to 5            | -0.0002 | 0.0004  | 0.0010  |
| bias_start_ramp (%) | -5 to 5          | -0.0001 | -0.0000 | -0.0000 |
| bias_start_branch (%) | <= 1           | 0.38    | 0.40    | 0.28    |

f0 binds at tt only; at ss and ff it is the stretch row f0_corners, which
sizes the tuning range. q agrees with q_ring within 1.2 % and f0 with the
kit's R and C within 0.2 % (`tests/test_resonator.py`). Of the three faults
added with the resonator, half_integrating_resistor (f0 5.85 MHz) and
no_startup (-100 % at tt and ff) are caught; half_miller_capacitor_q is a
listed miss, as `doc/design_review.rst` section 6 records.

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
