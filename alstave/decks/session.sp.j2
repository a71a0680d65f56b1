* {{ cell }} at process {{ process }}, {{ purpose }}
{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}
* ngspice's default gmin of 1e-12 S across each junction leaks more than an off nfet
.option gmin=1e-15
.param vdd={{ conditions[0].vdd }}
.temp {{ conditions[0].temp }}

* SUPPLIES
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* STIMULUS AND LOADS
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 pwl(0 0 1n 0 2n 0)
{% endfor %}
Xdut {{ ports | join(" ") }} {{ cell }}
{% for line in extra %}
{{ line }}
{% endfor %}
{% for pin in outputs %}
Cload_{{ pin }} {{ pin }} 0 1f
{% endfor %}

.control
{% for condition in conditions %}
alterparam vdd={{ condition.vdd }}
reset
option temp={{ condition.temp }}

{% for record in condition.records %}
{% include record.template %}
{% endfor %}
{% endfor %}
.endc
.end
