* ia_amp instrumentation amplifier signal path, two stages
{#- A resistor as its ladder draws it: one kit device for each segment, in series #}
{%- macro resistor(name, first, last, size) %}
{%- for index in range(1, size.units + 1) %}
x{{ name }}_{{ index }} {{ first if index == 1 else name ~ "_" ~ (index - 1) }} {{ last if index == size.units else name ~ "_" ~ index }} vss sky130_fd_pr__res_xhigh_po_1p41 l={{ size.l }}
{%- endfor %}
{%- endmacro %}

.subckt ia_amp inp inn outp outn out1p out1n fbp fbn sump sumn vocm ibias_p ibias_n ibias_2 vdd vss

* stage 1, non-inverting instrumentation connection
xopamp_p inp fbp out1p ibias_p vdd vss ia_opamp
xopamp_n inn fbn out1n ibias_n vdd vss ia_opamp
{{- resistor("rf_p", "out1p", "fbp", r_f) }}
{{- resistor("rg", "fbp", "fbn", r_g) }}
{{- resistor("rf_n", "fbn", "out1n", r_f) }}

* feedback capacitors across R_F
xcf_p fbp out1p sky130_fd_pr__cap_mim_m3_1 w={{ feedback.w }} l={{ feedback.l }}
xcf_n fbn out1n sky130_fd_pr__cap_mim_m3_1 w={{ feedback.w }} l={{ feedback.l }}

* stage 2, inverting, each input resistor R3 with its feedback resistor R4 to the opposite output
xota sump sumn outp outn vocm ibias_2 vdd vss ia_ota_fd
{{- resistor("r3_p", "out1p", "sump", r3) }}
{{- resistor("r4_p", "sump", "outn", r4) }}
{{- resistor("r3_n", "out1n", "sumn", r3) }}
{{- resistor("r4_n", "sumn", "outp", r4) }}

.ends ia_amp
