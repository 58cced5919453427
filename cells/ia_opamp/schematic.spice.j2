* ia_opamp two-stage Miller op-amp
{#- The kit draws one mismatch sample for a device with m units, at the area of one unit.
    mult gives that draw the area of the whole device, and netgen drops it before LVS. #}
{%- macro fet(name, drain, gate, source, size) %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body[size.kind] }} sky130_fd_pr__{{ size.kind }}_g5v0d10v5 w={{ size.w }} l={{ size.l }} m={{ size.units }} mult={{ size.units }}
{%- endmacro %}

.subckt ia_opamp inp inn out ibias vdd vss

* input pair and tail
{{- fet("in_p", "fold_p", "inp", "tail", input_pair) }}
{{- fet("in_n", "fold_n", "inn", "tail", input_pair) }}
{{- fet("tail", "tail", "ibias", "vss", tail) }}

* folding sources
{{- fet("fold_p", "fold_p", "bias_p", "vdd", fold_source) }}
{{- fet("fold_n", "fold_n", "bias_p", "vdd", fold_source) }}

* pmos cascodes
{{- fet("casc_p_p", "out1", "casc_bias_p", "fold_p", casc_p) }}
{{- fet("casc_p_n", "mirror_in", "casc_bias_p", "fold_n", casc_p) }}

* nmos cascodes
{{- fet("casc_n_p", "out1", "casc_bias_n", "mirror_p", casc_n) }}
{{- fet("casc_n_n", "mirror_in", "casc_bias_n", "mirror_n", casc_n) }}

* mirror
{{- fet("mirror_p", "mirror_p", "mirror_in", "vss", mirror) }}
{{- fet("mirror_n", "mirror_n", "mirror_in", "vss", mirror) }}

* output stage
{{- fet("out_drive", "out", "out1", "vss", out_drive) }}
{{- fet("out_load", "out", "bias_p", "vdd", out_load) }}

* miller capacitor and nulling device
{{- fet("null", "out1", "vdd", "miller", null) }}
xmiller miller out sky130_fd_pr__cap_mim_m3_1 w={{ miller.w }} l={{ miller.l }}

* reference
{{- fet("bias_diode", "ibias", "ibias", "vss", bias_diode) }}

* folding source bias
{{- fet("bias_sink_p", "bias_p", "ibias", "vss", bias_sink_p) }}
{{- fet("bias_ref_casc", "bias_p", "casc_bias_p", "bias_p_mid", bias_ref_casc) }}
{{- fet("bias_ref_source", "bias_p_mid", "bias_p", "vdd", bias_ref_source) }}

* pmos cascode bias
{{- fet("bias_sink_c", "casc_bias_p", "ibias", "vss", bias_sink_c) }}
{{- fet("casc_bias_p", "casc_bias_p", "casc_bias_p", "casc_bias_p_top", casc_bias_p) }}
{{- fet("casc_bias_p_top", "casc_bias_p_top", "casc_bias_p_top", "vdd", casc_bias_p_top) }}

* nmos cascode bias
{{- fet("casc_bias_n_source", "casc_bias_n", "bias_p", "vdd", casc_bias_n_source) }}
{{- fet("casc_bias_n", "casc_bias_n", "casc_bias_n", "vss", casc_bias_n) }}

.ends ia_opamp
