* alstave mapped therm_encoder, process {{ process }}
{% for line in models %}
{{ line }}
{% endfor %}
{% for path in netlists %}
.include {{ path }}
{% endfor %}

.param supply={{ corners[0].vdd | si }}
{% for corner in corners %}
{% for side in corner.sides %}
.param {{ side.param }}=0
{% endfor %}
{% endfor %}

* SUPPLIES
Vvpwr vpwr 0 {supply}
{% for corner in corners %}

* DESIGN MAPPED AT {{ corner.name }}
{% for instance in corner.instances %}
X{{ instance.name }} {{ instance.nodes | join(" ") }} {{ instance.cell }}
{% endfor %}
{% for output in corner.outputs %}
C{{ output }} {{ output }} 0 {{ load_pf | si }}p
{% endfor %}

* INPUTS AT {{ corner.name }}
V{{ corner.source }} {{ corner.start }} 0 pwl(0 0 1n 0)
{% for side in corner.sides %}
V{{ side.node }} {{ side.node }} 0 {{ "{" }}{{ side.param }}*supply{{ "}" }}
{% endfor %}
{% endfor %}

.control
{% for corner in corners %}
{% for edge in corner.edges %}
alterparam supply={{ corner.vdd | si }}
{% for level in edge.levels %}
alterparam {{ level.param }}={{ level.value }}
{% endfor %}
reset
option temp={{ corner.temp | si }}

echo "ALSTAVE begin {{ corner.name }}.{{ edge.name }}"
alter @v{{ corner.source }}[pwl] = [ {% for time, level in edge.points %}{{ time | si }}n {{ level | si }} {% endfor %}]
set crossed = 0
{% for stop in edge.stops %}
if $crossed = 0
  tran {{ step | si }}n {{ stop | si }}n 0 {{ step | si }}n
  let last = v({{ corner.end }})[length(time)-1]
  if last {{ ">" if edge.end_edge == "rise" else "<" }} {{ corner.middle | si }}
    set crossed = 1
    echo "ALSTAVE value stop_ns={{ stop | si }}"
  end
end
{% endfor %}
if $crossed = 1
  meas tran delay trig v({{ corner.start }}) val={{ corner.middle | si }} {{ edge.name }}=1 targ v({{ corner.end }}) val={{ corner.middle | si }} {{ edge.end_edge }}=1
  echo "ALSTAVE value crossed=1 delay=$&delay"
{% for watch in edge.watch %}
  let first{{ loop.index0 }} = v({{ watch.node }})[0]
  let last{{ loop.index0 }} = v({{ watch.node }})[length(time)-1]
  echo "ALSTAVE value first{{ loop.index0 }}=$&first{{ loop.index0 }} last{{ loop.index0 }}=$&last{{ loop.index0 }}"
{% endfor %}
else
  echo "ALSTAVE value crossed=0"
end
echo "ALSTAVE end {{ corner.name }}.{{ edge.name }}"
destroy all

{% endfor %}
{% endfor %}
.endc
.end
