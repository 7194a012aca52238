.subckt dac_array {{ array_ports | join(' ') }}
{%- for unit in units %}
{{ unit.name }} {{ unit.drain }} {{ unit.gate }} VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={{ fmt(unit_w) }} l={{ fmt(unit_l) }}
{%- endfor %}
{%- for k in range(dummies) %}
Xdummy_{{ k }} VSS VSS VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w={{ fmt(unit_w) }} l={{ fmt(unit_l) }}
{%- endfor %}
.ends dac_array
