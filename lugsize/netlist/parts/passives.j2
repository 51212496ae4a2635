{#- =============================================================================
    passives.j2
    Resistor strings and MIM capacitors of every template
    ============================================================================= #}
{#- Every macro writes each of its lines after a newline, so that a call opened
    with {{- continues the line before it. #}

{#- ---- columns ----------------------------------------------------------------
    body net and column widths of each netlist family; the widths differ from
    family to family and are kept, so that the committed netlists do not move #}
{%- set opamp_columns     = {"body": "VSS", "resistor": (7, 7, 7, 5), "capacitor": (5, 5, 5)} %}
{%- set resonator_columns = {"body": "VSS", "resistor": (8, 7, 7, 5), "capacitor": (8, 7, 7)} %}
{%- set bench_columns     = {"body": "vss", "resistor": (9, 7, 7, 4), "capacitor": (9, 7, 7)} %}

{#- ---- padded fields ---------------------------------------------------------- #}
{%- macro fields(widths, cells) %}
{%- for cell in cells %}{% if not loop.first %} {% endif %}{{ "%-*s" | format(widths[loop.index0], cell) }}{% endfor %}
{%- endmacro %}

{#- ---- resistor string ---------------------------------------------------------
    units equal xhigh_po units from first to last, named XR<prefix>_<n>, with
    inner nodes <prefix>_<n> in lower case #}
{%- macro resistor_string(prefix, first, last, unit, units, columns) %}
{%- for index in range(units) %}
{%- set head = first if index == 0 else prefix|lower ~ '_' ~ index %}
{%- set tail = last if index == units - 1 else prefix|lower ~ '_' ~ (index + 1) %}
{{ fields(columns.resistor, ["XR" ~ prefix ~ "_" ~ (index + 1), head, tail, columns.body]) }} sky130_fd_pr__res_xhigh_po_{{ unit.model }} l={{ unit.l }}
{%- endfor %}
{%- endmacro %}

{#- ---- capacitor units ----------------------------------------------------------
    one line a MIM unit, named XC<prefix>_<n>, as the layout draws them #}
{%- macro capacitor_units(prefix, top, bottom, unit, columns) %}
{%- for index in range(unit.m) %}
{{ fields(columns.capacitor, ["XC" ~ prefix ~ "_" ~ (index + 1), top, bottom]) }} sky130_fd_pr__cap_mim_m3_1 w={{ unit.w }} l={{ unit.l }}
{%- endfor %}
{%- endmacro %}

{#- ---- capacitor ----------------------------------------------------------------
    one line of m MIM units, named XC<prefix> #}
{%- macro capacitor(prefix, top, bottom, unit, columns) %}
{{ fields(columns.capacitor, ["XC" ~ prefix, top, bottom]) }} sky130_fd_pr__cap_mim_m3_1 w={{ unit.w }} l={{ unit.l }} m={{ unit.m }}
{%- endmacro %}
