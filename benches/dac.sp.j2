* trim_dac testbench
{#- code steps of the transient, each held long enough for the current to settle #}
{%- set steps = [0, 63, 0, 31, 32, 31] %}
{%- set hold = 10e-6 %}
{%- set edge = 10e-9 %}
{%- set bits = 6 %}

* supplies and the 1 uA bias into ibias
vss vss 0 0
vdd vdd vss {vdd}
vunit unit vss 1
gbias vdd ibias unit vss 1u

* code: swept by vcode in the dc analysis, stepped by the step sources in the transient
* Each trim input is the sum of a step source and a bit of vcode, and each is zero while
* the other drives.
vcode code vss 0
{%- for bit in range(bits) %}
vstep{{ bit }} step{{ bit }} vss pwl(0 {{ (steps[0] // 2 ** bit) % 2 }}
{%- for index in range(1, steps | length) %}
+ {{ "%.6g" | format(index * hold) }} {{ (steps[index - 1] // 2 ** bit) % 2 }} {{ "%.6g" | format(index * hold + edge) }} {{ (steps[index] // 2 ** bit) % 2 }}
{%- endfor %}
+ )
btrim{{ bit }} trim{{ bit }} vss v = {vdd} * (v(step{{ bit }}) + floor((v(code) + 0.001) / {{ 2 ** bit }}) - 2 * floor((v(code) + 0.001) / {{ 2 ** (bit + 1) }}))
{%- endfor %}

* the DAC with its output held at 1.3 V
vout out vss 1.3
xdac {% for bit in range(bits) %}trim{{ bit }} {% endfor %}out ibias vdd vss trim_dac

* guess for the operating point: the two bias nodes at half the supply
* From 0 V Newton does not converge at ff_cold, and ngspice falls back to gmin stepping
* at every point of the sweep, which also triples the run's time.
.nodeset v(xdac.pbias)={vdd / 2} v(xdac.pcasc)={vdd / 2}

.control
set noaskquit
set wr_singlescale
set wr_vecnames

echo "dac: every code with the output at 1.3 V"
dc vcode 0 {{ 2 ** bits - 1 }} 1
let code = v(code)
let iout = i(vout)
wrdata dac_codes.txt code iout

* Gear, because the trapezoidal rule rings from step to step in the current of the output source
echo "dac: code steps {{ steps | join(' ') }}"
option method=gear reltol=1e-4
tran {{ "%.6g" | format(hold / 20) }} {{ "%.6g" | format(steps | length * hold) }} 0 {{ "%.6g" | format(hold) }}
let iout = i(vout)
wrdata dac_steps.txt iout {% for bit in range(bits) %}v(step{{ bit }}) {% endfor %}

* resource use of the run, with the solver's fill-in
rusage all
.endc

.end
