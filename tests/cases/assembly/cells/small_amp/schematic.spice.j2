* small_amp two small_ota followers joined by a resistor ladder, with a capacitor across each feedback resistor
{%- macro resistor(name, first, last, size) %}
{%- for index in range(1, size.units + 1) %}
x{{ name }}_{{ index }} {{ first if index == 1 else name ~ "_" ~ (index - 1) }} {{ last if index == size.units else name ~ "_" ~ index }} vss sky130_fd_pr__res_xhigh_po_1p41 l={{ size.l }}
{%- endfor %}
{%- endmacro %}

.subckt small_amp inp inn outp outn tail_p tail_n vdd vss
xota_p inp fbp outp tail_p vdd vss small_ota
xota_n inn fbn outn tail_n vdd vss small_ota
{{- resistor("rf_p", "outp", "fbp", r_f) }}
{{- resistor("rg", "fbp", "fbn", r_g) }}
{{- resistor("rf_n", "fbn", "outn", r_f) }}
xcf_p fbp outp sky130_fd_pr__cap_mim_m3_1 w={{ feedback.w }} l={{ feedback.l }}
xcf_n fbn outn sky130_fd_pr__cap_mim_m3_1 w={{ feedback.w }} l={{ feedback.l }}
.ends small_amp
