* ia_amp at the knee of stage 2's saturation
* A study outside CI. Render it with
*   build/venv/bin/python -m lufoc.netlist benches/knee.sp.j2 build/benches/knee.sp
* and run it with
*   signoff sim signoff/knee.toml knee --corner ss_hot --samples 0 --at vcm=1.95
* benches/knee.py reads the table that it writes and prints the figures.
{%- import "ia_amp.j2" as circuit %}
{#- input sequence: a staircase from -12 mV to +12 mV and back in 0.1 mV steps, ramps through both
    knees at each rate, a slow ramp into saturation through each knee, then a staircase in 5 uV
    steps and a ramp at 0.1 mV/ms through the part of the positive knee where the ramps dip #}
{%- set lead = 20e-6 %}
{%- set span = 12e-3 %}
{%- set step = 0.1e-3 %}
{%- set steps = 240 %}
{%- set hold = 60e-6 %}
{%- set knee_hold = 200e-6 %}
{%- set knee_zone = (5.5e-3, 8.5e-3) %}
{%- set rest = 100e-6 %}
{%- set rates = [5, 10, 20] %}
{%- set slow_rate = 1 %}
{%- set fine_zone = (6.8e-3, 7.2e-3) %}
{%- set fine_step = 5e-6 %}
{%- set fine_hold = 300e-6 %}
{%- set fine_rate = 0.1 %}
{%- set edge = 0.5e-6 %}
{%- set grid = 1e-6 %}

{#- the input's corners as (time, level), each level reached over one edge #}
{%- set clock = namespace(time=lead, level=0.0) %}
{%- set corners = [(0, 0.0), (lead, 0.0)] %}
{%- macro move(level, duration) %}
{%- set _ = corners.append((clock.time + duration, level)) %}
{%- set clock.time = clock.time + duration %}
{%- set clock.level = level %}
{%- endmacro %}
{%- macro stay(duration) %}
{%- set _ = corners.append((clock.time + duration, clock.level)) %}
{%- set clock.time = clock.time + duration %}
{%- endmacro %}

{#- Levels near a knee are held longer. Stage 2 settles slowly there, and holds of 60 us left the
    output at ss_hot still moving by up to 1 mV over the last 20 us of a level. #}
{%- macro level(value) %}
{{- move(value, edge) }}
{{- stay(knee_hold if knee_zone[0] <= value | abs <= knee_zone[1] else hold) }}
{%- endmacro %}

{#- staircase up and back down #}
{{- move(-span, edge) }}{{ stay(rest) }}
{%- for index in range(1, steps + 1) %}{{ level(-span + index * step) }}{% endfor %}
{%- for index in range(1, steps + 1) %}{{ level(span - index * step) }}{% endfor %}
{{- stay(rest) }}

{#- ramps through both knees at each rate, in mV/ms #}
{%- for rate in rates %}
{{- move(span, 2 * span / rate) }}{{ stay(rest) }}
{{- move(-span, 2 * span / rate) }}{{ stay(rest) }}
{%- endfor %}

{#- slow ramps through the knee zone of each side, into saturation #}
{%- for sign in [1, -1] %}
{{- move(sign * knee_zone[0], edge) }}{{ stay(rest) }}
{{- move(sign * knee_zone[1], (knee_zone[1] - knee_zone[0]) / slow_rate) }}{{ stay(rest) }}
{%- endfor %}

{#- The fine staircase holds each level 300 us, because stage 2 settles near 7 mV at ff_cold with
    a tail of some 80 us #}
{%- set fine_steps = ((fine_zone[1] - fine_zone[0]) / fine_step) | round | int %}
{{- move(fine_zone[0], edge) }}{{ stay(fine_hold) }}
{%- for index in range(1, fine_steps + 1) %}
{{- move(fine_zone[0] + index * fine_step, edge) }}{{ stay(fine_hold) }}
{%- endfor %}
{{- move(fine_zone[0], edge) }}{{ stay(fine_hold) }}
{{- move(fine_zone[1], (fine_zone[1] - fine_zone[0]) / fine_rate) }}{{ stay(rest) }}

.param vcm=1.65
{{ circuit.supplies() }}

* differential input, split evenly about the common mode
vin input vss dc 0 pwl(
{%- for time, level in corners %}
+ {{ "%.10g %.7g" | format(time, level) }}
{%- endfor %}
+ )
{{- circuit.split() }}
{{ circuit.amplifier() }}
{{ circuit.convergence() }}

.control
set noaskquit

{{ circuit.settled("knee") }}

echo "knee: staircase and ramps, {{ "%.4g" | format(clock.time * 1e3) }} ms"
* Gear integration at the amp testbench's reltol, with the step held to the read-out grid.
* Error control alone takes steps of several us on the ramps and overstates their dips.
option method=gear reltol=1e-4
tran {{ grid }} {{ "%.10g" | format(clock.time) }} 0 {{ grid }}
linearize
let vod = v(outp) - v(outn)

echo "knee: writing knee.txt"
set wr_singlescale
set wr_vecnames
wrdata knee.txt v(input) vod v(outp) v(outn) v(out1p) v(out1n) v(sump) v(sumn)

* resource use of the run, with the solver's fill-in
rusage all
.endc

.end
