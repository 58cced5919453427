* small_dac three binary current sources and their reference in one unit array
{%- macro fet(name, drain, gate, source, size, units=None) %}
{%- set count = units if units is not none else size.units %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body[size.kind] }} sky130_fd_pr__{{ size.kind }}_g5v0d10v5 w={{ size.w }} l={{ size.l }} m={{ count }} mult={{ count }}
{%- endmacro %}

.subckt small_dac bit0 bit1 bit2 pbias pcasc vdd
{{- fet("cascode_diode", "pcasc", "pcasc", "vdd", cascode_diode) }}
{{- fet("source_ref", "mid_ref", "pbias", "vdd", unit, weights.reference) }}
{{- fet("cascode_ref", "pbias", "pcasc", "mid_ref", cascode, weights.reference) }}
{%- for count in weights.bits %}
{{- fet("source" ~ loop.index0, "mid" ~ loop.index0, "pbias", "vdd", unit, count) }}
{{- fet("cascode" ~ loop.index0, "bit" ~ loop.index0, "pcasc", "mid" ~ loop.index0, cascode, count) }}
{%- endfor %}
.ends small_dac
