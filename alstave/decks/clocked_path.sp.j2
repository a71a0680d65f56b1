* alstave clocked therm_readout, {{ corner }} {{ edge }} at D of {{ capture_instance }}, {{ purpose }}
{% for line in models %}
{{ line }}
{% endfor %}
{% for path in netlists %}
.include {{ path }}
{% endfor %}
* ngspice's default gmin of 1e-12 S across each junction leaks more than an off nfet
.option gmin=1e-15
.temp {{ temp | si }}

* SUPPLIES
Vvpwr vpwr 0 {{ vdd | si }}

* DESIGN
{% for instance in instances %}
X{{ instance.name }} {{ instance.nodes | join(" ") }} {{ instance.cell }}
{% endfor %}
{% for output in outputs %}
C{{ output }} {{ output }} 0 {{ load_pf | si }}p
{% endfor %}

* INPUTS
* every trial gives the clock its own edges
V{{ clock }} {{ clock }} 0 pwl(0 0 1n 0)
{% for input in inputs %}
V{{ input.node }} {{ input.node }} 0 pwl({% for time, level in input.points %} {{ time | si }}n {{ level | si }}{% endfor %} )
{% endfor %}

.control
{% for trial in trials %}
echo "ALSTAVE begin {{ trial.key }}"
alter @v{{ clock }}[pwl] = [ {% for time, level in trial.clock %}{{ time | si }}n {{ level | si }} {% endfor %}]
tran {{ step | si }}n {{ trial.stop | si }}n 0 {{ step | si }}n
meas tran held_low min v({{ capture }}) from={{ trial.held[0] | si }}n to={{ trial.held[1] | si }}n
meas tran held_high max v({{ capture }}) from={{ trial.held[0] | si }}n to={{ trial.held[1] | si }}n
meas tran keep_low min v({{ capture }}) from={{ trial.keep[0] | si }}n to={{ trial.keep[1] | si }}n
meas tran keep_high max v({{ capture }}) from={{ trial.keep[0] | si }}n to={{ trial.keep[1] | si }}n
echo "ALSTAVE value period_ns={{ trial.period | si }} held_low=$&held_low held_high=$&held_high keep_low=$&keep_low keep_high=$&keep_high"
{% for watch in trial.watch %}
meas tran before{{ loop.index0 }} find v({{ watch.node }}) at={{ trial.launch_start | si }}n
meas tran after{{ loop.index0 }} find v({{ watch.node }}) at={{ trial.capture_start | si }}n
echo "ALSTAVE value before{{ loop.index0 }}=$&before{{ loop.index0 }} after{{ loop.index0 }}=$&after{{ loop.index0 }}"
{% endfor %}
* a capture that misses never crosses, so the delay is measured only past the middle
if keep_{{ "low" if new_level else "high" }} {{ ">" if new_level else "<" }} {{ middle | si }}
  meas tran delay trig v({{ clock }}) val={{ middle | si }} td={{ trial.capture_start | si }}n rise=1 targ v({{ capture }}) val={{ middle | si }} td={{ trial.capture_start | si }}n {{ "rise" if new_level else "fall" }}=1
  echo "ALSTAVE value delay=$&delay"
end
echo "ALSTAVE end {{ trial.key }}"
destroy all

{% endfor %}
.endc
.end
