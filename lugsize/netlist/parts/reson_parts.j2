{#- =============================================================================
    reson_parts.j2
    Supplies, drive and next-stage load of the resonator benches
    ============================================================================= #}
{% macro string(prefix, first, last, unit, units) %}
{%- for index in range(units) %}
{%- set head = first if index == 0 else prefix|lower ~ '_' ~ index %}
{%- set tail = last if index == units - 1 else prefix|lower ~ '_' ~ (index + 1) %}
{{ "%-9s %-7s %-7s %-4s" | format("XR" ~ prefix ~ "_" ~ (index + 1), head, tail, "vss") }} sky130_fd_pr__res_xhigh_po_{{ unit.model }} l={{ unit.l }}
{%- endfor %}
{%- endmacro %}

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
{{- string("NXP", "out1p", "vcm", resonator.input_resistor, resonator.input_resistor.positive_units) }}
{{- string("NXN", "out1n", "vcm", resonator.input_resistor, resonator.input_resistor.negative_units) }}
CNP   out1p vss {{ resonator.next_stage_capacitance_f }}
CNN   out1n vss {{ resonator.next_stage_capacitance_f }}
CQP   out2p vss {{ resonator.quantizer_capacitance_f }}
CQN   out2n vss {{ resonator.quantizer_capacitance_f }}
{% endmacro %}

{% macro dut() -%}
XDUT  vdd vss vcm inp inn out1p out1n out2p out2n resonator
{%- endmacro %}
