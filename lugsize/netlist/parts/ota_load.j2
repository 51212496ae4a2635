{#- =============================================================================
    ota_load.j2
    Resonator load and supplies shared by the opamp benches
    ============================================================================= #}
{% macro string(prefix, first, last, unit, units) %}
{%- for index in range(units) %}
{%- set head = first if index == 0 else prefix|lower ~ '_' ~ index %}
{%- set tail = last if index == units - 1 else prefix|lower ~ '_' ~ (index + 1) %}
{{ "%-9s %-7s %-7s %-4s" | format("XR" ~ prefix ~ "_" ~ (index + 1), head, tail, "vss") }} sky130_fd_pr__res_xhigh_po_{{ unit.model }} l={{ unit.l }}
{%- endfor %}
{%- endmacro %}
{% macro capacitor(prefix, top, bottom, unit) %}
{%- for index in range(unit.m) %}
{{ "%-9s %-7s %-7s" | format("XC" ~ prefix ~ "_" ~ (index + 1), top, bottom) }} sky130_fd_pr__cap_mim_m3_1 w={{ unit.w }} l={{ unit.l }}
{%- endfor %}
{%- endmacro %}

{% macro supplies(name, cell, bias, drive=true) -%}
* ---- supplies and bias ------------------------------------------------------
* the bias cell has its own supply, so that VDD carries the opamp alone, and
* VIB reads the reference current the opamp takes from it
.param vcm={{ cell.vcm_v }}
VDD   vdd  0    {vdd}
VDDB  vddb 0    {vdd}
VSS   vss  0    0
VCM   vcm  0    {vcm}
{%- if name == "ota1" %}
XBIAS vddb vss  ibias_source ibias_spare rb bias
{%- else %}
XBIAS vddb vss  ibias_spare ibias_source rb bias
{%- endif %}
* RB, which the resonator draws in its resistor array, on the bias supply
{{- string("B", "vddb", "rb", bias.resistor, bias.resistor.units) }}
VIB   ibias_source ibias 0
VSPARE ibias_spare vss 0
* start the DC solution at the balanced point; the latched state is also a solution
.nodeset v(inp)={vcm} v(inn)={vcm} v(outp)={vcm} v(outn)={vcm}

* ---- drive and DC hold ------------------------------------------------------
{%- if drive %}
VSP   sp   vcm  dc 0 ac 0.5
VSN   sn   vcm  dc 0 ac 0.5 180
{%- else %}
VSP   sp   vcm  dc 0
VSN   sn   vcm  dc 0
{%- endif %}
CDP   sp   inp  1
CDN   sn   inn  1
LHP   outn inp  1e9
LHN   outp inn  1e9
{%- endmacro %}

{% macro load(name, cell, resonator, parasitics={}) -%}
{% if name == "ota1" %}
* ---- load: first integrator ------------------------------------------------
* C1 with RZ1, and RQ, return to replicas of the inputs they feed back to
{{- string("ZP", "outp", "zcp", resonator.zero_resistor, resonator.zero_resistor.positive_units) }}
{{- capacitor("1P", "rinn", "zcp", resonator.integrating_capacitor) }}
{{- string("QP", "outp", "rinn", resonator.damping_resistor, resonator.damping_resistor.positive_units) }}
{{- string("ZN", "outn", "zcn", resonator.zero_resistor, resonator.zero_resistor.negative_units) }}
{{- capacitor("1N", "rinp", "zcn", resonator.integrating_capacitor) }}
{{- string("QN", "outn", "rinp", resonator.damping_resistor, resonator.damping_resistor.negative_units) }}
* replica inputs: RIN and RFB to AC ground at VCM, and the input capacitance
{{- string("IRP", "rinp", "vcm", resonator.input_resistor, resonator.input_resistor.positive_units) }}
{{- string("FRP", "rinp", "vcm", resonator.feedback_resistor, resonator.feedback_resistor.positive_units) }}
{{- string("IRN", "rinn", "vcm", resonator.input_resistor, resonator.input_resistor.negative_units) }}
{{- string("FRN", "rinn", "vcm", resonator.feedback_resistor, resonator.feedback_resistor.negative_units) }}
CRP   rinp vcm  {{ cell.input_capacitance_f }}
CRN   rinn vcm  {{ cell.input_capacitance_f }}
* RI2 into the second opamp's virtual ground
{{- string("I2P", "outp", "vcm", resonator.integrating_resistor, resonator.integrating_resistor.positive_units) }}
{{- string("I2N", "outn", "vcm", resonator.integrating_resistor, resonator.integrating_resistor.negative_units) }}
* next resonator's RIN and the modulator's input capacitance
{{- string("NXP", "outp", "vcm", resonator.input_resistor, resonator.input_resistor.positive_units) }}
{{- string("NXN", "outn", "vcm", resonator.input_resistor, resonator.input_resistor.negative_units) }}
CNP   outp vss  {{ resonator.next_stage_capacitance_f }}
CNN   outn vss  {{ resonator.next_stage_capacitance_f }}
{%- else %}
* ---- load: second integrator -----------------------------------------------
* C2 with RZ2 returns to replicas of the inputs it feeds back to
{{- string("ZP", "outp", "zcp", resonator.zero_resistor, resonator.zero_resistor.positive_units) }}
{{- capacitor("2P", "rinn", "zcp", resonator.integrating_capacitor) }}
{{- string("ZN", "outn", "zcn", resonator.zero_resistor, resonator.zero_resistor.negative_units) }}
{{- capacitor("2N", "rinp", "zcn", resonator.integrating_capacitor) }}
* replica inputs: RI2 to AC ground at VCM, and the input capacitance
{{- string("I2RP", "rinp", "vcm", resonator.integrating_resistor, resonator.integrating_resistor.positive_units) }}
{{- string("I2RN", "rinn", "vcm", resonator.integrating_resistor, resonator.integrating_resistor.negative_units) }}
CRP   rinp vcm  {{ cell.input_capacitance_f }}
CRN   rinn vcm  {{ cell.input_capacitance_f }}
* RFB into the first opamp's virtual ground
{{- string("FBP", "outp", "vcm", resonator.feedback_resistor, resonator.feedback_resistor.positive_units) }}
{{- string("FBN", "outn", "vcm", resonator.feedback_resistor, resonator.feedback_resistor.negative_units) }}
* quantizer and feedforward paths
CQP   outp vss  {{ resonator.quantizer_capacitance_f }}
CQN   outn vss  {{ resonator.quantizer_capacitance_f }}
{%- endif %}
{%- if parasitics %}

* ---- resonator wiring ------------------------------------------------------
* the resonator's own wiring and plate capacitance at this opamp's ports, from
* its extraction less the opamp's (design/parasitics.toml); inputs at their replicas
CWOP  outp vss  {{ parasitics.OUTP }}
CWON  outn vss  {{ parasitics.OUTN }}
CWIP  rinp vcm  {{ parasitics.INP }}
CWIN  rinn vcm  {{ parasitics.INN }}
{%- endif %}
{% endmacro %}
