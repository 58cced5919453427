{#- ia_amp as the amp testbench holds it #}
{%- import "stage1.j2" as stage1 %}

{#- stage nodes that the clamps and the operating-point check hold between the rails #}
{%- set nodes = ["out1p", "out1n", "fbp", "fbn", "sump", "sumn", "outp", "outn"] %}

{%- macro supplies() %}
* supplies, references and the common mode
vss vss 0 0
vdd vdd vss {vdd}
vocm vocm vss 1.65 ac 0
vcm cm vss {vcm}
{{- stage1.unit() }}
{%- for pin in ["ibias_p", "ibias_n", "ibias_2"] %}
g{{ pin }} vdd {{ pin }} unit vss 1u
{%- endfor %}
{%- endmacro %}

{#- The two inputs from the differential source at node input, split evenly about the common mode #}
{%- macro split() %}
einp inp cm input vss 0.5
einn inn cm input vss -0.5
{%- endmacro %}

{%- macro amplifier() %}
* the amplifier with I0 drawn from each inverting input and the largest load of the datasheet
xamp inp inn outp outn out1p out1n fbp fbn sump sumn vocm ibias_p ibias_n ibias_2 vdd vss ia_amp
gdraw_p fbp vss unit vss 0.75u
gdraw_n fbn vss unit vss 0.75u
cload_p outp vss 10p
cload_n outn vss 10p
{%- endmacro %}

{#- Node damping, the clamps and the guesses with which the operating point is sought #}
{%- macro convergence() %}
{{ stage1.newton() }}

* clamps of the stage nodes to the rails
{{- stage1.clamp_model() }}
{{- stage1.clamps(nodes, "vdd") }}

* guess for the operating point: every stage node at its common mode
.nodeset v(out1p)={vcm} v(out1n)={vcm} v(fbp)={vcm} v(fbn)={vcm} v(sump)={vcm} v(sumn)={vcm}
.nodeset v(outp)=1.65 v(outn)=1.65
{%- endmacro %}

{#- The operating point and its check; label: the testbench's name in its messages #}
{%- macro settled(label) %}
{%- set checks = [] %}
{%- for node in nodes %}
{%- set _ = checks.append((node, "vdd")) %}
{%- endfor %}
{{- stage1.settled(checks, label) }}
{%- endmacro %}
