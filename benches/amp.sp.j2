* ia_amp testbench
{%- import "ia_amp.j2" as circuit %}
{#- input sequence of the transient: zero, +5 mV and -5 mV, then -12 mV to +12 mV in 1 mV steps #}
{%- set lead = 20e-6 %}
{%- set linear_hold = 40e-6 %}
{%- set linear_input = 5e-3 %}
{%- set sweep_hold = 60e-6 %}
{%- set sweep_levels = range(-12, 13) %}
{%- set edge = 0.5e-6 %}
{%- set grid = 1e-6 %}
{%- set holds = [(linear_input, linear_hold), (-linear_input, linear_hold)] %}
{%- for level in sweep_levels %}
{%- set _ = holds.append((level * 1e-3, sweep_hold)) %}
{%- endfor %}

.param vcm=1.65
{{ circuit.supplies() }}

* differential input, split evenly about the common mode
vin input vss dc 0 ac 1 pwl(0 0
{%- set clock = namespace(time=lead, level=0.0) %}
{%- for level, hold in holds %}
+ {{ "%.7g %.7g %.7g %.7g" | format(clock.time, clock.level, clock.time + edge, level) }}
{%- set clock.time = clock.time + hold %}
{%- set clock.level = level %}
{%- endfor %}
+ )
{{- circuit.split() }}
{{ circuit.amplifier() }}
{{ circuit.convergence() }}

.control
set noaskquit

{{ circuit.settled("amp") }}
let idd_ua = -i(vdd) * 1e6
let out1_cm_v = (v(out1p) + v(out1n)) / 2
let out_cm_v = (v(outp) + v(outn)) / 2
print idd_ua out1_cm_v out_cm_v

echo "amp: differential response"
ac dec 40 1 100meg
let amp = v(outp, outn) / v(inp, inn)
let gain_vv = mag(amp[0])
let first = v(out1p, out1n) / v(inp, inn)
let first_db = db(first)
let first_corner_db = first_db[0] - 3
meas ac first_corner when first_db = first_corner_db fall = 1
let bw1_khz = first_corner / 1e3
let second = v(outp, outn) / v(out1p, out1n)
let second_db = db(second)
let second_corner_db = second_db[0] - 3
meas ac second_corner when second_db = second_corner_db fall = 1
let bw2_khz = second_corner / 1e3
print gain_vv bw1_khz bw2_khz

* small-signal gain of each stage-1 output, for the linear range
let out1p_gain = real(v(out1p)[0] / v(inp, inn)[0])
let out1n_gain = real(v(out1n)[0] / v(inp, inn)[0])
set out1p_gain = "$&out1p_gain"
set out1n_gain = "$&out1n_gain"
print out1p_gain out1n_gain

echo "amp: common-mode loop of stage 2"
* The sense network returns the output's common mode to the amplifier whole, so the
* closed-loop response H from vocm gives the loop gain as T = H / (1 - H).
alter @vin[acmag] = 0
alter @vocm[acmag] = 1
ac dec 40 1k 100meg
let held = (v(outp) + v(outn)) / 2 / v(vocm)
let cm_loop = held / (1 - held)
let cm_loop_db = db(cm_loop)
let cm_loop_phase = 180 / pi * cph(cm_loop)
meas ac cm_cross when cm_loop_db = 0 fall = 1
meas ac cm_cross_phase find cm_loop_phase at = cm_cross
let cm_pm_deg = 180 + cm_cross_phase
let cm_unity_mhz = cm_cross / 1e6
print cm_pm_deg cm_unity_mhz

echo "amp: input noise"
alter @vocm[acmag] = 0
alter @vin[acmag] = 1
noise v(outp, outn) vin dec 20 10 10k
let noise_uv = inoise_total * 1e6
print noise_uv

echo "amp: linear range, swing and the response before calibration"
* Gear integration, with time points chosen by ngspice's error control at a reltol of
* 1e-4 between the breakpoints of the input's edges, and read on a grid of 1 us. Against
* steps of 1 us at most, at tt and ss_hot, the secant gains agree within 0.005 %, the fold
* within 5 nV and the linear errors within 0.0021 percentage points (see CI times).
option method=gear reltol=1e-4
tran {{ grid }} {{ "%.7g" | format(clock.time) }} 0 {{ sweep_hold }}
linearize
{%- set marks = namespace(time=lead, index=[]) %}
{%- for level, hold in holds %}
{%- set marks.time = marks.time + hold %}
{%- set _ = marks.index.append(((marks.time / grid) | round | int) - 1) %}
{%- endfor %}
let zero = {{ ((lead / grid) | round | int) - 1 }}
let high = {{ marks.index[0] }}
let low = {{ marks.index[1] }}
let vod = v(outp) - v(outn)

* secant gain from zero to +5 mV and from -5 mV to zero
let swing_gain_vv = (vod[high] - vod[zero]) / {{ linear_input }}
print swing_gain_vv
let swing_gain_vv = (vod[zero] - vod[low]) / {{ linear_input }}
print swing_gain_vv
let swing_high_v = vod[high]
let swing_low_v = vod[low]
print swing_high_v swing_low_v

* each stage-1 output against its small-signal gain, at +5 mV and at -5 mV
{%- for node in ["out1p", "out1n"] %}
{%- for mark in ["high", "low"] %}
let linear_error_pct = abs((v({{ node }})[{{ mark }}] - v({{ node }})[zero]) / (v(input)[{{ mark }}] - v(input)[zero]) / ${{ node }}_gain - 1) * 100
print linear_error_pct
{%- endfor %}
{%- endfor %}

* response from -12 mV to +12 mV: the largest fall of the output from one level to the
* next, and the levels at which the output's sign differs from the input's
let first_level = {{ marks.index[2] }}
let spacing = {{ (sweep_hold / grid) | round | int }}
let fold_mv = 0
let sign_errors = 0
let index = first_level
while index le {{ marks.index[-1] }}
  if index gt first_level
    let fall = (vod[index - spacing] - vod[index]) * 1e3
    if fall gt fold_mv
      let fold_mv = fall
    end
  end
  if (v(inp)[index] - v(inn)[index]) * vod[index] lt 0
    let sign_errors = sign_errors + 1
  end
  let index = index + spacing
end
let sweep_first_v = vod[first_level]
let sweep_last_v = vod[{{ marks.index[-1] }}]
print fold_mv sign_errors sweep_first_v sweep_last_v

* resource use of the run, with the solver's fill-in
rusage all
.endc

.end
