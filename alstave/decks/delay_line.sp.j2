* alstave delay line, {{ stages | length }} stages, process {{ process }}
{% for line in models %}
{{ line }}
{% endfor %}
{% for path in netlists %}
.include {{ path }}
{% endfor %}

.param supply={{ corners[0].vdd | si }}

* SUPPLIES
Vvpwr vpwr 0 {supply}

* INPUT EDGE
Vin in 0 pwl(0 0 1n 0)

* CHAIN
{% for stage in stages %}
X{{ stage.name }} {{ stage.nodes | join(" ") }} {{ stage.cell }}
C{{ stage.name }} {{ stage.output }} 0 {{ load_pf | si }}p
{% endfor %}

.control
{% for corner in corners %}
alterparam supply={{ corner.vdd | si }}
reset
option temp={{ corner.temp | si }}

{% for edge in corner.edges %}
echo "ALSTAVE begin {{ corner.name }}.{{ edge.name }}"
alter @vin[pwl] = [ 0 {{ edge.start | si }} {{ edge.ramp_start | si }}n {{ edge.start | si }} {{ edge.ramp_end | si }}n {{ edge.end | si }} ]
set crossed = 0
{% for stop in edge.stops %}
if $crossed = 0
  tran {{ step | si }}n {{ stop | si }}n 0 {{ step | si }}n
  let last = v({{ last }})[length(time)-1]
  if last {{ ">" if edge.last_high else "<" }} {{ corner.middle | si }}
    set crossed = 1
    echo "ALSTAVE value stop_ns={{ stop | si }}"
  end
end
{% endfor %}
if $crossed = 1
  meas tran delay trig v(in) val={{ corner.middle | si }} cross=1 targ v({{ last }}) val={{ corner.middle | si }} cross=1
  echo "ALSTAVE value crossed=1 delay=$&delay"
else
  echo "ALSTAVE value crossed=0"
end
echo "ALSTAVE end {{ corner.name }}.{{ edge.name }}"
destroy all

{% endfor %}
{% endfor %}
.endc
.end
