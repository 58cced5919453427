* mixed devices for the group table checks
{%- macro fet(name, drain, body_net, size) %}
x{{ name }} {{ drain }} g s {{ body_net }} sky130_fd_pr__{{ size.kind }}_g5v0d10v5 w={{ size.w }} l={{ size.l }} m={{ size.units }}
{%- endmacro %}

.subckt mixed g s vdd vss
{{- fet("left_a", "da", "vss", unit) }}
{{- fet("left_b", "db", "vss", unit) }}
{{- fet("odd", "dodd", "vss", odd) }}
{{- fet("wide", "dwide", "vss", wide) }}
{{- fet("long", "dlong", "vss", long) }}
{{- fet("p", "dp", "vdd", pmos) }}

* body on the other kind's net
{{- fet("lifted", "dlifted", "vdd", unit) }}
{{- fet("p_low", "dplow", "vss", pmos) }}

xcap dcap vss sky130_fd_pr__cap_mim_m3_1 w={{ cap.w }} l={{ cap.l }}
.ends mixed
