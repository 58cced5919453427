* ia_opamp testbench
{%- import "stage1.j2" as stage1 %}
{#- input staircase of the linear range: 5 mV steps at the output to 0.3 V, then 40 mV steps to 2.4 V #}
{%- set swing_fine = 60 %}
{%- set swing_steps = 113 %}
{%- set swing_hold = 10e-6 %}
{%- set swing_lead = 10 %}
{%- set swing_edge = 1e-6 %}

.param vcm=1.65

* common mode
vss vss 0 0
vcm cm vss {vcm}
{{- stage1.unit() }}

* gain-of-20 loop, broken at the inverting input by vinj for the loop gain and driven by
* vin for the closed-loop gain and the input noise, one source at a time
{{- stage1.supply("loop") }}
vin_loop inp_loop cm dc 0 ac 0
xloop inp_loop inn_loop out_loop ibias_loop vdd_loop vss ia_opamp
vinj_loop inn_loop fb_loop dc 0 ac 1
{{- stage1.network("loop", "cm") }}

* follower, as each op-amp sees a common-mode signal
* Both ends of R_G move together then, so R_G is returned to fb and carries no current
* while its capacitance to the substrate still loads fb. An open end would float at DC.
{{- stage1.supply("follow") }}
xfollow cm inn_follow out_follow ibias_follow vdd_follow vss ia_opamp
vinj_follow inn_follow fb_follow dc 0 ac 1
iinj_follow vss fb_follow dc 0 ac 0
{{- stage1.network("follow", "fb_follow") }}

* gain of 20 with I0 drawn from the inverting input, for the linear range
* R3 returns to a source that the control script sets to the output's operating point, as
* the virtual ground of stage 2 would hold it. The input climbs or falls in steps held
* 10 us each, long enough for the output to settle to well under 0.1 % of a step. The
* first step comes after ten holds, in which the start of the transient dies out.
{%- for side, sign in [("rise", ""), ("fall", "-")] %}
{{- stage1.supply(side) }}
vin_{{ side }} inp_{{ side }} cm dc 0 ac 1 pwl(0 0
{%- set staircase = namespace(level=0.0) %}
{%- for step in range(1, swing_steps + 1) %}
{%- set next = staircase.level + (0.25e-3 if step <= swing_fine else 2e-3) %}
+ {{ "%.7g %s%.7g %.7g %s%.7g" | format((swing_lead + step) * swing_hold, sign, staircase.level, (swing_lead + step) * swing_hold + swing_edge, sign, next) }}
{%- set staircase.level = next %}
{%- endfor %}
+ )
x{{ side }} inp_{{ side }} fb_{{ side }} out_{{ side }} ibias_{{ side }} vdd_{{ side }} vss ia_opamp
gdraw_{{ side }} fb_{{ side }} vss unit vss 0.75u
vstage2_{{ side }} stage2_{{ side }} vss {vcm}
{{- stage1.network(side, "cm", "stage2_" ~ side) }}
{%- endfor %}

{%- set tags = ["loop", "follow", "rise", "fall"] %}
{{ stage1.convergence(tags) }}

.control
set noaskquit

{{ stage1.operating_point(tags) }}

* return R3 of each swing copy to its output's operating point
{%- for side in ["rise", "fall"] %}
let {{ side }}_out_v = v(out_{{ side }})
set {{ side }}_out = "$&{{ side }}_out_v"
alter vstage2_{{ side }} dc = ${{ side }}_out
{%- endfor %}

{{ stage1.operating_point(tags) }}
let idd_ua = -i(vdd_loop) * 1e6
let vos_mv = (v(inn_loop) - v(cm)) * 1e3
let rise_out_v = v(out_rise)
let fall_out_v = v(out_fall)
print idd_ua vos_mv rise_out_v fall_out_v

echo "opamp: loops and closed-loop response"
ac dec 40 1m 1g
set voltage_plot = $curplot

* gain of 20
let loop = -v(fb_loop) / v(inn_loop)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let open_db = db(-v(out_loop) / v(inn_loop))
let gain_db = open_db[0]
meas ac loop_cross when loop_db = 0 fall = 1
meas ac loop_cross_phase find loop_phase at = loop_cross
let pm_deg = 180 + loop_cross_phase
print gain_db pm_deg

* small-signal gain of each swing copy at its own operating point
{%- for side in ["rise", "fall"] %}
let {{ side }}_gain = real(v(out_{{ side }})[0])
set {{ side }}_gain = "$&{{ side }}_gain"
{%- endfor %}
print rise_gain fall_gain

* follower, voltage ratio
* R_F is large against the input capacitance, so voltage injection alone reads the loop
* optimistic. The current ratio of the next run completes Middlebrook's double injection.
let follow_voltage = -v(fb_follow) / v(inn_follow)

echo "opamp: follower with current injection, and the closed-loop gain"
alter @vinj_follow[acmag] = 0
alter @iinj_follow[acmag] = 1
alter @vinj_loop[acmag] = 0
alter @vin_loop[acmag] = 1
ac dec 40 1m 1g
let closed_db = db(v(out_loop))
let closed_corner_db = closed_db[0] - 3
meas ac closed_corner when closed_db = closed_corner_db fall = 1
let bw_khz = closed_corner / 1e3
print bw_khz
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

echo "opamp: input noise of the gain-of-20 loop"
noise v(out_loop) vin_loop dec 20 10 10k
let noise_uv = inoise_total * 1e6
print noise_uv

echo "opamp: linear range"
* Gear integration with steps of 1 us at most. The trapezoidal rule rings, and longer
* steps put the first output step 1 % off its settled value. Time points chosen by
* ngspice's error control put it 3.7 % off at a reltol of 1e-3 and 1.5 % off at 1e-4
* (see CI times), so the fixed step stays.
option method=gear
tran {{ swing_hold }} {{ "%.7g" | format((swing_lead + swing_steps + 1) * swing_hold) }} 0 {{ swing_edge }}
linearize
{%- for side in ["rise", "fall"] %}

* {{ side }}: settled output at the end of each step, from the one at zero input
if ${{ side }}_gain lt 1
  echo "opamp: error: the {{ side }} copy has no small-signal gain"
  quit 1
end
let zero = v(out_{{ side }})[{{ swing_lead + 1 }}]
let excursion = v(out_{{ side }})[{{ swing_lead + 2 }},{{ swing_lead + swing_steps + 1 }}] - zero
let drive = v(inp_{{ side }})[{{ swing_lead + 2 }},{{ swing_lead + swing_steps + 1 }}] - v(cm)[{{ swing_lead + 2 }},{{ swing_lead + swing_steps + 1 }}]
let gain_error = abs(excursion / drive / ${{ side }}_gain - 1)
let last = length(gain_error) - 1
if gain_error[0] gt 0.01
  echo "opamp: error: the {{ side }} never reaches the small-signal gain"
  quit 1
end
if gain_error[last] le 0.01
  echo "opamp: error: the {{ side }} sweep ends before the gain falls"
  quit 1
end

* last step within 1 % of the small-signal gain, then the excursion at 1 % between it and the next
let index = 0
while gain_error[index + 1] le 0.01
  let index = index + 1
end
let fraction = (0.01 - gain_error[index]) / (gain_error[index + 1] - gain_error[index])
let {{ side }}_mv = abs(excursion[index] + fraction * (excursion[index + 1] - excursion[index])) * 1e3
{%- endfor %}
let swing_mv = rise_mv
if fall_mv lt rise_mv
  let swing_mv = fall_mv
end
print rise_mv fall_mv swing_mv

* resource use of the run, with the solver's fill-in
rusage all
.endc

.end
