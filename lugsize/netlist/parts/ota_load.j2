{#- =============================================================================
    ota_load.j2
    Resonator load and supplies shared by the opamp benches
    ============================================================================= #}
{%- import "passives.j2" as passives %}
{%- set columns = passives.bench_columns %}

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
{{- passives.resistor_string("B", "vddb", "rb", bias.resistor, bias.resistor.units, columns) }}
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
{{- passives.resistor_string("ZP", "outp", "zcp", resonator.zero_resistor, resonator.zero_resistor.positive_units, columns) }}
{{- passives.capacitor_units("1P", "rinn", "zcp", resonator.integrating_capacitor, columns) }}
{{- passives.resistor_string("QP", "outp", "rinn", resonator.damping_resistor, resonator.damping_resistor.positive_units, columns) }}
{{- passives.resistor_string("ZN", "outn", "zcn", resonator.zero_resistor, resonator.zero_resistor.negative_units, columns) }}
{{- passives.capacitor_units("1N", "rinp", "zcn", resonator.integrating_capacitor, columns) }}
{{- passives.resistor_string("QN", "outn", "rinp", resonator.damping_resistor, resonator.damping_resistor.negative_units, columns) }}
* replica inputs: RIN and RFB to AC ground at VCM, and the input capacitance
{{- passives.resistor_string("IRP", "rinp", "vcm", resonator.input_resistor, resonator.input_resistor.positive_units, columns) }}
{{- passives.resistor_string("FRP", "rinp", "vcm", resonator.feedback_resistor, resonator.feedback_resistor.positive_units, columns) }}
{{- passives.resistor_string("IRN", "rinn", "vcm", resonator.input_resistor, resonator.input_resistor.negative_units, columns) }}
{{- passives.resistor_string("FRN", "rinn", "vcm", resonator.feedback_resistor, resonator.feedback_resistor.negative_units, columns) }}
CRP   rinp vcm  {{ cell.input_capacitance_f }}
CRN   rinn vcm  {{ cell.input_capacitance_f }}
* RI2 into the second opamp's virtual ground
{{- passives.resistor_string("I2P", "outp", "vcm", resonator.integrating_resistor, resonator.integrating_resistor.positive_units, columns) }}
{{- passives.resistor_string("I2N", "outn", "vcm", resonator.integrating_resistor, resonator.integrating_resistor.negative_units, columns) }}
* next resonator's RIN and the modulator's input capacitance
{{- passives.resistor_string("NXP", "outp", "vcm", resonator.input_resistor, resonator.input_resistor.positive_units, columns) }}
{{- passives.resistor_string("NXN", "outn", "vcm", resonator.input_resistor, resonator.input_resistor.negative_units, columns) }}
CNP   outp vss  {{ resonator.next_stage_capacitance_f }}
CNN   outn vss  {{ resonator.next_stage_capacitance_f }}
{%- else %}
* ---- load: second integrator -----------------------------------------------
* C2 with RZ2 returns to replicas of the inputs it feeds back to
{{- passives.resistor_string("ZP", "outp", "zcp", resonator.zero_resistor, resonator.zero_resistor.positive_units, columns) }}
{{- passives.capacitor_units("2P", "rinn", "zcp", resonator.integrating_capacitor, columns) }}
{{- passives.resistor_string("ZN", "outn", "zcn", resonator.zero_resistor, resonator.zero_resistor.negative_units, columns) }}
{{- passives.capacitor_units("2N", "rinp", "zcn", resonator.integrating_capacitor, columns) }}
* replica inputs: RI2 to AC ground at VCM, and the input capacitance
{{- passives.resistor_string("I2RP", "rinp", "vcm", resonator.integrating_resistor, resonator.integrating_resistor.positive_units, columns) }}
{{- passives.resistor_string("I2RN", "rinn", "vcm", resonator.integrating_resistor, resonator.integrating_resistor.negative_units, columns) }}
CRP   rinp vcm  {{ cell.input_capacitance_f }}
CRN   rinn vcm  {{ cell.input_capacitance_f }}
* RFB into the first opamp's virtual ground
{{- passives.resistor_string("FBP", "outp", "vcm", resonator.feedback_resistor, resonator.feedback_resistor.positive_units, columns) }}
{{- passives.resistor_string("FBN", "outn", "vcm", resonator.feedback_resistor, resonator.feedback_resistor.negative_units, columns) }}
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
