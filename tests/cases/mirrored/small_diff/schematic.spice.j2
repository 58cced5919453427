* small_diff differential pair with diode loads and a capacitor on each output
{%- macro fet(name, drain, gate, source, size) %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body[size.kind] }} sky130_fd_pr__{{ size.kind }}_g5v0d10v5 w={{ size.w }} l={{ size.l }} m={{ size.units }}
{%- endmacro %}

.subckt small_diff inp inn outp outn tail vdd vss
{{- fet("in_p", "outp", "inp", "tail", input_pair) }}
{{- fet("in_n", "outn", "inn", "tail", input_pair) }}
{{- fet("load_p", "outp", "outp", "vdd", load) }}
{{- fet("load_n", "outn", "outn", "vdd", load) }}
xcap_p outp vss sky130_fd_pr__cap_mim_m3_1 w={{ out_cap.w }} l={{ out_cap.l }}
xcap_n outn vss sky130_fd_pr__cap_mim_m3_1 w={{ out_cap.w }} l={{ out_cap.l }}
.ends small_diff
