* small_ota differential stage with a mirror load and a load capacitor
{%- macro fet(name, drain, gate, source, size) %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body[size.kind] }} sky130_fd_pr__{{ size.kind }}_g5v0d10v5 w={{ size.w }} l={{ size.l }} m={{ size.units }}
{%- endmacro %}

.subckt small_ota inp inn out tail vdd vss
{{- fet("in_p", "mirror", "inp", "tail", input_pair) }}
{{- fet("in_n", "out", "inn", "tail", input_pair) }}
{{- fet("load_p", "mirror", "mirror", "vdd", load) }}
{{- fet("load_n", "out", "mirror", "vdd", load) }}
xload_cap out vss sky130_fd_pr__cap_mim_m3_1 w={{ load_cap.w }} l={{ load_cap.l }}
.ends small_ota
