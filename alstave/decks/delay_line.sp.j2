* alstave delay line with its samplers, process {{ process }}
{% for line in models %}
{{ line }}
{% endfor %}
{% for path in netlists %}
.include {{ path }}
{% endfor %}

.param supply={{ plans[0].vdd | si }}

* SUPPLIES
Vvpwr vpwr 0 {supply}

* PDINV_1 SELECTS
* Each transient sets these to 0 or to the supply of its corner, which ties the
* S pins to the rails while several settings share one session.
{% for node in selects %}
V{{ node }} {{ node }} 0 0
{% endfor %}

* SAMPLER GATE
* Held at its level through each transient, so the edge enters `in` with the
* samplers already open or already closed.
Vgate_n gate_n 0 0

* INPUT EDGE
{% if launch %}
* on CK, which reaches `in` through a copy of the sampler clock path
Vin ck 0 pwl(0 0 1n 0)
{% for stage in launch %}
X{{ stage.name }} {{ stage.nodes | join(" ") }} {{ stage.cell }}
{% endfor %}
{% else %}
Vin in 0 pwl(0 0 1n 0)
{% endif %}

* CHAIN
{% for stage in stages %}
X{{ stage.name }} {{ stage.nodes | join(" ") }} {{ stage.cell }}
{% endfor %}

.control
{% for plan in plans %}
alterparam supply={{ plan.vdd | si }}
reset
option temp={{ plan.temp | si }}
{% for node, level in plan.levels.items() %}
alter @v{{ node }}[dc] = {{ level | si }}
{% endfor %}

{% for edge in plan.edges %}
echo "ALSTAVE begin {{ plan.name }}.{{ edge.name }}"
alter @vgate_n[dc] = {{ edge.gate_n | si }}
alter @vin[pwl] = [ {% for time, level in edge.points %}{{ time | si }}n {{ level | si }} {% endfor %}]
set crossed = 0
{% for stop in edge.stops %}
if $crossed = 0
  tran {{ step | si }}n {{ stop | si }}n 0 {{ step | si }}n
  let last = v({{ last }})[length(time)-1]
  if last {{ ">" if edge.last_high else "<" }} {{ plan.middle | si }}
    set crossed = 1
    echo "ALSTAVE value stop_ns={{ stop | si }}"
  end
end
{% endfor %}
if $crossed = 1
  meas tran in_lower when v(in)={{ plan.lower | si }} {{ edge.name }}=1
  meas tran in_upper when v(in)={{ plan.upper | si }} {{ edge.name }}=1
{% for tap in taps %}
  meas tran delay{{ loop.index0 }} trig v(in) val={{ plan.middle | si }} cross=1 targ v({{ tap }}) val={{ plan.middle | si }} cross=1
{% endfor %}
  echo "ALSTAVE value crossed=1 in_lower=$&in_lower in_upper=$&in_upper{% for tap in taps %} delay{{ loop.index0 }}=$&delay{{ loop.index0 }}{% endfor %}"
else
  echo "ALSTAVE value crossed=0"
end
echo "ALSTAVE end {{ plan.name }}.{{ edge.name }}"
destroy all

{% endfor %}
{% endfor %}
.endc
.end
