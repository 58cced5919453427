* trim_dac 6-bit current-steering DAC on a pedestal
{#- The kit draws one mismatch sample for a device with m units, at the area of one unit.
    mult gives that draw the area of the whole device, and netgen drops it before LVS. #}
{%- macro fet(name, drain, gate, source, size, units=None) %}
{%- set count = units if units is not none else size.units %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body[size.kind] }} sky130_fd_pr__{{ size.kind }}_g5v0d10v5 w={{ size.w }} l={{ size.l }} m={{ count }} mult={{ count }}
{%- endmacro %}
{%- set bits = weights.bits | length %}

.subckt trim_dac {% for bit in range(bits) %}trim{{ bit }} {% endfor %}out ibias vdd vss

* reference and cascode bias
{{- fet("bias_diode", "ibias", "ibias", "vss", bias_diode) }}
{{- fet("reference_sink", "pbias", "ibias", "vss", reference_sink) }}
{{- fet("cascode_sink", "pcasc", "ibias", "vss", cascode_sink) }}
{{- fet("cascode_diode", "pcasc", "pcasc", "vdd", cascode_diode) }}

* decoupling of the cascode gates, which every bit's switching kicks through its cascodes
xdecouple pcasc vdd sky130_fd_pr__cap_mim_m3_1 w={{ decouple.w }} l={{ decouple.l }}

* reference units, diode connected through their cascodes
{{- fet("source_ref", "mid_ref", "pbias", "vdd", unit, weights.reference) }}
{{- fet("cascode_ref", "pbias", "pcasc", "mid_ref", cascode, weights.reference) }}

* pedestal units, always on
{{- fet("source_ped", "mid_ped", "pbias", "vdd", unit, weights.pedestal) }}
{{- fet("cascode_ped", "out", "pcasc", "mid_ped", cascode, weights.pedestal) }}

* bit units
{%- for count in weights.bits %}
{{- fet("source" ~ loop.index0, "mid" ~ loop.index0, "pbias", "vdd", unit, count) }}
{{- fet("cascode" ~ loop.index0, "bit" ~ loop.index0, "pcasc", "mid" ~ loop.index0, cascode, count) }}
{%- endfor %}

* steering switches, to out when the bit is set and to vss when it is clear
{%- for bit in range(bits) %}
{{- fet("on" ~ bit, "out", "sel" ~ bit, "bit" ~ bit, switch) }}
{{- fet("off" ~ bit, "bit" ~ bit, "selb" ~ bit, "vss", switch) }}
{%- endfor %}

* switch drivers
{%- for bit in range(bits) %}
{{- fet("invert_n" ~ bit, "selb" ~ bit, "trim" ~ bit, "vss", driver_n) }}
{{- fet("invert_p" ~ bit, "selb" ~ bit, "trim" ~ bit, "vdd", driver_p) }}
{{- fet("buffer_n" ~ bit, "sel" ~ bit, "selb" ~ bit, "vss", driver_n) }}
{{- fet("buffer_p" ~ bit, "sel" ~ bit, "selb" ~ bit, "vdd", driver_p) }}
{%- endfor %}

.ends trim_dac
