{#- Stage-1 load and operating point of the ia_opamp testbenches #}
{#- one 10 kOhm segment of the ladder at tt, and the body length that replaces the heads of a joint #}
{%- set segment_length = 6.74 %}
{%- set joint_length = 0.033 %}
{#- about 1 pF of cap_mim_m3_1 across R_F, as ia_amp carries it #}
{%- set feedback_side = 22.2 %}

{#- One device for each resistor, with the resistance of its segments in series, which keeps
    the nodes on which Newton can stray few #}
{%- macro resistor(name, first, last, segments) %}
x{{ name }} {{ first }} {{ last }} vss sky130_fd_pr__res_xhigh_po_1p41 l={{ "%.3f" | format(segments * segment_length + (segments - 1) * joint_length) }}
{%- endmacro %}

{#- R_F with its capacitor, R_G/2 to the far node, R3 to its return, and the clamps of the
    output and feedback nodes #}
{%- macro network(tag, far, r3_return="cm") %}
{{- resistor("rf_" ~ tag, "out_" ~ tag, "fb_" ~ tag, 19) }}
xcf_{{ tag }} fb_{{ tag }} out_{{ tag }} sky130_fd_pr__cap_mim_m3_1 w={{ feedback_side }} l={{ feedback_side }}
{{- resistor("rg_" ~ tag, "fb_" ~ tag, far, 1) }}
{{- resistor("r3_" ~ tag, "out_" ~ tag, r3_return, 2) }}
{{- clamps(["out_" ~ tag, "fb_" ~ tag], "vdd_" ~ tag) }}
{%- endmacro %}

{#- Two diodes from each node to the rails, for the operating point #}
{%- macro clamps(nodes, supply) %}
{%- for node in nodes %}
dhigh_{{ node }} {{ node }} {{ supply }} clamp
dlow_{{ node }} vss {{ node }} clamp
{%- endfor %}
{%- endmacro %}

{%- macro supply(tag) %}
vdd_{{ tag }} vdd_{{ tag }} vss {vdd}
gbias_{{ tag }} vdd_{{ tag }} ibias_{{ tag }} unit vss 1u
{%- endmacro %}

{#- How the operating point is sought #}
{%- macro newton() %}
* operating point: damped Newton steps, and gmin stepping from the guesses
* The body of each res_xhigh_po segment has a resistance that depends on the voltage across
* it and falls through zero near 48 V across a 10 kOhm segment. With undamped steps, gmin
* stepping met singular matrices at nets between two segments of the extracted ia_amp at 12
* of 33 corners and common modes, went on to true gmin stepping and left a matrix ordering
* with some 20 times the fill-in of a clean start. Linear resistors of the same value in
* place of the segments removed it at tt and 1.65 V, and node damping, which scales every
* Newton step in which a node would move more than 10 V, removed it at all 33 points. The
* plain Newton search failed within its 100 iterations at all 33 points of ia_amp and at
* most of ia_opamp's, so it is skipped.
.option nodedamping=1 noopiter
{%- endmacro %}

{#- The clamp model and the guesses for the outputs and feedback nodes #}
{%- macro convergence(tags) %}
{{- newton() }}

* clamps of each output and feedback node to the rails
* The res_xhigh_po model turns its resistance negative some 48 V across a 10 kOhm segment,
* and Newton can settle there with a node hundreds of volts outside the rails. Two diodes
* without capacitance, reverse biased at every operating point inside the rails, hold
* each output and feedback node within a diode drop of the rails while the operating
* point is sought.
.model clamp d is=1e-18

* guess for the operating point: outputs and feedback nodes only
{%- for tag in tags %}
.nodeset v(out_{{ tag }})={vcm} v(fb_{{ tag }})={vcm}
{%- endfor %}
{%- endmacro %}

{#- The clamp model alone, for a testbench that writes its own guesses #}
{%- macro clamp_model() %}
* The res_xhigh_po model turns its resistance negative some 48 V across a 10 kOhm segment,
* and Newton can settle there with a node hundreds of volts outside the rails. Two diodes
* without capacitance, reverse biased at every operating point inside the rails, hold
* each clamped node within a diode drop of the rails while the operating point is sought.
.model clamp d is=1e-18
{%- endmacro %}

{#- The bias currents are transconductances of the unit source, which a power-up ramp scales.
    ngspice 45 leaves current sources at zero after the ramp of optran. #}
{%- macro unit() %}
vunit unit vss 1
{%- endmacro %}

{#- The operating point, searched from the guesses and else by a power-up from 0 V, and its check #}
{%- macro railed(checks) %}
let railed = 0
{%- for node, supply in checks %}
let railed = railed + (v({{ node }}) lt 0) + (v({{ node }}) gt v({{ supply }}))
{%- endfor %}
{%- endmacro %}

{#- checks: each node with the supply that bounds it; label: the testbench's name in its messages #}
{%- macro settled(checks, label) %}
echo "{{ label }}: operating point"
op
{{- railed(checks) }}

* power up from 0 V where the point searched from the guesses lies outside the rails
* Every later analysis then finds its point in the same way, from the same circuit.
* Steps of 0.1 us, because ia_amp at sf_hot stops with a timestep too small at 1 us.
if railed gt 0
  echo "{{ label }}: the point from the guesses lies outside the rails; powering up from 0 V"
  option method=gear
  optran 0 0 0 0.1u 300u 100u
  op
{{- railed(checks) | indent(2) }}
end
if railed gt 0
  echo "{{ label }}: error: the operating point lies outside the rails"
  quit 1
end
{%- endmacro %}

{%- macro operating_point(tags) %}
{%- set checks = [] %}
{%- for tag in tags %}
{%- for node in ["out_" ~ tag, "fb_" ~ tag] %}
{%- set _ = checks.append((node, "vdd_" ~ tag)) %}
{%- endfor %}
{%- endfor %}
{{- settled(checks, "opamp") }}
{%- endmacro %}
