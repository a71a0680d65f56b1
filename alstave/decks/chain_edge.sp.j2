* alstave chain edge, {{ stages }} stages of {{ stage_cell }} with a {{ sampler_cell }} on every tap, process {{ process }}
{% for line in models %}
{{ line }}
{% endfor %}
.include {{ stage }}
.include {{ sampler }}
* ngspice's default gmin of 1e-12 S across each junction leaks more than an off nfet
.option gmin=1e-15

.param supply={{ corners[0].vdd | si }}

VPWR vpwr 0 {supply}
VIN tap0 0 pwl(0 0 {{ edge_start | si }}n 0 {{ (edge_start + ramp) | si }}n {supply})

* CHAIN
* every tap drives a sampler, as in the delay line, {{ "closed" if closed else "transparent" }}
{% for stage in range(1, stages + 1) %}
{% if (stage - 1) in sensed %}
* A of this stage draws its charge through a 0 V source
Vsense{{ stage - 1 }} tap{{ stage - 1 }} tap{{ stage - 1 }}_a 0
X{{ stage }} {{ stage_nodes('tap' ~ (stage - 1) ~ '_a', 'tap' ~ stage) }} {{ stage_cell }}
{% else %}
X{{ stage }} {{ stage_nodes('tap' ~ (stage - 1), 'tap' ~ stage) }} {{ stage_cell }}
{% endif %}
XS{{ stage }} {{ sampler_nodes('tap' ~ stage, 'q' ~ stage) }} {{ sampler_cell }}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
{% for corner in corners %}
{% set index = loop.index %}
* {{ corner.name }}
alterparam supply={{ corner.vdd | si }}
reset
option temp={{ corner.temp | si }}
echo "ALSTAVE begin tran.{{ corner.name }}"
tran {{ step | si }}n {{ stop | si }}n 0 {{ step | si }}n
echo "ALSTAVE end tran.{{ corner.name }}"
echo "ALSTAVE begin edges.{{ corner.name }}"
{% for edge, tap in taps.items() %}
meas tran {{ edge }}_{{ index }} when v(tap{{ tap }})={{ (corner.vdd / 2) | si }} {{ edge }}=1
{% endfor %}
echo "ALSTAVE value{% for edge in taps %} {{ edge }}=$&{{ edge }}_{{ index }}{% endfor %}"
wrdata {{ corner.name }}.txt{% for tap in taps.values() %} v(tap{{ tap }}){% endfor %}{% for tap in sensed %} i(vsense{{ tap }}){% endfor %}

echo "ALSTAVE end edges.{{ corner.name }}"
destroy all
{% endfor %}
.endc
.end
