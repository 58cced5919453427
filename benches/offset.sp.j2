* ia_opamp offset testbench
{%- import "stage1.j2" as stage1 %}
{#- The gain-of-20 loop of the opamp testbench alone, for the mismatch samples #}

.param vcm=1.65

* common mode
vss vss 0 0
vcm cm vss {vcm}
{{- stage1.unit() }}

* gain-of-20 loop
{{- stage1.supply("loop") }}
vin_loop inp_loop cm dc 0
xloop inp_loop inn_loop out_loop ibias_loop vdd_loop vss ia_opamp
vinj_loop inn_loop fb_loop dc 0
{{- stage1.network("loop", "cm") }}
{{ stage1.convergence(["loop"]) }}

.control
set noaskquit
{{ stage1.operating_point(["loop"]) }}
let vos_mv = (v(inn_loop) - v(cm)) * 1e3
print vos_mv

* resource use of the run, with the solver's fill-in
rusage all
.endc

.end
