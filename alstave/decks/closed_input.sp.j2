* {{ cell }} {{ pin }} input charge with the latch closed, process {{ process }}
{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}

.param supply={{ points[0].vdd | si }}

* SUPPLIES
Vvpwr vpwr 0 {supply}

* ENABLE
* Low at first, so that each store holds the level its pin starts from, as a
* sampler does once the edge it sampled has passed.
V{{ enable }} {{ enable }} 0 pwl(0 0 1n 0)

{% for edge in edges %}
* {{ edge | upper }}
Vdrive_{{ edge }} drive_{{ edge }} 0 pwl(0 0 1n 0)
Vsense_{{ edge }} drive_{{ edge }} {{ pin }}_{{ edge }} 0
X{{ edge }} {{ ports[edge] | join(" ") }} {{ cell }}
{% for output in outputs %}
Cload_{{ output }}_{{ edge }} {{ output }}_{{ edge }} 0 {{ load | si }}
{% endfor %}

{% endfor %}
.control
{% for point in points %}
alterparam supply={{ point.vdd | si }}
reset
option temp={{ point.temp | si }}
echo "ALSTAVE begin {{ point.corner }}"
alter @v{{ enable }}[pwl] = [ {% for time, level in point.enable %}{{ time | si }}n {{ level | si }} {% endfor %}]
{% for edge in edges %}
alter @vdrive_{{ edge }}[pwl] = [ {% for time, level in point.drives[edge] %}{{ time | si }}n {{ level | si }} {% endfor %}]
{% endfor %}
tran {{ point.step | si }}n {{ point.stop | si }}n 0 {{ point.step | si }}n
{% for edge in edges %}
meas tran charge_{{ edge }} integ i(vsense_{{ edge }}) from={{ point.edge_start | si }}n to={{ point.middles[edge] | si }}n
{% endfor %}
echo "ALSTAVE value{% for edge in edges %} charge_{{ edge }}=$&charge_{{ edge }}{% endfor %}"
echo "ALSTAVE end {{ point.corner }}"
destroy all

{% endfor %}
.endc
.end
