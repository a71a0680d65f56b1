* {{ cell }} {{ pin }} input charge on series ammeters, written by alstave check capacitance
{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.option gmin=1e-15
.temp {{ temp }}

* SUPPLIES
Vvpwr vpwr 0 {{ vdd|si }}

{% for instance in instances %}
* {{ instance.tag|upper }}
Vdrive_{{ instance.tag }} drive_{{ instance.tag }} 0 pwl({% for time, level in instance.points %} {{ time|si }} {{ level|si }}{% endfor %} )
Vsense_{{ instance.tag }} drive_{{ instance.tag }} {{ instance.node }} 0
{% for node, level in instance.sides %}
V{{ node }} {{ node }} 0 {{ level|si }}
{% endfor %}
X{{ instance.tag }} {{ instance.ports|join(" ") }} {{ subckt }}
{% for node in instance.outputs %}
{% if instance.load > 0 %}
Cload_{{ node }} {{ node }} 0 {{ instance.load|si }}
{% endif %}
{% endfor %}

{% endfor %}
.control
set wr_singlescale
set wr_vecnames
tran {{ step|si }} {{ stop|si }} 0 {{ step|si }}
wrdata waves.txt {{ columns|join(" ") }}
.endc
.end
