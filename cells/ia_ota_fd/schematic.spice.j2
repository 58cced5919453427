* ia_ota_fd fully differential Miller OTA with common-mode feedback to vocm
{#- The kit draws one mismatch sample for a device with m units, at the area of one unit.
    mult gives that draw the area of the whole device, and netgen drops it before LVS. #}
{%- macro fet(name, drain, gate, source, size) %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body[size.kind] }} sky130_fd_pr__{{ size.kind }}_g5v0d10v5 w={{ size.w }} l={{ size.l }} m={{ size.units }} mult={{ size.units }}
{%- endmacro %}
{#- A resistor as its ladder draws it: one kit device for each segment, in series #}
{%- macro resistor(name, first, last, size) %}
{%- for index in range(1, size.units + 1) %}
x{{ name }}_{{ index }} {{ first if index == 1 else name ~ "_" ~ (index - 1) }} {{ last if index == size.units else name ~ "_" ~ index }} vss sky130_fd_pr__res_xhigh_po_1p41 l={{ size.l }}
{%- endfor %}
{%- endmacro %}

.subckt ia_ota_fd inp inn outp outn vocm ibias vdd vss

* input pair and tail
{{- fet("in_p", "stage_p", "inp", "tail", input_pair) }}
{{- fet("in_n", "stage_n", "inn", "tail", input_pair) }}
{{- fet("tail", "tail", "ibias", "vss", tail) }}

* loads, mirrored from the common-mode reference
{{- fet("load_p", "load_p", "cm_ctrl", "vdd", load) }}
{{- fet("load_n", "load_n", "cm_ctrl", "vdd", load) }}
{{- fet("load_r", "load_r", "cm_ctrl", "vdd", load_ref) }}
{{- fet("casc_p", "stage_p", "casc_bias", "load_p", casc) }}
{{- fet("casc_n", "stage_n", "casc_bias", "load_n", casc) }}
{{- fet("casc_r", "cm_ctrl", "casc_bias", "load_r", casc_ref) }}

* output stage
{{- fet("drive_p", "outp", "stage_p", "vdd", drive) }}
{{- fet("drive_n", "outn", "stage_n", "vdd", drive) }}
{{- fet("sink_p", "outp", "ibias", "vss", sink) }}
{{- fet("sink_n", "outn", "ibias", "vss", sink) }}

* miller capacitors
xmiller_p stage_p outp sky130_fd_pr__cap_mim_m3_1 w={{ miller.w }} l={{ miller.l }}
xmiller_n stage_n outn sky130_fd_pr__cap_mim_m3_1 w={{ miller.w }} l={{ miller.l }}

* common-mode sense
{{- resistor("sense_p", "outp", "cm_sense", sense) }}
{{- resistor("sense_n", "outn", "cm_sense", sense) }}
xsense_cap_p outp cm_sense sky130_fd_pr__cap_mim_m3_1 w={{ sense_cap.w }} l={{ sense_cap.l }}
xsense_cap_n outn cm_sense sky130_fd_pr__cap_mim_m3_1 w={{ sense_cap.w }} l={{ sense_cap.l }}

* common-mode amplifier
{{- fet("cm_in", "cm_ctrl", "cm_sense", "cm_tail", cm_pair) }}
{{- fet("cm_ref", "cm_other", "vocm", "cm_tail", cm_pair) }}
{{- fet("cm_other", "cm_other", "cm_other", "vdd", cm_other) }}
{{- fet("cm_tail", "cm_tail", "ibias", "vss", cm_tail) }}

* reference and cascode bias
{{- fet("bias_diode", "ibias", "ibias", "vss", bias_diode) }}
{{- fet("casc_sink", "casc_bias", "ibias", "vss", casc_sink) }}
{{- fet("casc_diode", "casc_bias", "casc_bias", "vdd", casc_diode) }}

.ends ia_ota_fd
