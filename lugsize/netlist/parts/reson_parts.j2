{#- =============================================================================
    reson_parts.j2
    Supplies, drive and next-stage load of the resonator benches
    ============================================================================= #}
{%- import "passives.j2" as passives %}
{%- set columns = passives.bench_columns %}

{% macro supplies(vcm, ramp_ms=none) -%}
* ---- supplies ---------------------------------------------------------------
.param vcm={{ vcm }}
{%- if ramp_ms %}
* VRAMP takes VDD from 0 at the start of a transient; its DC value is 0
VDD   vdd  vramp {vdd}
VRAMP vramp 0   dc 0 pwl(0 {-vdd} {{ ramp_ms }}m 0)
{%- else %}
VDD   vdd  0    {vdd}
{%- endif %}
VSS   vss  0    0
VCM   vcm  0    {vcm}
* start the DC solution at the balanced point
.nodeset v(out1p)={vcm} v(out1n)={vcm} v(out2p)={vcm} v(out2n)={vcm}
{% endmacro %}

{% macro load(resonator) %}
* ---- next-stage load ----------------------------------------------------------
* OUT1 drives the next resonator's RIN and the modulator input, OUT2 the
* quantizer and feedforward paths
{{- passives.resistor_string("NXP", "out1p", "vcm", resonator.input_resistor, resonator.input_resistor.positive_units, columns) }}
{{- passives.resistor_string("NXN", "out1n", "vcm", resonator.input_resistor, resonator.input_resistor.negative_units, columns) }}
CNP   out1p vss {{ resonator.next_stage_capacitance_f }}
CNN   out1n vss {{ resonator.next_stage_capacitance_f }}
CQP   out2p vss {{ resonator.quantizer_capacitance_f }}
CQN   out2n vss {{ resonator.quantizer_capacitance_f }}
{% endmacro %}

{% macro dut() -%}
XDUT  vdd vss vcm inp inn out1p out1n out2p out2n resonator
{%- endmacro %}
