* ia_opamp testbench
{#- one 10 kOhm segment of the ladder at tt, and the body length that replaces the heads of a joint #}
{%- set segment_length = 6.74 %}
{%- set joint_length = 0.033 %}
{%- macro resistor(name, first, last, segments) %}
x{{ name }} {{ first }} {{ last }} vss sky130_fd_pr__res_xhigh_po_1p41 l={{ "%.3f" | format(segments * segment_length + (segments - 1) * joint_length) }}
{%- endmacro %}
{%- macro network(tag, far) %}
{{- resistor("rf_" ~ tag, "out_" ~ tag, "fb_" ~ tag, 19) }}
{{- resistor("rg_" ~ tag, "fb_" ~ tag, far, 1) }}
{{- resistor("r3_" ~ tag, "out_" ~ tag, "cm", 2) }}
{%- endmacro %}

* loads
* Each resistor is one res_xhigh_po device with the resistance of its 10 kOhm segments in
* series. Segments one by one give Newton tens of nodes on which it can reach the model's
* negative-resistance branch, tens of volts outside the rails.

.param vcm=1.65

* common mode
vss vss 0 0
vcm cm vss {vcm}

* gain-of-20 loop, broken at the inverting input
vdd_loop vdd_loop vss {vdd}
ibias_loop vdd_loop ibias_loop 1u
xloop cm inn_loop out_loop ibias_loop vdd_loop vss ia_opamp
vinj_loop inn_loop fb_loop dc 0 ac 1
{{- network("loop", "cm") }}

* closed-loop gain of 20
vdd_gain vdd_gain vss {vdd}
ibias_gain vdd_gain ibias_gain 1u
vin_gain inp_gain cm dc 0 ac 1
xgain inp_gain fb_gain out_gain ibias_gain vdd_gain vss ia_opamp
{{- network("gain", "cm") }}

* follower, as each op-amp sees a common-mode signal
* Both ends of R_G move together then, so R_G is returned to fb and carries no current
* while its capacitance to the substrate still loads fb. An open end would float at DC.
vdd_follow vdd_follow vss {vdd}
ibias_follow vdd_follow ibias_follow 1u
xfollow cm inn_follow out_follow ibias_follow vdd_follow vss ia_opamp
vinj_follow inn_follow fb_follow dc 0 ac 1
iinj_follow vss fb_follow dc 0 ac 0
{{- network("follow", "fb_follow") }}

{%- set tags = ["loop", "gain", "follow"] %}
{%- set inner = {"bias_p": "{vdd-1.69}", "bias_p_mid": "{vdd-1.10}", "casc_bias_p_top": "{vdd-1.12}",
                 "casc_bias_p": "{vdd-2.46}", "casc_bias_n": "1.22", "fold_p": "{vdd-1.12}",
                 "fold_n": "{vdd-1.12}", "tail": "{vcm-1.07}", "mirror_p": "0.33", "mirror_n": "0.33",
                 "mirror_in": "1.04", "out1": "0.8", "miller": "0.8"} %}

* guess for the operating point, from the corners' own solutions
* Newton needs every inner net. Its gmin stepping otherwise lands on points far outside the rails.
{%- for tag in tags %}
.nodeset v(out_{{ tag }})={vcm} v(fb_{{ tag }})={vcm}
{%- for net, value in inner.items() %}
.nodeset v(x{{ tag }}.{{ net }})={{ value }}
{%- endfor %}
{%- endfor %}

.control
set noaskquit

echo "opamp: operating point"
op

* refuse an operating point outside the rails
let railed = 0
{%- for tag in tags %}
{%- for node in ["out_" ~ tag, "fb_" ~ tag] %}
let railed = railed + (v({{ node }}) lt 0) + (v({{ node }}) gt v(vdd_{{ tag }}))
{%- endfor %}
{%- endfor %}
if railed gt 0
  echo "opamp: error: the operating point lies outside the rails"
  quit 1
end
let idd_ua = -i(vdd_loop) * 1e6
let vos_mv = (v(inn_loop) - v(cm)) * 1e3
print idd_ua vos_mv

echo "opamp: loops and closed-loop response"
ac dec 40 1m 1g
set voltage_plot = $curplot

* gain of 20
let loop = -v(fb_loop) / v(inn_loop)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let open_db = db(-v(out_loop) / v(inn_loop))
let gain_db = open_db[0]
let closed_db = db(v(out_gain))
let closed_corner_db = closed_db[0] - 3
meas ac loop_cross when loop_db = 0 fall = 1
meas ac loop_cross_phase find loop_phase at = loop_cross
meas ac closed_corner when closed_db = closed_corner_db fall = 1
let pm_deg = 180 + loop_cross_phase
let bw_khz = closed_corner / 1e3
print gain_db bw_khz pm_deg

* follower, voltage ratio
* R_F is large against the input capacitance, so voltage injection alone reads the loop
* optimistic. The current ratio of the next run completes Middlebrook's double injection.
let follow_voltage = -v(fb_follow) / v(inn_follow)

echo "opamp: follower with current injection"
alter @vinj_follow[acmag] = 0
alter @iinj_follow[acmag] = 1
ac dec 40 1m 1g
let follow_inward = -i(vinj_follow)
let follow_current = (1 - follow_inward) / follow_inward
let follow_voltage = {$voltage_plot}.follow_voltage
let follow = (follow_voltage * follow_current - 1) / (follow_voltage + follow_current + 2)
let follow_db = db(follow)
let follow_phase = 180 / pi * cph(follow)
meas ac follow_cross when follow_db = 0 fall = 1
meas ac follow_cross_phase find follow_phase at = follow_cross
let pm_unity_deg = 180 + follow_cross_phase
let unity_mhz = follow_cross / 1e6
print pm_unity_deg unity_mhz
.endc

.end
